* {{cell}}: combinational arc {{related}} -> {{output}}, corner {{corner}}, scenario {{scenario}}
* Parsed once per cell, corner and scenario. Each edge is a job of its own (decks/edge.ctl):
* `alter` sets the load and the input edge, the operating point at t=0 sets the state, and
* the run stops when the output has settled at its rail.
{{models}}
{{subckt}}
.temp {{temp_c}}
.options {{options}}
VDD VDD 0 DC {{vdd}}
VSS VSS 0 DC 0
V{{related}} {{related}} 0 PULSE(0 {{vdd}} 1e-11 1e-11 1e-11 1 2)
{{ties}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 1e-15
.save v({{related}}) v({{output}}) i(V{{related}})
.end
