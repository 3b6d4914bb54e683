* One measured edge on a loaded arc circuit: the load, every source (PULSE v1 v2 td tr tf pw per),
* then a stop once the output is within {{settle_pct}} % of VDD of its rail and the input ramp
* and its charge window are over. A run that reaches tstop has not settled and fails.
alter CLOAD = {{load}}
{{sources}}
stop when time > {{t_settle_from}} when v({{output}}) {{cmp}} {{settle_level}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
