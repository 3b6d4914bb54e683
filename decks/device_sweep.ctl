* One curve of {{device}} on the circuit of decks/device_corner.sp ({{corner}}): {{what}}.
* Every source of the circuit is set here (the other devices' to 0), so the result depends on
* this job alone and not on the jobs run before it on the same loaded circuit.
{{sources}}
save v(g_{{device}}) v(d_{{device}}) i(vd_{{device}})
dc {{swept}} 0 {{stop}} {{step}}
