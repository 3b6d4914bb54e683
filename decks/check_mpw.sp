* check_mpw: independent check of {{cell}} min_pulse_width {{table}} on {{related}} ({{pulse}} pulse, {{data}} = {{d_new}} V), corner {{corner}}, scenario {{scenario}}
* One point (clock slew {{slew}} s, load {{load}} F, the output {{output}}) and {{episodes}} pulses
* ("episodes"), one clocked sequence from t=0 with every node at 0 V (.tran ... uic; no .ic, no
* .nodeset, no operating point). The clock's active edge is {{active}} (act={{act}}): a0 is the
* clock level before an active edge (0 V rising, VDD falling), a1 the level after it. A pulse
* whose first edge is the active one (af: a high pulse of a rising-edge flop, a low pulse of a
* falling-edge one) starts from a0; the other kind starts from a1 and captures on its second
* edge. VDD ramps up over t_pwr with {{related}} ramping to a0, {{data}} at the old level and
* every tied input at its level; then each episode (decks/check_mpw_episode.sp) in turn:
*   restore   {{related}} makes its active edge a0 -> a1 (t_edge ramp) and stores the old level;
*             an af episode brings it back to a0 after t_high, the other kind keeps it at a1
*   new       {{data}} moves to the new level (t_edge ramp): af with the clock at a0 (the master
*             takes it), the other kind with the clock at a1 (the master holds the old level)
*   pulse     the measured pulse, t_settle later: linear ramps of the point's slew, width w
*             between its two 50 % crossings; a pulse narrower than its ramps is a triangle
*             whose peak p x VDD keeps the slope VDD / full ramp (p from w below)
*   window    the output must be at its new rail, within 2 % of VDD, t_settle after the pulse
*             ended (o_end); its delay is from the 50 % point of the pulse's active edge (af:
*             the first, otherwise the second) to its own threshold crossing
*             and it must have entered the new rail's band for the last time (o_band0/1) no
*             later than 2 x 1.1 x d0 after that 50 % point (judged by mural check-constraint)
* The clock returns to a0 (from a1: an inactive edge) and {{data}} to the old level before the
* next episode.
* Episode 0 is the relaxed pulse (a 300 ps flat top, or bottom): its delay is the reference.
* A pulse must reach the far slew threshold (high pulse hi_rise, low pulse lo_fall): c_max,
* c_min. Full ramp = slew x derate / (hi - lo) per edge, from the header; both edges' own
* slews and the width are measured. The sources of the episodes are in series (each a PWL that
* starts and ends at 0 V; the clock of a pulse is two, see the episode).
* Numerics: reltol=1e-4, abstol=1e-11 (as decks/check_ff.sp, which says why) and a maximum
* step of {{step_cap}} s over the whole run, not tied to the ramps: the PWL corners are breakpoints,
* and what is judged is a delay ratio. Measured on setup data rising at 5/5 ps (the shortest
* ramps, 6.25 ps), relaxed, V + 1 and V - 1 ps, against a 0.1 ps step: delays -0.022, -0.029,
* -0.037 ps (ramp / 20 = 0.31 ps: -0.002 ps), the ratio to the relaxed delay -1e-4, i.e. the
* pass/fail boundary moved by < 0.01 ps; 1.2 CPU-s instead of 4.5. The step is not a round
* fraction of the deck's intervals (src/check/constraint_check.cc, kStep, says why).
.param vdd={{vdd}} slew={{slew}} load={{load}} derate={{derate}}
.param in_rise={{in_rise}} in_fall={{in_fall}} out_rise={{out_rise}} out_fall={{out_fall}}
.param lo_rise={{lo_rise}} hi_rise={{hi_rise}} lo_fall={{lo_fall}} hi_fall={{hi_fall}}
.param rail_band={{rail_band}}
.param high={{high}} pol={high ? 1 : -1} base={high ? 0 : vdd}
.param act={{act}} a0={act ? 0 : vdd} a1={vdd-a0} af={high ? act : 1-act}
.param d_new={{d_new}} d_old={vdd-d_new}
* the output after the pulse: the new level (inv=0) or its inverse (inv=1, QN)
.param inv={{inv}} q_new={inv ? vdd-d_new : d_new} o_th={q_new > 0 ? out_rise : out_fall}
.param ramp_r={slew*derate/(hi_rise-lo_rise)} ramp_f={slew*derate/(hi_fall-lo_fall)}
* first and second edge of the pulse: ramp, 50 % level as a distance from base (fraction of VDD)
.param ramp1={high ? ramp_r : ramp_f} ramp2={high ? ramp_f : ramp_r}
.param g1={high ? in_rise : 1-in_fall} g2={high ? in_fall : 1-in_rise}
* the far slew threshold as a distance from base
.param far={high ? hi_rise : 1-lo_fall}
.param top_relaxed=300p
.param w_relaxed={top_relaxed+ramp1+ramp2-g1*ramp1-g2*ramp2}
.param t_pwr=20p t_edge=20p t_high=150p t_quiet=50p t_settle={{settle}}
.param t_max={{step_cap}}
{{models}}
{{subckt}}
.temp {{temp_c}}
.options reltol=1e-4 abstol=1e-11
VDD VDD 0 PWL(0 0 {t_pwr} {vdd})
VSS VSS 0 DC 0
VCKB ck_0 0 PWL(0 0 {t_pwr} {a0})
VDB d_0 0 DC {d_old}
{{ties}}
{{episode_lines}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {load}
.tran 0.1p {t_stop} 0 {t_max} uic
.end
