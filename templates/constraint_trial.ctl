destroy all
{{alters}}
tran {{tstep}} {{tstop}}
meas tran m_qcap FIND v({{q}}) AT={{tcap}}
meas tran m_qend FIND v({{q}}) AT={{tend}}
echo "qcap = $&m_qcap"
echo "qend = $&m_qend"
if {{captured}}
  meas tran m_tq WHEN v({{q}})={{vth}} CROSS=LAST
  echo "tq = $&m_tq"
end
