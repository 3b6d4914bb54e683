* One probe of a setup or hold search on a flop circuit (decks/ff_arc.sp, state set by .ic):
* the load, the data edge and the clock edge (PULSE v1 v2 td tr tf pw per) at the probed
* offset, then a stop once the output is within {{settle_pct}} % of VDD of its new rail and
* both ramps and the charge window are over. A probe that has not captured before
* t_settle_until (the run goes on a little past it, so no stop falls on its last point) fails
* the criterion (not an error).
alter CLOAD = {{load}}
{{sources}}
stop when time > {{t_settle_from}} when time < {{t_settle_until}} when v({{output}}) {{cmp}} {{settle_level}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
