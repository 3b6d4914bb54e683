* stress_workload: a seeded workload transient of {{cell}} at corner {{corner}} (mural stress, src/stress)
* {{cycles}} measured cycles of {{period}} s after {{warmup}} warm-up cycles; seed {{seed}}.
* Stimulus: {{stimulus}}
* Every pMOS's gate, drain and source node is saved (names inside the instance: xdut.<node>);
* mural stress integrates, per pMOS, the time during which max(V(d), V(s)) - V(g) > |Vth| over the
* measured window {{t_meas0}} .. {{tstop}} s (the rule: src/stress/stress.hh).
* Start: every node at 0 V (uic), VDD and the inputs' first levels ramp up together over
* t_pwr = {{t_pwr}} s; no operating point is solved (a flop's can fail to converge). The first
* cycle starts at {{t_cycle0}} s.
* Numerics: ngspice's default reltol (1e-3), abstol=1e-11 (as every Mural deck), maximum step
* {{tmax}} s (a tenth of the edge). VSS is the ground node itself, not a 0 V source: over hundreds
* of cycles the source's branch current (every device's current summed) failed to converge at an
* input edge ("timestep too small ... vss#branch", NOR2xp33 at 512 ns), and does not without it.
{{models}}
{{subckt}}
.temp {{temp_c}}
.options reltol=1e-3 abstol=1e-11
VDD VDD 0 PWL(0 0 {{t_pwr}} {{vdd}})
{{sources}}XDUT {{ports}} {{cell}}
{{loads}}.save {{save}}
.tran {{tstep}} {{tstop}} 0 {{tmax}} uic
.end
