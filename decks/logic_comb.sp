* logic_comb: the logic of {{cell}} at corner {{corner}} from its transistor netlist (mural logic)
* Every one of its {{vectors}} input vectors in turn, as one slow PWL staircase in one transient:
* each vector is held one phase, its inputs ramping at the phase start; mural logic judges each
* output over the end of each phase against the catalogue's function (src/logic/logic_sim.cc).
* A logic level is within 10 % of VDD of a rail over the whole judged window.
* Start: every node at 0 V (uic), VDD and the first vector's inputs ramp up together over
* t_pwr = {{t_pwr}} s; no operating point is solved.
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
