destroy all
{{alters}}
tran {{tstep}} {{tstop}}
meas tran m_watch MAX_AT v({{q}}) FROM={{tstart}}
meas tran m_q_start FIND v({{q}}) AT={{tstart}}
meas tran m_q_min MIN v({{q}}) FROM={{tstart}}
meas tran m_q_max MAX v({{q}}) FROM={{tstart}}
meas tran m_first_start FIND v({{first}}) AT={{tstart}}
meas tran m_first_min MIN v({{first}}) FROM={{tstart}}
meas tran m_first_max MAX v({{first}}) FROM={{tstart}}
meas tran m_second_start FIND v({{second}}) AT={{tstart}}
meas tran m_second_min MIN v({{second}}) FROM={{tstart}}
meas tran m_second_max MAX v({{second}}) FROM={{tstart}}
echo "watch = $&m_watch"
echo "q_start = $&m_q_start"
echo "q_min = $&m_q_min"
echo "q_max = $&m_q_max"
echo "first_start = $&m_first_start"
echo "first_min = $&m_first_min"
echo "first_max = $&m_first_max"
echo "second_start = $&m_second_start"
echo "second_min = $&m_second_min"
echo "second_max = $&m_second_max"
