* check_pin: independent reference of {{cell}} input {{pin}}'s charge ({{pin}} vs {{related}}, {{timing_type}}), corner {{corner}}, scenario {{scenario}}
* {{pin}} is an input no delay arc toggles (check_comb.sp and check_ff.sp never move it) but a
* constraint arc constrains (a scan flop's SE and SI): this deck moves it, at the point's slew,
* and measures the charge through its source. One point (slew {{slew}} s, load {{load}} F), as
* one clocked sequence from t=0 with every node at 0 V (.tran ... uic; no .ic, no .nodeset, no
* operating point), as check_ff.sp runs a flop.
* The other inputs hold {{pin}}'s first sensitising state (ArcSpec::states.front(): next_state
* follows {{pin}} under it), the same state the product measures the pin in: {{state}}.
* The clock's active edge is {{active}} (act={{act}}): it idles at ck_idle (0 V for a
* rising-edge flop, VDD for a falling-edge one), where the master is open and samples the pin.
*   0 .. t_pwr   VDD ramps up from 0 V; {{related}} ramps with it to ck_idle, {{pin}} at 0 V; every
*                input of the state at its level (below)
*   t_c0         a set-up clock pulse (active edge, t_high at ck_act, back; t_edge ramps)
*                captures with {{pin}} = 0 V
*   t_u0         {{pin}} rises to VDD over t_edge with {{related}} idle (not measured): the state with
*                {{pin}} high and the clock idle
*   t_f          {{pin}} falls over the point's ramp: its fall charge
*   t_r          {{pin}} rises over the point's ramp: its rise charge
* The clock stays idle from the set-up pulse on: the output must hold its rail through every
* {{pin}} edge (o_min, o_max).
* The ramps follow from the Liberty slew, the slew thresholds and slew_derate_from_library of
* the header: full 0..VDD ramp = slew x derate / (hi - lo) of that edge's direction; each
* measured ramp's own slew is measured too (f_in_slew, r_in_slew) and must come out as the
* point's slew. Every number is measured by the .meas lines below.
* Numerics: as check_ff.sp (reltol=1e-4, abstol=1e-11, maximum step min({{step_cap}} s, ramp / 20)
* over the whole run, ngspice's default trapezoidal integration); check_ff.sp says why.
* Windows: the set-up pulse owns [pulse end, pulse end + t_settle]; each {{pin}} edge, which does
* not switch the output, owns [ramp end, ramp end + t_pin]; the next edge, or the end of the
* run, begins there. t_settle and t_pin are this deck's own measured windows (probes of this
* deck, src/check/check.hh, measure_pin_windows). The *_i_* measures say whether the pin current
* has settled by the window's end; mural check judges them.
.param vdd={{vdd}} slew={{slew}} load={{load}} derate={{derate}}
.param in_rise={{in_rise}} in_fall={{in_fall}} out_rise={{out_rise}} out_fall={{out_fall}}
.param lo_rise={{lo_rise}} hi_rise={{hi_rise}} lo_fall={{lo_fall}} hi_fall={{hi_fall}}
.param act={{act}} ck_idle={act ? 0 : vdd} ck_act={vdd-ck_idle}
.param t_settle={{settle}} t_pin={{pin_settle}} t_pwr=20p t_edge=20p t_high=150p t_c0=150p
.param ramp_r={slew*derate/(hi_rise-lo_rise)} ramp_f={slew*derate/(hi_fall-lo_fall)}
.param t_c1={t_c0+t_edge+t_high+t_edge}
.param t_u0={t_c1+t_settle}
.param t_f={t_u0+t_edge+t_pin}
.param t_r={t_f+ramp_f+t_pin}
.param t_end={t_r+ramp_r+t_pin} t_stop={t_end+20p}
.param t_max={min({{step_cap}}, min(ramp_r, ramp_f)/20)}
{{models}}
{{subckt}}
.temp {{temp_c}}
.options reltol=1e-4 abstol=1e-11
VDD VDD 0 PWL(0 0 {t_pwr} {vdd})
VSS VSS 0 DC 0
VCK {{related}} 0 PWL(0 0 {t_pwr} {ck_idle} {t_c0} {ck_idle} {t_c0+t_edge} {ck_act} {t_c0+t_edge+t_high} {ck_act}
+ {t_c1} {ck_idle})
VPIN {{pin}} 0 PWL(0 0 {t_u0} 0 {t_u0+t_edge} {vdd} {t_f} {vdd} {t_f+ramp_f} 0 {t_r} 0 {t_r+ramp_r} {vdd})
{{ties}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {load}
.tran 0.1p {t_stop} 0 {t_max} uic
* --- the output holds its rail from the state set-up on, through every {{pin}} edge
.meas tran o_min MIN v({{output}}) FROM={t_u0} TO={t_end}
.meas tran o_max MAX v({{output}}) FROM={t_u0} TO={t_end}
* --- {{pin}} up to VDD (the state), window [t_u0, t_f]: settled before the measured fall
.meas tran u_i_end FIND i(VPIN) AT={t_f}
.meas tran u_i_max MAX i(VPIN) FROM={t_u0} TO={t_f}
.meas tran u_i_min MIN i(VPIN) FROM={t_u0} TO={t_f}
* --- {{pin}} falls, window [t_f, t_r]; its own slew must be the point's
.meas tran f_in_lo WHEN v({{pin}})={lo_fall*vdd} CROSS=1 FROM={t_f} TO={t_r}
.meas tran f_in_hi WHEN v({{pin}})={hi_fall*vdd} CROSS=1 FROM={t_f} TO={t_r}
.meas tran f_in_slew PARAM='abs(f_in_hi-f_in_lo)/derate'
.meas tran f_q INTEG i(VPIN) FROM={t_f} TO={t_r}
.meas tran f_i_end FIND i(VPIN) AT={t_r}
.meas tran f_i_max MAX i(VPIN) FROM={t_f} TO={t_r}
.meas tran f_i_min MIN i(VPIN) FROM={t_f} TO={t_r}
* --- {{pin}} rises, window [t_r, t_end]
.meas tran r_in_lo WHEN v({{pin}})={lo_rise*vdd} CROSS=1 FROM={t_r} TO={t_end}
.meas tran r_in_hi WHEN v({{pin}})={hi_rise*vdd} CROSS=1 FROM={t_r} TO={t_end}
.meas tran r_in_slew PARAM='abs(r_in_hi-r_in_lo)/derate'
.meas tran r_q INTEG i(VPIN) FROM={t_r} TO={t_end}
.meas tran r_i_end FIND i(VPIN) AT={t_end}
.meas tran r_i_max MAX i(VPIN) FROM={t_r} TO={t_end}
.meas tran r_i_min MIN i(VPIN) FROM={t_r} TO={t_end}
{{probe}}
.end
