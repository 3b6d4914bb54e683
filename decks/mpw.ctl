* One probe of a minimum pulse width search on a flop circuit (decks/ff_arc.sp, state set by
* .ic): the load, the clock as a PWL (a high pulse, or a full rise then a low pulse; a pulse
* narrower than full swing is triangular, its slope kept) and the data source, then a stop
* once the output is within {{settle_pct}} % of VDD of its new rail and every ramp and the
* charge window are over. A probe that reaches tstop has not captured in its window: it fails
* the criterion (not an error).
alter CLOAD = {{load}}
{{sources}}
stop when time > {{t_settle_from}} when time < {{t_settle_until}} when v({{output}}) {{cmp}} {{settle_level}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
