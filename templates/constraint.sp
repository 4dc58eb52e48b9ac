* resfit setup and hold bench: {{cell}} at {{corner}}, {{temp}} C, {{role}} of D {{edge}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
.temp {{temp}}
.options {{options}}
.param load={{load}}

Vvdd VDD 0 {{vdd}}
Vvss VSS 0 0
{{sources}}
{{instances}}
* time in ns as a node voltage, for the stop conditions
Vtimer timer 0 PWL(0 0 1e-6 1e3)
{{initial}}
.control
set num_threads=1
set csnumprec=15
save {{saves}}
.endc
.end
