* One capture probe of a setup/hold or minimum pulse width search on a flop circuit
* (decks/ff_arc.sp, state set by .ic; cell::run_capture): the load, the data and clock
* sources (PULSE or PWL) at the probed offset or width, then a stop once the output is within
* {{settle_pct}} % of VDD of its new rail and every ramp and the charge window are over. A probe
* that has not captured before t_settle_until (the run goes on a little past it, so no stop
* falls on its last point) fails the criterion (not an error).
alter CLOAD = {{load}}
{{sources}}
stop when time > {{t_settle_from}} when time < {{t_settle_until}} when v({{output}}) {{cmp}} {{settle_level}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
