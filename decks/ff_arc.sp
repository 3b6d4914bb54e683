* {{cell}}: sequential arc {{related}} -> {{output}} ({{timing_type}}), corner {{corner}}, scenario {{scenario}}
* State {{state}}: every node is held by .ic at its settled voltage from the set-up run
* (decks/ff_init.sp) while the operating point is solved, so that solve has only the devices'
* internal nodes left and no bistable latch to resolve; the transient starts from it.
* Parsed once; each job (decks/edge.ctl, decks/pins.ctl) sets the load and sources with `alter`.
{{models}}
{{subckt}}
.temp {{temp_c}}
.options {{options}}
VDD VDD 0 DC {{vdd}}
VSS VSS 0 DC 0
V{{related}} {{related}} 0 PULSE({{clock_idle}} {{clock_active}} 1e-11 1e-11 1e-11 1 2)
V{{data}} {{data}} 0 PULSE({{d}} {{d}} 1e-11 1e-11 1e-11 1 2)
{{ties}}XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 1e-15
{{ic}}
.save v({{related}}) v({{data}}) v({{output}}) i(V{{related}}) i(V{{data}})
.end
