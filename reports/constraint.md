# Setup and hold of DFFHQNx1_ASAP7_75t_R at TT (issue 8, items 1-3, core)

`mural constraint --run DIR --kit K --scenario S --points N|all` (src/app/constraint.cc,
src/cell/constraint.{hh,cc}, src/measure/constraint_search.{hh,cc}, decks/constraint.ctl, since merged with the pulse-width probe into decks/capture.ctl).

Criterion (src/measure/constraint_search.hh): 10 % CLK->QN delay pushout over the delay at a
relaxed offset (the pushout criterion of commercial characterisers). Relaxed offset: the D ramp
ends 300 ps before the CLK ramp starts (setup) or starts 300 ps after it ends (hold), e.g.
450 ps between 50 % points at 80 ps D / 160 ps CLK. Offsets between the 50 % points of the
shipped header (input_threshold_pct 50). A probe passes when QN reaches and settles (2 % of
VDD) at its new rail after both ramps, with delay <= 1.1 x relaxed; a probe that has not
settled 2.2 x relaxed delay after the clock's 50 % point fails. Output load 0.72 fF (smallest
load of the shipped CLK->QN index). Search: relaxed probe, then 0 ps, steps of 16 ps doubling
to bracket (at most 8 simulations), then Illinois / capped secant / bisection to 0.1 ps (at
most 16). Index read from the shipped setup_rising table at run time.

Measured on the fresh scenario (scratch run folder, fresh cache, 1 thread):

## 4 points (seeded sample, `--points 4`)

| D slew | CLK slew | kind | edge | mural ps | shipped ps | sims |
|---:|---:|---|---|---:|---:|---:|
| 80 | 160 | setup | rise | 4.10 | 6.17 | 7 |
| 160 | 5 | setup | rise | 31.00 | 28.78 | 11 |
| 80 | 20 | setup | rise | 18.43 | 18.46 | 11 |
| 320 | 160 | setup | rise | 18.26 | 16.22 | 11 |
| 80 | 160 | setup | fall | -17.38 | -15.65 | 12 |
| 160 | 5 | setup | fall | 27.72 | 25.26 | 13 |
| 80 | 20 | setup | fall | 12.42 | 12.70 | 10 |
| 320 | 160 | setup | fall | 6.42 | 6.03 | 10 |
| 80 | 160 | hold | rise | -0.19 | 0.97 | 12 |
| 160 | 5 | hold | rise | -20.26 | -13.62 | 12 |
| 80 | 20 | hold | rise | -11.20 | -9.95 | 10 |
| 320 | 160 | hold | rise | -11.65 | -6.88 | 9 |
| 80 | 160 | hold | fall | 33.36 | 31.21 | 10 |
| 160 | 5 | hold | fall | -2.03 | -1.82 | 11 |
| 80 | 20 | hold | fall | 6.77 | 10.42 | 8 |
| 320 | 160 | hold | fall | 25.63 | 23.11 | 8 |

16 searches, 165 simulations: 10.31 per point (3.50 to bracket, relaxed probe included;
6.81 after, at most 9). 169 ngspice runs (4 state set-ups), 25.1 CPU-s in ngspice:
0.148 CPU-s per run (28.2 s, 0.167, in the first run of the same sample).

## Whole 7x7 (`--points all`)

196 searches, all converged; 1959 simulations, 9.99 per point (6.62 after bracketing, at
most 9; at most 14 in all); 1963 runs, 284.3 CPU-s, 0.145 CPU-s per run, 4 min 51 s wall.

| table | mean (mural - shipped) ps | mean abs | max abs | sims/point | after bracketing | max after |
|---|---:|---:|---:|---:|---:|---:|
| setup_rising rise_constraint | -1.59 | 2.87 | 9.83 | 9.43 | 6.12 | 8 |
| setup_rising fall_constraint | -1.63 | 2.77 | 9.91 | 9.96 | 6.49 | 9 |
| hold_rising rise_constraint | -1.33 | 2.71 | 8.39 | 10.51 | 7.35 | 9 |
| hold_rising fall_constraint | +1.11 | 1.98 | 7.78 | 10.08 | 6.51 | 9 |

Monotonicity spot check (throwaway driver, not in the tree): at 4 points (80/20, 160/5,
320/160, 5/320 ps) x 4 tables, probes at value -5, -2, -1, -0.3, -0.1, 0, +0.1 ... +100 ps all
fail below and pass at and above the value (0 violations).

## Same 4 points on wc_10y (measured only; no shipped aged table to compare with)

| D slew | CLK slew | kind | edge | fresh ps | wc_10y ps | sims |
|---:|---:|---|---|---:|---:|---:|
| 80 | 160 | setup | rise | 4.10 | 7.83 | 7 |
| 160 | 5 | setup | rise | 31.00 | 34.27 | 10 |
| 80 | 20 | setup | rise | 18.43 | 23.10 | 9 |
| 320 | 160 | setup | rise | 18.26 | 15.90 | 8 |
| 80 | 160 | setup | fall | -17.38 | 2.85 | 10 |
| 160 | 5 | setup | fall | 27.72 | 61.57 | 14 |
| 80 | 20 | setup | fall | 12.42 | 28.51 | 11 |
| 320 | 160 | setup | fall | 6.42 | 76.72 | 14 |
| 80 | 160 | hold | rise | -0.19 | -1.70 | 10 |
| 160 | 5 | hold | rise | -20.26 | -18.89 | 12 |
| 80 | 20 | hold | rise | -11.20 | -11.32 | 10 |
| 320 | 160 | hold | rise | -11.65 | -6.00 | 8 |
| 80 | 160 | hold | fall | 33.36 | 13.72 | 11 |
| 160 | 5 | hold | fall | -2.03 | -38.60 | 11 |
| 80 | 20 | hold | fall | 6.77 | -12.38 | 8 |
| 320 | 160 | hold | fall | 25.63 | -49.84 | 10 |

163 simulations, 10.19 per point (6.50 after bracketing), 0.192 CPU-s per run. The
falling-data constraints move: setup grows by 16-70 ps and hold shrinks by 19-75 ps, while
setup + hold stays within 0.6-5 ps of fresh (the window shifts, it does not widen); not
investigated further here.

Not done: writing the tables into the Liberty of `mural char`, the aged scenarios beyond
these 4 points, min_pulse_width, other corners.
