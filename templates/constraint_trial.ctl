destroy all
delete all
save {{saves}}
{{stops}}
{{alters}}
tran {{tstep}} {{tstop}}
* the run may have stopped at its verdict, so Q's final level is its last point
meas tran m_qcap FIND v({{q}}) AT={{tcap}}
let m_qend = v({{q}})[length(v({{q}})) - 1]
let m_tend = time[length(time) - 1]
echo "qcap = $&m_qcap"
echo "qend = $&m_qend"
echo "tend = $&m_tend"
if {{captured}}
  meas tran m_tq WHEN v({{q}})={{vth}} CROSS=LAST
  echo "tq = $&m_tq"
end
