* check_constraint: independent check of {{cell}} {{timing_type}} {{table}} ({{data}} against {{related}} -> {{output}}), corner {{corner}}, scenario {{scenario}}
* One point (data slew {{slew_d}} s, clock slew {{slew_c}} s, load {{load}} F) and {{episodes}} captures
* ("episodes"), one clocked sequence from t=0 with every node at 0 V (.tran ... uic; no .ic, no
* .nodeset, no operating point). The clock's active edge is {{active}} (act={{act}}): it idles
* at ck_idle (0 V for a rising-edge flop, VDD for a falling-edge one) and goes by cpk to the
* other rail on its active edge. VDD ramps up over t_pwr with {{related}} ramping to ck_idle,
* {{data}} at r, the level to be stored, and every tied input at its level; then each episode
* (decks/check_constraint_episode.sp) in turn:
*   restore   a set-up clock pulse (active edge first; t_edge ramps, t_high wide) stores r:
*             setup stores the data's first level d0, hold its last level d1 (so the measured
*             clock must keep d0)
*   d0        hold only: {{data}} moves r -> d0 with the clock idle (t_edge ramp)
*   measured  {{data}} d0 -> d1 and the active {{related}} edge over the point's ramps, the
*             offset between their 50 % points the episode's own: setup = clock 50 % minus
*             data 50 %, hold = data 50 % minus clock 50 %; the earlier ramp starts t_settle
*             after the restore (and the d0 move) ended
*   window    the output must be at its new rail, within 2 % of VDD, t_settle after the later
*             of the two ramps ended (o_end); then the clock falls and {{data}} returns to r
*             and have entered that band for the last time (o_band0/1) no later than 2 x 1.1 x d0
*             after the clock's 50 % point (judged by mural check-constraint)
* Episode 0 is the relaxed offset (the data ramp ends 300 ps before the clock ramp starts, or
* starts 300 ps after it ends): its CLK 50 % -> {{output}} 50 % delay is the reference d0 of
* the others. The sources of the episodes are in series (each a PWL that starts and ends at
* 0 V), so every episode's stimulus is its own lines and the node sees their sum.
* The ramps follow from the Liberty slew, the slew thresholds and slew_derate_from_library of
* the header: full 0..VDD ramp = slew x derate / (hi - lo); every ramp's own slew, the offset
* and the output's crossings are measured by the .meas lines of the episodes.
* Numerics: reltol=1e-4, abstol=1e-11 (as decks/check_ff.sp, which says why) and a maximum
* step of {{step_cap}} s over the whole run, not tied to the ramps: the PWL corners are breakpoints,
* and what is judged is a delay ratio. Measured on setup data rising at 5/5 ps (the shortest
* ramps, 6.25 ps), relaxed, V + 1 and V - 1 ps, against a 0.1 ps step: delays -0.022, -0.029,
* -0.037 ps (ramp / 20 = 0.31 ps: -0.002 ps), the ratio to the relaxed delay -1e-4, i.e. the
* pass/fail boundary moved by < 0.01 ps; 1.2 CPU-s instead of 4.5. The step is not a round
* fraction of the deck's intervals (src/check/constraint_check.cc, kStep, says why).
.param vdd={{vdd}} slew_d={{slew_d}} slew_c={{slew_c}} load={{load}} derate={{derate}}
.param in_rise={{in_rise}} in_fall={{in_fall}} out_rise={{out_rise}} out_fall={{out_fall}}
.param lo_rise={{lo_rise}} hi_rise={{hi_rise}} lo_fall={{lo_fall}} hi_fall={{hi_fall}}
.param rail_band={{rail_band}}
.param setup={{setup}} d_rise={{d_rise}} x_sign={setup ? 1 : -1}
.param d0={d_rise ? 0 : vdd} d1={vdd-d0} r={setup ? d0 : d1}
* the output after a capture (setup captures d1, hold keeps d0): the captured level (inv=0) or
* its inverse (inv=1, QN), as the cell's logic gives it in the episode's state of the tied inputs
.param inv={{inv}} q_cap={setup ? d1 : d0} q_new={inv ? vdd-q_cap : q_cap} q_old={vdd-q_new}
.param o_th={q_new > 0 ? out_rise : out_fall}
.param act={{act}} ck_idle={act ? 0 : vdd} cpk={act ? vdd : 0-vdd}
* the active clock edge: its ramp and thresholds
.param in_a={act ? in_rise : in_fall} lo_a={act ? lo_rise : lo_fall} hi_a={act ? hi_rise : hi_fall}
.param ramp_c={slew_c*derate/(hi_a-lo_a)}
.param ramp_d={d_rise ? slew_d*derate/(hi_rise-lo_rise) : slew_d*derate/(hi_fall-lo_fall)}
* fraction of each ramp elapsed at its 50 % point, the data's thresholds
.param th_c={act ? in_rise : 1-in_fall} th_d={d_rise ? in_rise : 1-in_fall}
.param d_lo={d_rise ? lo_rise : hi_fall} d_hi={d_rise ? hi_rise : lo_fall}
.param gap=300p
.param x_relaxed={setup ? ramp_d*(1-th_d)+gap+ramp_c*th_c : ramp_c*(1-th_c)+gap+ramp_d*th_d}
.param t_pwr=20p t_edge=20p t_high=150p t_quiet=50p t_settle={{settle}}
.param t_max={{step_cap}}
{{models}}
{{subckt}}
.temp {{temp_c}}
.options reltol=1e-4 abstol=1e-11
VDD VDD 0 PWL(0 0 {t_pwr} {vdd})
VSS VSS 0 DC 0
VCKB ck_0 0 PWL(0 0 {t_pwr} {ck_idle})
VDB d_0 0 DC {r}
{{ties}}
{{episode_lines}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {load}
.tran 0.1p {t_stop} 0 {t_max} uic
.end
