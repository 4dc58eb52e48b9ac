* resfit input pin capacitance testbench: {{cell}} at corner {{corner}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice

.param vdd={{vdd}}
{{toggles}}
.temp {{temp}}

* supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* inputs
{{sources}}

{{instances}}

.control
set num_threads=1
set csnumprec=10
{{points}}
echo "session_done = 1"
.endc

.end
