* {{cell}}: sequential arc {{related}} -> {{output}} ({{timing_type}}), corner {{corner}}
* clock slew {{slew_ps}} ps ({{slew_lo}}-{{slew_hi}} of VDD), load {{load_ff}} fF
* The state is set explicitly: a first clock edge with {{data}} low fixes the flop before
* the measured edges (uic start, no operating point to converge).
{{models}}
{{subckt}}
.temp {{temp_c}}
VDD VDD 0 DC {{vdd}}
VSS VSS 0 DC 0
V{{related}} {{related}} 0 PWL({{related_pwl}})
V{{data}} {{data}} 0 PWL({{data_pwl}})
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {{load}}
.save v({{related}}) v({{data}}) v({{output}}) i(V{{related}}) i(V{{data}})
.tran {{tstep}} {{tstop}} uic
.end
