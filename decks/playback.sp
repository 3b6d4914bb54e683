* playback: the fitted compact model of each device of corner {{corner}} played back in ngspice
* as a behavioural current source (B), beside the BSIM-CMG device, at bias points the fit never
* saw ({{points}} per device, seeded). A DC sweep of VIDX over 0..N-1 steps through the points
* (`dc vidx ...`: commands sent through the shared API are not lower-cased as deck lines are):
* for device X the gate and drain voltages are pwl tables of v(idx), exact at every integer.
* Device X: gate node g_X and drain node dd_X set by BG_X and BD_X; VDB_X senses the drain current
* of the BSIM-CMG instance NB_X, VDM_X that of the B source BM_X, whose current is the .func f_X of
* |Vgs|, |Vds| written from the fitted parameters (pMOS: biased below ground, B source from 0 to
* its drain). NB_X has l = the cells' L read from the kit's cell netlist, as in the sweeps.
{{models}}
.temp {{temp_c}}
* Default numerics: every node is held by a source, so each device current is its own equation
* evaluated at the point's voltages whatever the tolerances.
VIDX idx 0 DC 0
{{funcs}}
{{instances}}
.end
