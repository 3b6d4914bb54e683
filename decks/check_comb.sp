* check_comb: independent reference of {{cell}} arc {{related}} -> {{output}}, corner {{corner}}, scenario {{scenario}}
* One point (slew {{slew}} s, load {{load}} F), one input edge: {{related}} {{in_edge}}s (rising={{rising}}).
* The stimulus is written here and only here (issue 6): a PWL whose ramp follows from the Liberty
* slew, the slew thresholds of the input edge and slew_derate_from_library of the header (a table
* transition x derate is the time between the slew thresholds, so the full 0..VDD ramp is
* slew x derate / (hi - lo)). Every number below is measured by ngspice's own .meas, with the
* header's thresholds and derate. Side inputs are DC sources at their non-controlling level.
* State (powerup=0): the operating point at t=0 with the input at its starting level, i.e. the input has
* been there for a long time. (A run with a rising then a falling edge would start the falling
* edge from a finite history: the stack node between NOR2xp33's pMOS devices, left floating while
* A is high, is still leaking when A falls, and the A->Y rise delay moves by 2.6 % at 5 ps,
* 0.36 fF, wc_10y, depending on how long A was high.)
* A latch held open (ArcSpec::latch: its D->Q arc, the enable tied at its open level) has no
* operating point ngspice finds reliably: on DLLx1 (CLK=0, D=0) dynamic gmin, true gmin and
* source stepping all fail at ngspice's defaults and at itl1=1000, and converge at itl1=2000 or
* 5000 (DHLx1 converges at 1000): a state that depends on an iteration limit is not one. Such
* an arc (powerup=1) starts instead as decks/check_ff.sp does, from every node at 0 V (.tran ...
* uic): VDD ramps over t_pwr with the input at its starting level and the enable at its tie,
* the open latch passes the input through, and the input edge comes t_state later. Measured on
* DLLx1 TT fresh, D rise, 320 ps, 0.72 fF: the D->Q delay is 59.24, 59.31, 59.35, 59.40 and
* 59.50 ps after 0.1, 0.3, 0.5, 1 and 3 ns (the slow leak of nodes the open latch isolates),
* 59.86 ps from the operating point at itl1=5000; t_state = 1 ns.
* Numerics: reltol=1e-4 (the characterisation: 1e-3), abstol=1e-11 and a maximum step of
* min({{step_cap}} s, ramp / 20) over the whole run (the characterisation: min(1 ps, ramp / 10)),
* ngspice's default trapezoidal integration. abstol: at ngspice's default 1e-12 A, Newton
* iterations on the kit's BSIM-CMG (OSDI) flop fail over and over in quiet stretches and the
* step collapses to femtoseconds (one flop deck took 383 CPU-s instead of 3); 1e-11 A is 1e-6 of
* the uA currents measured here. Against reltol=1e-5 with a 0.1 ps step, these settings are
* within 0.01 % on delay and transition and 0.06 % on pin charge (flop, 5 ps slew).
* Window: [ramp start, ramp start + ramp + t_settle]. Whether the output and the pin current have
* settled by its end is measured (e_o_end, e_i_end, e_i_max, e_i_min) and judged by mural check.
* t_settle is the arc's measured window (src/check/check.hh, measure_windows): a probe is this
* deck with a long window and the probe's .meas lines below the others.
.param vdd={{vdd}} slew={{slew}} load={{load}} derate={{derate}} rising={{rising}}
.param in_rise={{in_rise}} in_fall={{in_fall}} out_rise={{out_rise}} out_fall={{out_fall}}
.param lo_rise={{lo_rise}} hi_rise={{hi_rise}} lo_fall={{lo_fall}} hi_fall={{hi_fall}}
.param t_settle={{settle}} t_lead=20p powerup={{powerup}} t_pwr=20p t_state=1n
.param ramp={rising ? slew*derate/(hi_rise-lo_rise) : slew*derate/(hi_fall-lo_fall)}
.param v_from={rising ? 0 : vdd} v_to={rising ? vdd : 0} in_th={rising ? in_rise : in_fall}
.param in_lo={rising ? lo_rise : lo_fall} in_hi={rising ? hi_rise : hi_fall}
.param t_0={powerup ? t_pwr+t_state : t_lead} t_end={t_0+ramp+t_settle} t_stop={t_end+t_lead}
.param t_max={min({{step_cap}}, ramp/20)}
{{models}}
{{subckt}}
.temp {{temp_c}}
.options reltol=1e-4 abstol=1e-11
VDD VDD 0 PWL(0 {powerup ? 0 : vdd} {t_pwr} {vdd})
VSS VSS 0 DC 0
VIN {{related}} 0 PWL(0 {v_from} {t_0} {v_from} {t_0+ramp} {v_to})
{{ties}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {load}
.tran 0.1p {t_stop} 0 {t_max} {{uic}}
* --- the input edge (one direction: CROSS=1 is its only crossing), window [t_0, t_end]; its own
* slew, measured like an output's, must be the point's slew (checked by mural check)
.meas tran e_tin WHEN v({{related}})={in_th*vdd} CROSS=1 FROM={t_0} TO={t_end}
.meas tran e_in_lo WHEN v({{related}})={in_lo*vdd} CROSS=1 FROM={t_0} TO={t_end}
.meas tran e_in_hi WHEN v({{related}})={in_hi*vdd} CROSS=1 FROM={t_0} TO={t_end}
.meas tran e_in_slew PARAM='abs(e_in_hi-e_in_lo)/derate'
.meas tran e_o_start FIND v({{output}}) AT={t_0}
.meas tran e_o_end FIND v({{output}}) AT={t_end}
* --- both output directions are measured; which one happened is read from the results
.meas tran e_trise WHEN v({{output}})={out_rise*vdd} RISE=1 FROM={t_0} TO={t_end}
.meas tran e_tfall WHEN v({{output}})={out_fall*vdd} FALL=1 FROM={t_0} TO={t_end}
.meas tran e_delay_rise PARAM='e_trise-e_tin'
.meas tran e_delay_fall PARAM='e_tfall-e_tin'
.meas tran e_rise_lo WHEN v({{output}})={lo_rise*vdd} RISE=1 FROM={t_0} TO={t_end}
.meas tran e_rise_hi WHEN v({{output}})={hi_rise*vdd} RISE=1 FROM={t_0} TO={t_end}
.meas tran e_fall_hi WHEN v({{output}})={hi_fall*vdd} FALL=1 FROM={t_0} TO={t_end}
.meas tran e_fall_lo WHEN v({{output}})={lo_fall*vdd} FALL=1 FROM={t_0} TO={t_end}
.meas tran e_tran_rise PARAM='(e_rise_hi-e_rise_lo)/derate'
.meas tran e_tran_fall PARAM='(e_fall_lo-e_fall_hi)/derate'
* --- pin charge: the whole input transition and the Miller charge until the current settles
.meas tran e_q INTEG i(VIN) FROM={t_0} TO={t_end}
.meas tran e_i_end FIND i(VIN) AT={t_end}
.meas tran e_i_max MAX i(VIN) FROM={t_0} TO={t_end}
.meas tran e_i_min MIN i(VIN) FROM={t_0} TO={t_end}
{{probe}}
.end
