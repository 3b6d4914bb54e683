# Aged CK->Q, setup and hold from sensitivities (issue 8, item 8)

`mural sens --run DIR --kit K --cell DFFHQNx1_ASAP7_75t_R --points N` (src/app/sens.cc,
src/verify/sens.{hh,cc}); judged by `mural verify`, figure id `sens`.

**Extraction.** Every pMOS gate gets a DC source of dVth = 0, h = 10 mV and 2h = 20 mV (the
gate-source method of the chain); each value is predicted at an ageing point's dVth by the
parabola through the three runs: v(dV) = v0 + S dV + S2 dV^2 / 2, S = (4 v(h) - v(2h) - 3 v0) / 2h,
S2 = (v(2h) - 2 v(h) + v0) / h^2. Setup and hold of the three extraction runs are searched to
0.01 ps (the characterisation's search, `cell::simulate_constraint`, with its tolerance
lowered); the direct runs keep the characterisation's 0.1 ps. **Unseen points:** Nom 1 year
(dVth 68.79 mV) and BC 10 years (64.54 mV), eq. (1) via `app::dvth_for`, listed in
`ageing::unseen_scenarios()`: never characterised into Liberty, merged, timed or c-arc checked.
**Sample:** N seeded points of the shipped 7x7 CLK->QN index (cell_rise, cell_fall,
rise_transition, fall_transition) and of the shipped 7x7 constraint index (setup_rising and
hold_rising, rise_constraint and fall_constraint; 0.72 fF on QN). **Bound:** max(5 %, 2 ps) of
the direct run (`verify::arc_allowance`), worst point per table and scenario.

## 20 points per table (`make`), DFFHQNx1_ASAP7_75t_R TT

Quadratic (the prediction in use) and first order (S from h alone), worst point in units of
the bound:
| table | scenario | points | quadratic worst (of bound) | at | error ps | linear worst (of bound) |
|---|---|---|---|---|---|---|
| cell_fall | bc_10y | 20 | 6.03 % | 5 ps / 1.44 fF | -0.185 on 61.4 | 43.8 % (0 outside) |
| cell_fall | nom_1y | 20 | 7.58 % | 5 ps / 1.44 fF | -0.235 on 62 | 50.6 % (0 outside) |
| cell_rise | bc_10y | 20 | 10.3 % | 5 ps / 46.08 fF | -1.52 on 295 | 69.7 % (0 outside) |
| cell_rise | nom_1y | 20 | 12.9 % | 5 ps / 46.08 fF | -1.94 on 300 | 80.1 % (0 outside) |
| fall_transition | bc_10y | 20 | 18.2 % | 160 ps / 1.44 fF | -0.364 on 29.1 | 33.6 % (0 outside) |
| fall_transition | nom_1y | 20 | 21.3 % | 160 ps / 1.44 fF | -0.427 on 29.3 | 38.9 % (0 outside) |
| hold_rising fall_constraint | bc_10y | 20 | 17.7 % | D 320 ps / CLK 160 ps | 0.353 on -6.04 | 63 % (0 outside) |
| hold_rising fall_constraint | nom_1y | 20 | 19.9 % | D 320 ps / CLK 160 ps | 0.398 on -8.23 | 71.9 % (0 outside) |
| hold_rising rise_constraint | bc_10y | 20 | 12.7 % | D 10 ps / CLK 40 ps | -0.253 on 0 | 85.9 % (0 outside) |
| hold_rising rise_constraint | nom_1y | 20 | 13.4 % | D 10 ps / CLK 40 ps | -0.268 on 0 | 97.9 % (0 outside) |
| rise_transition | bc_10y | 20 | 18.5 % | 20 ps / 1.44 fF | -0.369 on 29.5 | 66.6 % (0 outside) |
| rise_transition | nom_1y | 20 | 22 % | 20 ps / 1.44 fF | -0.441 on 29.8 | 76.7 % (0 outside) |
| setup_rising fall_constraint | bc_10y | 20 | 9.35 % | D 5 ps / CLK 10 ps | -0.187 on 1.22 | 60.5 % (0 outside) |
| setup_rising fall_constraint | nom_1y | 20 | 11.4 % | D 5 ps / CLK 10 ps | -0.228 on 1.29 | 71.2 % (0 outside) |
| setup_rising rise_constraint | bc_10y | 20 | 8.79 % | D 20 ps / CLK 10 ps | -0.176 on 13.4 | 109 % (1 outside) |
| setup_rising rise_constraint | nom_1y | 20 | 10.5 % | D 20 ps / CLK 10 ps | -0.209 on 13.5 | 125 % (1 outside) |


First order misses at 20 points: setup_rising rise_constraint at D 320 ps / CLK 40 ps, -2.49 ps
on 28.16 ps (1.25 of the bound, nom_1y) and -2.18 ps on 28.22 ps (1.09, bc_10y).

Histogram of |predicted - direct| / bound per table, both unseen scenarios (320 values):

| table | <1/10 | <2/10 | <3/10 | <4/10 | <5/10 | <6/10 | <7/10 | <8/10 | <9/10 | <10/10 | >=1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 34 | 6 | . | . | . | . | . | . | . | . | . |
| cell_fall | 40 | . | . | . | . | . | . | . | . | . | . |
| rise_transition | 20 | 19 | 1 | . | . | . | . | . | . | . | . |
| fall_transition | 37 | 2 | 1 | . | . | . | . | . | . | . | . |
| setup_rising rise_constraint | 39 | 1 | . | . | . | . | . | . | . | . | . |
| setup_rising fall_constraint | 39 | 1 | . | . | . | . | . | . | . | . | . |
| hold_rising rise_constraint | 38 | 2 | . | . | . | . | . | . | . | . | . |
| hold_rising fall_constraint | 31 | 9 | . | . | . | . | . | . | . | . | . |


![sensitivity error histogram](figures/sens_hist.png)

Sensitivities over the 20 points (nom_1y rows; S and S2 are those of the parabola):

| table | points | fresh ps (min..max) | S ps/mV (min..max) | S2 ps/mV^2 (min..max) | S x 68.8 mV (max abs) | curvature term at 68.8 mV (max abs) |
|---|---|---|---|---|---|---|
| cell_rise | 20 | 53.98 .. 259.32 | +0.1016 .. +0.6641 | +0.00055 .. +0.00506 | 45.68 | 11.97 |
| cell_fall | 20 | 53.71 .. 235.09 | +0.0479 .. +0.1196 | +0.00066 .. +0.00154 | 8.23 | 3.64 |
| rise_transition | 20 | 18.49 .. 413.04 | +0.0283 .. +1.0338 | +0.00008 .. +0.00806 | 71.12 | 19.08 |
| fall_transition | 20 | 19.72 .. 326.34 | +0.0117 .. +0.0350 | +0.00006 .. +0.00042 | 2.41 | 0.99 |
| setup_rising rise_constraint | 20 | -13.28 .. 31.83 | -0.0958 .. +0.1182 | -0.00079 .. +0.00124 | 8.13 | 2.92 |
| setup_rising fall_constraint | 20 | -47.52 .. 30.79 | -0.0031 .. +0.4379 | -0.00074 .. +0.00091 | 30.12 | 2.14 |
| hold_rising rise_constraint | 20 | -21.16 .. 15.60 | -0.1153 .. +0.1164 | -0.00092 .. +0.00090 | 8.01 | 2.18 |
| hold_rising fall_constraint | 20 | -2.05 .. 55.58 | -0.4685 .. +0.0088 | -0.00051 .. +0.00085 | 32.23 | 2.02 |

## Options tried (8 points per table, the CI sample; worst over the 16 table x scenario entries)

| prediction | extraction runs | worst (of bound) | where |
|---|---|---|---|
| none (S = 0, the fresh value) | 0 | 16.9 | hold_rising fall_constraint nom_1y (2 of 16 entries under 2) |
| first order, h = 10 mV, search 0.1 ps | 0, 10 mV | 1.11 | hold_rising rise_constraint nom_1y, D 5 / CLK 320 ps: -2.23 ps on 9.81 ps (1.01 bc_10y) |
| first order, h = 10 mV, search 0.01 ps | 0, 10 mV | 0.92 (1.25 at 20 points) | setup_rising and hold_rising rise_constraint nom_1y; at 20 points setup_rising rise_constraint, D 320 / CLK 40 ps |
| first order, h = 20 mV | 0, 20 mV | 0.76 | setup_rising and hold_rising rise_constraint nom_1y (a 20 mV shift is a third of the way) |
| alpha-power, v0 (1 - dV/Vov)^-a, a from h (Vov = 0.7 - 0.299 V) | 0, 10 mV | CK->Q 0.40; constraints 0.40 to 140 | undefined for values that cross zero (setup_rising fall_constraint) |
| overdrive shape, v0 + B ((1 - dV/Vov)^-1.554 - 1), B from h (alpha of the fitted pmos_rvt) | 0, 10 mV | CK->Q 0.24; constraints 1.5 to 3.1 | the constraints saturate, the pMOS drive law curves the other way |
| quadratic 0, h, 2h, h = 5 mV, search 0.01 ps | 0, 5, 10 mV | 2.06 | fall_transition: its measurement noise (~0.02 ps) x the parabola's weights at 13.8 h |
| quadratic 0, h, 2h, h = 10 mV, search 0.1 ps | 0, 10, 20 mV | 1.41 | hold_rising fall_constraint nom_1y: the 0.1 ps search quantum x weights up to 34 |
| **quadratic 0, h, 2h, h = 10 mV, search 0.01 ps** | 0, 10, 20 mV | **0.22** (0.22 at 20 points) | rise_transition nom_1y, 20 ps / 1.44 fF |

Why h = 10 mV (study runs at 0, 5, 10, 20, 30, 45 mV and the unseen points, 8 points per
table, `--study-mv`): the parabola through 0, 10, 20 mV reproduces the run at 5 mV within
0.003 ps (delays), 0.025 ps (transitions) and 0.004 ps (constraints searched to 0.01 ps; 0.04 to
0.08 ps at 0.1 ps), i.e. the runs' noise, and the run at 30 mV within 0.09 ps; over 0..2h the
secant slope changes by 5 to 12 % (a real curvature, which is what S2 carries). 5 mV is too
small: the transitions' noise, weighted by up to 160 at 13.8 h, takes the prediction past the
bound (2.06). 10 mV is the smallest shift that keeps the noise term well inside it.

## CPU-s

CI sample (8 points per table; cache holding the characterisation's runs, i.e. the fresh
CK->Q edges, no constraint tables yet; 1 thread, loaded machine at 0.23 CPU-s per run): 424
CPU-s in ngspice, 433 process, 1833 ngspice runs, 7 min 13 s: fresh 74.7 (CK->Q from the
cache), 10 mV 92.9, 20 mV 88.8, nom_1y 79.3, bc_10y 88.7. When the characterisation also
searches the fresh constraint tables (same decks, 0.1 ps), the fresh extraction re-runs only the
probes past 0.1 ps: measured 14.8 CPU-s instead of 74.7, about 365 in all. `make` (20 points):
539 CPU-s for the 12 points not already cached, about 45 CPU-s per point, about 900 for 20.
