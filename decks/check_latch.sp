* check_latch: independent check of {{cell}} {{timing_type}} {{table}} ({{data}} against the closing edge of {{related}}, output {{output}}), corner {{corner}}, scenario {{scenario}}
* One point (data slew {{slew_d}} s, clock slew {{slew_c}} s, load {{load}} F) and {{episodes}}
* episodes, one clocked sequence from t=0 with every node at 0 V (.tran ... uic; no .ic, no
* .nodeset, no operating point). The latch is open while {{related}} is at its open level
* (open={{open}}: 1 open high, 0 open low); its opening edge takes {{related}} from ck_closed
* to the other rail (cpk: the way of that edge), its closing edge back. VDD ramps up over t_pwr
* with {{related}} ramping to ck_closed, {{data}} at d0 (the data edge's first level) and every
* tied input at its level; then each episode (decks/check_latch_episode.sp) in turn:
*   restore   the opening edge (t_edge ramp): the latch passes d0, the output goes to q_old;
*             t_settle later the closing edge (t_edge): the latch stores d0; t_quiet later the
*             opening edge again: the latch is open with D at d0 and d0 stored, as the criterion's
*             statement has it (src/cell/latch.hh: "the latch open, D at its first level d0
*             long enough that Q = d0")
*   ready     t_settle after the second opening: the output must be at q_old's rail (s_min,
*             s_max from the store to ready; o_start at ready)
*   measured  {{data}} d0 -> d1 and the closing {{related}} edge over the point's ramps, the
*             offset between their 50 % points the episode's own: setup = closing 50 % minus
*             data 50 %, hold = data 50 % minus closing 50 %; the earlier ramp starts at ready
*   window    until t_settle after the later ramp ended (tw); then {{data}} returns to d0 with
*             the latch closed, and the next episode opens it again
* Every episode measures both criteria's numbers (mural check-constraint judges the one of its
* kind, src/check/constraint_check.hh):
*   setup     D (50 %) -> the output's last crossing of its threshold (delay) <= 1.1 x the
*             relaxed setup episode's (the transparent D->Q delay); the output at q_new's rail,
*             within 2 % of VDD, at tw (o_end) and its last entry into that band (o_band0/1) no
*             later than 2 x 1.1 x that delay after the closing edge's 50 % point
*   hold      the output never leaves the 10 % band around q_old's rail (h_exit: its first
*             crossing of that band's edge, from ready) until 2 x 1.1 x the transparent D->Q
*             delay after the data ramp ended; o_min, o_max: the excursion
* Why the store: a latch opened on the other level (it held d1, the output flips at the opening)
* keeps a different charge on a node the open latch isolates, and its capture cliff moves.
* Measured on DLLx1 TT fresh, setup_rising fall_constraint, data 40 ps, clock 20 ps: opened
* straight after holding d1, the latch captures with a D->Q delay of 33.42, 33.73, 34.49, 36.16
* and 57.55 ps at offsets 9.31, 8.25, 7.31, 6.5 and 6.0 ps and fails at 5 ps; with d0 stored
* first, 34.71, 35.92 and 36.04 ps at 9.31, 8.31 and 8.25 ps and fails at 7.31 ps (the
* characterisation's own deck: 34.69, 35.92 and 36.05 ps). The stored level is the statement's,
* and the larger setup of the two.
* Episode 0 is the relaxed setup offset (the data ramp ends 300 ps before the closing ramp
* starts): its delay is the transparent D->Q delay. A hold deck's episode 1 is the relaxed hold
* (the data ramp starts 300 ps after the closing ramp ends), which must pass. The sources of the
* episodes are in series (each a PWL that starts and ends at 0 V), so every episode's stimulus
* is its own lines and the node sees their sum.
* The ramps follow from the Liberty slew, the slew thresholds and slew_derate_from_library of
* the header: full 0..VDD ramp = slew x derate / (hi - lo) of the ramp's direction (the closing
* edge's: falling for open=1); every ramp's own slew, the offset and the output's crossings are
* measured by the .meas lines of the episodes.
* Numerics: as decks/check_constraint.sp (reltol=1e-4, abstol=1e-11, a maximum step of
* {{step_cap}} s over the whole run; that deck and src/check/constraint_check.cc, kStep, say why).
.param vdd={{vdd}} slew_d={{slew_d}} slew_c={{slew_c}} load={{load}} derate={{derate}}
.param in_rise={{in_rise}} in_fall={{in_fall}} out_rise={{out_rise}} out_fall={{out_fall}}
.param lo_rise={{lo_rise}} hi_rise={{hi_rise}} lo_fall={{lo_fall}} hi_fall={{hi_fall}}
.param rail_band={{rail_band}} hold_band={{hold_band}}
.param d_rise={{d_rise}} d0={d_rise ? 0 : vdd} d1={vdd-d0}
* the output through the open latch: q = d (inv=0) or not d (inv=1)
.param inv={{inv}} q_old={inv ? vdd-d0 : d0} q_new={vdd-q_old} o_th={q_new > 0 ? out_rise : out_fall}
* the edge of the hold band around q_old's rail
.param h_lvl={q_old > 0 ? (1-hold_band)*vdd : hold_band*vdd}
.param open={{open}} ck_closed={open ? 0 : vdd} cpk={open ? vdd : 0-vdd}
* the closing edge (falling for open=1): its ramp, 50 % level, slew thresholds in crossing order
.param in_c={open ? in_fall : in_rise} c_a={open ? hi_fall : lo_rise} c_b={open ? lo_fall : hi_rise}
.param ramp_c={open ? slew_c*derate/(hi_fall-lo_fall) : slew_c*derate/(hi_rise-lo_rise)}
.param ramp_d={d_rise ? slew_d*derate/(hi_rise-lo_rise) : slew_d*derate/(hi_fall-lo_fall)}
* fraction of each ramp elapsed at its 50 % point; the data's slew thresholds in crossing order
.param th_c={open ? 1-in_fall : in_rise} th_d={d_rise ? in_rise : 1-in_fall}
.param d_a={d_rise ? lo_rise : hi_fall} d_b={d_rise ? hi_rise : lo_fall}
.param gap=300p
.param x_setup_relaxed={ramp_d*(1-th_d)+gap+ramp_c*th_c}
.param x_hold_relaxed={ramp_c*(1-th_c)+gap+ramp_d*th_d}
.param t_pwr=20p t_edge=20p t_quiet=50p t_settle={{settle}}
.param t_max={{step_cap}}
{{models}}
{{subckt}}
.temp {{temp_c}}
.options reltol=1e-4 abstol=1e-11
VDD VDD 0 PWL(0 0 {t_pwr} {vdd})
VSS VSS 0 DC 0
VCKB ck_0 0 PWL(0 0 {t_pwr} {ck_closed})
VDB d_0 0 DC {d0}
{{ties}}
{{episode_lines}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {load}
.tran 0.1p {t_stop} 0 {t_max} uic
.end
