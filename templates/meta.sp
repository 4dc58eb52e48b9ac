* resfit metastability bench: {{cell}} at {{corner}}, {{temp}} C, D {{edge}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
.temp {{temp}}
.options reltol=1e-5

Vvdd VDD 0 {{vdd}}
Vvss VSS 0 0
{{sources}}
Vdata {{data}} 0 PWL(0 {{d_old}} {{t1}} {{d_old}} {{t2}} {{d_new}})
Xdut {{ports}} {{cell}}
Cload {{output}} 0 {{cload}}
* time in ns as a node voltage, for the stop conditions
Vtimer timer 0 PWL(0 0 1e-6 1e3)

.control
set num_threads=1
set csnumprec=15
{{script}}
echo "session_done = 1"
.endc
.end
