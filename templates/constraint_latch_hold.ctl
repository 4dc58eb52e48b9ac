destroy all
delete all
save {{saves}}
{{stops}}
{{alters}}
tran {{tstep}} {{tstop}}
let m_tend = time[length(time) - 1]
* each node against its twin, whose D never takes the swept change
let d_q = v({{q}}) - v({{q_twin}})
let d_first = v({{first}}) - v({{first_twin}})
let d_second = v({{second}}) - v({{second_twin}})
meas tran m_watch MAX_AT v({{q}}) FROM={{tstart}}
meas tran m_q_start FIND v({{q}}) AT={{tstart}}
meas tran m_q_min MIN d_q FROM={{tstart}}
meas tran m_q_max MAX d_q FROM={{tstart}}
meas tran m_first_min MIN d_first FROM={{tstart}}
meas tran m_first_max MAX d_first FROM={{tstart}}
meas tran m_second_min MIN d_second FROM={{tstart}}
meas tran m_second_max MAX d_second FROM={{tstart}}
echo "tend = $&m_tend"
echo "watch = $&m_watch"
echo "q_start = $&m_q_start"
echo "q_min = $&m_q_min"
echo "q_max = $&m_q_max"
echo "first_min = $&m_first_min"
echo "first_max = $&m_first_max"
echo "second_min = $&m_second_min"
echo "second_max = $&m_second_max"
