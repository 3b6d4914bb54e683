* {{cell}}: state set-up for {{related}} -> {{output}}, corner {{corner}}, scenario {{scenario}}
* From all nodes at 0 V (uic), a short clock pulse captures {{data}} = {{q}} V, then {{data}}
* moves to {{d}} V while the clock is {{idle}}. Every node's settled voltage at the end becomes an
* initial condition (.ic) of decks/ff_arc.sp, so no free flop operating point is ever solved.
{{models}}
{{subckt}}
.temp {{temp_c}}
.options {{options}}
VDD VDD 0 DC {{vdd}}
VSS VSS 0 DC 0
V{{related}} {{related}} 0 PWL({{related_pwl}})
V{{data}} {{data}} 0 PWL({{data_pwl}})
{{ties}}XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 1e-15
.tran {{tstep}} {{tstop}} 0 {{tmax}} uic
.end
