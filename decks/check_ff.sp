* check_ff: independent reference of {{cell}} arc {{related}} -> {{output}} ({{timing_type}}), corner {{corner}}, scenario {{scenario}}
* One point (slew {{slew}} s, load {{load}} F) at one data level {{data}} = {{d_level}} V, as one clocked
* sequence from t=0 with every node at 0 V (.tran ... uic; no .ic, no .nodeset, no operating point).
* The clock's active edge is {{active}} (act={{act}}): it idles at ck_idle, the level before an
* active edge (0 V for a rising-edge flop, VDD for a falling-edge one), and goes to ck_act on it.
*   0 .. t_pwr   VDD ramps up from 0 V; {{related}} ramps with it to ck_idle, {{data}} at {{d_prev}} V
*                (the opposite level); every tied input at its level (below)
*   t_c0         a set-up clock pulse (active edge, t_high at ck_act, back; t_edge ramps)
*                captures {{data}} = {{d_prev}} V
*   t_d0         {{data}} moves to {{d_level}} V with {{related}} at ck_idle, over the point's ramp (its pin charge)
*   t_ck         the measured active {{related}} edge, over the point's ramp: the output edge and the pin charge
*   t_cf         {{related}} returns to ck_idle (the inactive edge), over the point's ramp (its pin
*                charge; the output must hold)
* The data edge comes t_settle after the set-up pulse, when the output that pulse set has
* settled; the output must stay at its rail through the data edge (s_o_min, s_o_max).
* Measured on the kit (DFFHQNx1, 20 ps, 0.72 fF): 150 ps after the set-up pulse every node
* within 2 % of a rail moves less than 0.25 mV per 30 ps; nodes between the rails (stack nodes
* isolated by an off device) still leak by 3-8 mV per 30 ps, as after any real clock edge.
* The ramps follow from the Liberty slew, the slew thresholds and slew_derate_from_library of
* the header: full 0..VDD ramp = slew x derate / (hi - lo) of that edge's direction; each
* measured ramp's own slew is measured too (*_in_slew) and must come out as the point's slew.
* Every number is measured by the .meas lines below.
* Numerics: reltol=1e-4 (the characterisation: 1e-3), abstol=1e-11 and a maximum step of
* min({{step_cap}} s, ramp / 20) over the whole run (the characterisation: min(1 ps, ramp / 10)),
* ngspice's default trapezoidal integration. abstol: at ngspice's default 1e-12 A, Newton
* iterations on the kit's BSIM-CMG (OSDI) flop fail over and over in quiet stretches and the
* step collapses to femtoseconds (one flop deck took 383 CPU-s instead of 3); 1e-11 A is 1e-6 of
* the uA currents measured here. Against reltol=1e-5 with a 0.1 ps step, these settings are
* within 0.01 % on delay and transition and 0.06 % on pin charge (flop, 5 ps slew).
* Windows: an edge that switches the output (the set-up pulse, the active edge) owns
* [ramp end, ramp end + t_settle], an edge that does not owns [ramp end, ramp end + t_pin]; the
* next edge, or the end of the run, begins there. t_settle and t_pin are the arc's measured
* windows (src/check/check.hh, measure_windows). The o_*, i_* measures say whether the output
* and the pin currents have settled by then; mural check judges them.
.param vdd={{vdd}} slew={{slew}} load={{load}} derate={{derate}} d_level={{d_level}} d_prev={{d_prev}}
.param in_rise={{in_rise}} in_fall={{in_fall}} out_rise={{out_rise}} out_fall={{out_fall}}
.param lo_rise={{lo_rise}} hi_rise={{hi_rise}} lo_fall={{lo_fall}} hi_fall={{hi_fall}}
.param act={{act}} ck_idle={act ? 0 : vdd} ck_act={vdd-ck_idle}
.param t_settle={{settle}} t_pin={{pin_settle}} t_pwr=20p t_edge=20p t_high=150p t_c0=150p
.param ramp_r={slew*derate/(hi_rise-lo_rise)} ramp_f={slew*derate/(hi_fall-lo_fall)}
* the active (a) and the inactive (b) clock edge: ramp and thresholds of its direction
.param ramp_a={act ? ramp_r : ramp_f} ramp_b={act ? ramp_f : ramp_r}
.param in_a={act ? in_rise : in_fall} lo_a={act ? lo_rise : lo_fall} hi_a={act ? hi_rise : hi_fall}
.param lo_b={act ? lo_fall : lo_rise} hi_b={act ? hi_fall : hi_rise}
.param ramp_d={d_level > d_prev ? ramp_r : ramp_f}
.param t_c1={t_c0+t_edge+t_high+t_edge}
.param t_d0={t_c1+t_settle}
.param t_ck={t_d0+ramp_d+t_pin}
.param t_cf={t_ck+ramp_a+t_settle}
.param t_end={t_cf+ramp_b+t_pin} t_stop={t_end+20p}
.param t_max={min({{step_cap}}, min(ramp_r, ramp_f)/20)}
{{models}}
{{subckt}}
.temp {{temp_c}}
.options reltol=1e-4 abstol=1e-11
VDD VDD 0 PWL(0 0 {t_pwr} {vdd})
VSS VSS 0 DC 0
VCK {{related}} 0 PWL(0 0 {t_pwr} {ck_idle} {t_c0} {ck_idle} {t_c0+t_edge} {ck_act} {t_c0+t_edge+t_high} {ck_act}
+ {t_c1} {ck_idle} {t_ck} {ck_idle} {t_ck+ramp_a} {ck_act} {t_cf} {ck_act} {t_cf+ramp_b} {ck_idle})
VD {{data}} 0 PWL(0 {d_prev} {t_d0} {d_prev} {t_d0+ramp_d} {d_level})
{{ties}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {load}
.tran 0.1p {t_stop} 0 {t_max} uic
* --- state before the measured clock edge: the output the set-up pulse gave, over the data edge
.meas tran s_o_min MIN v({{output}}) FROM={t_d0} TO={t_ck}
.meas tran s_o_max MAX v({{output}}) FROM={t_d0} TO={t_ck}
* --- data edge with the clock idle, window [t_d0, t_ck]; its own slew must be the point's
.meas tran d_in_lo WHEN v({{data}})={(d_level > d_prev ? lo_rise : lo_fall)*vdd} CROSS=1 FROM={t_d0} TO={t_ck}
.meas tran d_in_hi WHEN v({{data}})={(d_level > d_prev ? hi_rise : hi_fall)*vdd} CROSS=1 FROM={t_d0} TO={t_ck}
.meas tran d_in_slew PARAM='abs(d_in_hi-d_in_lo)/derate'
.meas tran d_q INTEG i(VD) FROM={t_d0} TO={t_ck}
.meas tran d_i_end FIND i(VD) AT={t_ck}
.meas tran d_i_max MAX i(VD) FROM={t_d0} TO={t_ck}
.meas tran d_i_min MIN i(VD) FROM={t_d0} TO={t_ck}
* --- measured active clock edge, window [t_ck, t_cf]
.meas tran r_tin WHEN v({{related}})={in_a*vdd} CROSS=1 FROM={t_ck} TO={t_cf}
.meas tran r_in_lo WHEN v({{related}})={lo_a*vdd} CROSS=1 FROM={t_ck} TO={t_cf}
.meas tran r_in_hi WHEN v({{related}})={hi_a*vdd} CROSS=1 FROM={t_ck} TO={t_cf}
.meas tran r_in_slew PARAM='abs(r_in_hi-r_in_lo)/derate'
.meas tran r_o_start FIND v({{output}}) AT={t_ck}
.meas tran r_o_end FIND v({{output}}) AT={t_cf}
.meas tran r_trise WHEN v({{output}})={out_rise*vdd} RISE=1 FROM={t_ck} TO={t_cf}
.meas tran r_tfall WHEN v({{output}})={out_fall*vdd} FALL=1 FROM={t_ck} TO={t_cf}
.meas tran r_delay_rise PARAM='r_trise-r_tin'
.meas tran r_delay_fall PARAM='r_tfall-r_tin'
.meas tran r_rise_lo WHEN v({{output}})={lo_rise*vdd} RISE=1 FROM={t_ck} TO={t_cf}
.meas tran r_rise_hi WHEN v({{output}})={hi_rise*vdd} RISE=1 FROM={t_ck} TO={t_cf}
.meas tran r_fall_hi WHEN v({{output}})={hi_fall*vdd} FALL=1 FROM={t_ck} TO={t_cf}
.meas tran r_fall_lo WHEN v({{output}})={lo_fall*vdd} FALL=1 FROM={t_ck} TO={t_cf}
.meas tran r_tran_rise PARAM='(r_rise_hi-r_rise_lo)/derate'
.meas tran r_tran_fall PARAM='(r_fall_lo-r_fall_hi)/derate'
.meas tran r_q INTEG i(VCK) FROM={t_ck} TO={t_cf}
.meas tran r_i_end FIND i(VCK) AT={t_cf}
.meas tran r_i_max MAX i(VCK) FROM={t_ck} TO={t_cf}
.meas tran r_i_min MIN i(VCK) FROM={t_ck} TO={t_cf}
* --- inactive clock edge, window [t_cf, t_end]: the output holds
.meas tran f_in_lo WHEN v({{related}})={lo_b*vdd} CROSS=1 FROM={t_cf} TO={t_end}
.meas tran f_in_hi WHEN v({{related}})={hi_b*vdd} CROSS=1 FROM={t_cf} TO={t_end}
.meas tran f_in_slew PARAM='abs(f_in_hi-f_in_lo)/derate'
.meas tran f_o_end FIND v({{output}}) AT={t_end}
.meas tran f_o_min MIN v({{output}}) FROM={t_cf} TO={t_end}
.meas tran f_o_max MAX v({{output}}) FROM={t_cf} TO={t_end}
.meas tran f_q INTEG i(VCK) FROM={t_cf} TO={t_end}
.meas tran f_i_end FIND i(VCK) AT={t_end}
.meas tran f_i_max MAX i(VCK) FROM={t_cf} TO={t_end}
.meas tran f_i_min MIN i(VCK) FROM={t_cf} TO={t_end}
{{probe}}
.end
