* logic_ff: the logic of {{cell}} at corner {{corner}} from its transistor netlist (mural logic)
* One clocked sequence of {{steps}} steps in one transient ({{checks}} judged windows). The active edge
* of {{clock}} is its {{active}} edge (from the catalogue's clocked_on). The data vectors (every input
* but the clock) come in a de Bruijn order: every vector is captured after every other vector,
* hence from every stored state it can leave. Each step has four phases:
*   A  the data move to the step's vector while the clock is idle        the output holds
*   B  the active clock edge                                            output = function(IQ = next_state)
*   C  the data move to a vector of the other next state, clock active  the output holds
*   D  the inactive clock edge                                          the output holds (no capture)
* mural logic judges every phase (src/logic/logic_sim.cc): a hold over the whole phase, a capture
* over the end of its phase; a logic level is within 10 % of VDD of a rail over the whole window.
* Start: every node at 0 V (uic), VDD, the idle clock and the first data vector ramp up together
* over t_pwr = {{t_pwr}} s, then one phase of nothing; no operating point is solved (a flop's can
* fail to converge), the first capture sets the state.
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
