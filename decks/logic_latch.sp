* logic_latch: the logic of {{cell}} at corner {{corner}} from its transistor netlist (mural logic)
* One enabled sequence of {{steps}} steps in one transient ({{checks}} judged windows). The latch
* opens on the {{active}} edge of {{clock}} (from the catalogue's enable). The data vectors (every
* input but the enable) come in a de Bruijn order: the latch opens on every vector after every
* other vector, hence from every stored state it can leave. With S the stored state and k the
* step's vector, each step has six phases:
*   A  closed: the data move to a vector whose data_in is not S          the output holds S
*   B  closed: the data move to k                                         the output holds S
*   C  the enabling edge                                     output = function(IQ = data_in(k))
*   D  open: the data move to a vector of the other data_in              the output follows
*   E  open: the data move back to k                                      the output follows
*   F  the closing edge                                                   the output holds
* and one more A after the last step (no capture while closed).
* mural logic judges every phase (src/logic/logic_sim.cc): a hold over the whole phase, the
* opening edge and a data move while open over the end of its phase; a logic level is within
* 10 % of VDD of a rail over the whole window.
* Start: every node at 0 V (uic), VDD, the closed enable and the first data vector ramp up
* together over t_pwr = {{t_pwr}} s, then one phase of nothing; no operating point is solved,
* the first opening sets the state.
* Numerics: ngspice's default reltol (1e-3), abstol=1e-11 (as every Mural deck), maximum step
* {{tmax}} s (a tenth of the input ramp).
{{models}}
{{subckt}}
.temp {{temp_c}}
.options reltol=1e-3 abstol=1e-11
VDD VDD 0 PWL(0 0 {{t_pwr}} {{vdd}})
VSS VSS 0 DC 0
{{sources}}XDUT {{ports}} {{cell}}
{{loads}}.save {{save}}
.tran {{tstep}} {{tstop}} 0 {{tmax}} uic
.end
