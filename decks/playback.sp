* playback: the fitted compact model of each device of corner {{corner}} played back in ngspice
* as a behavioural current source (B), beside the BSIM-CMG device, at bias points the fit never
* saw ({{points}} per device, seeded). One operating point solves them all.
* Point k of device X: gate source VG_X_k shared by both; drain source VDB_X_k on the BSIM-CMG
* instance NB_X_k, VDM_X_k on the B source BM_X_k, whose current is the .func f_X of |Vgs|, |Vds|
* written from the fitted parameters (pMOS: biased below ground, B source from 0 to its drain).
{{models}}
.temp {{temp_c}}
{{funcs}}
{{instances}}
.end
