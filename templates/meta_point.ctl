* point {{i}}: offset {{delta}} s from balance
reset
alter @vdata[pwl] = [ 0 {{d_old}} {{t1}} {{d_old}} {{t2}} {{d_new}} ]
delete all
{{stops}}
tran {{tstep}} {{tstop}}
let m_dres = {{sense}} * (v(xdut.{{s1}}) - v(xdut.{{s2}}))
let m_last = length(time) - 1
let m_tend = time[m_last]
let m_dend = m_dres[m_last]
let m_qend = v({{q}})[m_last]
meas tran m_dmin MIN m_dres FROM={{tcap}}
meas tran m_dmax MAX m_dres FROM={{tcap}}
meas tran m_qmin MIN v({{q}}) FROM={{tcap}}
meas tran m_qmax MAX v({{q}}) FROM={{tcap}}
meas tran m_qcap FIND v({{q}}) AT={{tcap}}
echo "p{{i}}_tend = $&m_tend"
echo "p{{i}}_dend = $&m_dend"
echo "p{{i}}_qcap = $&m_qcap"
echo "p{{i}}_qend = $&m_qend"
* The MIN and MAX from the capture event on tell whether a crossing follows
* it, so CROSS=LAST needs no FROM (with a FROM it missed such crossings).
if m_qmin < {{vth}}
  if m_qmax > {{vth}}
    meas tran m_tq WHEN v({{q}})={{vth}} CROSS=LAST
    echo "p{{i}}_tq = $&m_tq"
  end
end
if m_dend > {{vhalf}}
  if m_dmin < {{vhalf}}
    meas tran m_tres WHEN m_dres={{vhalf}} CROSS=LAST
    echo "p{{i}}_tres = $&m_tres"
  end
end
if m_dend < -{{vhalf}}
  if m_dmax > -{{vhalf}}
    meas tran m_tres WHEN m_dres=-{{vhalf}} CROSS=LAST
    echo "p{{i}}_tres = $&m_tres"
  end
end
{{transparent}}
