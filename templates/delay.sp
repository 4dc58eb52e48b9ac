* resfit {{title}} testbench: {{cell}} at corner {{corner}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice

.param vdd={{vdd}}
.param ramp={{ramp}} pinramp={{pinramp}} slot={{slot}} load={{load}}
.temp {{temp}}

* The PSP instances add nothing to the step control here, so a fast output edge
* was stepped over (an 18.5 ps transition came out at 20.6 ps with 10 ps steps).
* A small chgtol lets the load capacitors hold the step on the output edges.
.options chgtol=1e-18 trtol=3

* supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* inputs
{{sources}}

* one instance per output, each output loaded alone
{{instances}}

.control
set num_threads=1
set csnumprec=10
{{points}}
echo "session_done = 1"
.endc

.end
