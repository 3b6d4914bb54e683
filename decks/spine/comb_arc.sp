* {{cell}}: combinational arc {{related}} -> {{output}}, corner {{corner}}
* input slew {{slew_ps}} ps ({{slew_lo}}-{{slew_hi}} of VDD), load {{load_ff}} fF
{{models}}
{{subckt}}
.temp {{temp_c}}
VDD VDD 0 DC {{vdd}}
VSS VSS 0 DC 0
V{{related}} {{related}} 0 PWL({{related_pwl}})
{{ties}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {{load}}
.save v({{related}}) v({{output}}) i(V{{related}})
.tran {{tstep}} {{tstop}} uic
.end
