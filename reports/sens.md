# Aged CK->Q, setup and hold from sensitivities (issues 8 and 14)

`mural sens --run DIR --kit K --cell DFFHQNx1_ASAP7_75t_R --points 20 --sample all` (src/app/sens.cc,
src/verify/sens.{hh,cc}); judged by `mural verify`, figure id `sens`. Issue 14: each pMOS at
h x fraction^(1/6) (its own stress, run/stress/), h = 20 mV; the direct runs apply eq. (1) per
device at the unseen points WC 2 years, Nom 3 years, BC 5 years. Histograms per table:
reports/figures/sens_hist.png (`make figures`). The report of that run, as written:

## Sensitivity prediction of aged values: DFFHQNx1_ASAP7_75t_R TT

Extraction at dVth = 0, h = 20 mV and 2h (quadratic through the three runs); unseen points: wc_2y (WC, dVth 110.1 mV) nom_3y (Nom, dVth 82.57 mV) bc_5y (BC, dVth 57.46 mV). 20 points per CK->Q table (7x7 delay index), 20 per constraint table (7x7 constraint index, output load 0.72 fF). Bound max(5 %, 2 ps).

| table | scenario | points | quadratic worst (of bound) | at | error ps | linear worst (of bound) |
|---|---|---|---|---|---|---|
| cell_fall | bc_5y | 20 | 0.799 % | 5 ps / 1.44 fF | -0.0235 on 58.9 | 19.4 % (0 outside) |
| cell_fall | nom_3y | 20 | 4.83 % | 5 ps / 1.44 fF | -0.149 on 61.8 | 46.4 % (0 outside) |
| cell_fall | wc_2y | 20 | 15.7 % | 5 ps / 1.44 fF | -0.513 on 65.6 | 88.9 % (0 outside) |
| cell_rise | bc_5y | 20 | 1.86 % | 5 ps / 46.08 fF | -0.261 on 281 | 34.5 % (0 outside) |
| cell_rise | nom_3y | 20 | 10.8 % | 5 ps / 46.08 fF | -1.65 on 305 | 83 % (0 outside) |
| cell_rise | wc_2y | 20 | 33.8 % | 5 ps / 46.08 fF | -5.68 on 336 | 159 % (10 outside) |
| fall_transition | bc_5y | 20 | 1.88 % | 80 ps / 2.88 fF | -0.0375 on 38.5 | 14.5 % (0 outside) |
| fall_transition | nom_3y | 20 | 7.97 % | 10 ps / 1.44 fF | -0.159 on 29.2 | 36.4 % (0 outside) |
| fall_transition | wc_2y | 20 | 21.8 % | 10 ps / 1.44 fF | -0.435 on 30.7 | 75 % (0 outside) |
| hold_rising fall_constraint | bc_5y | 20 | 4.15 % | D 80 ps / CLK 5 ps | -0.083 on -3.66 | 29.5 % (0 outside) |
| hold_rising fall_constraint | nom_3y | 20 | 14.3 % | D 320 ps / CLK 160 ps | 0.287 on -9.64 | 72.6 % (0 outside) |
| hold_rising fall_constraint | wc_2y | 20 | 48.1 % | D 320 ps / CLK 40 ps | 1.05 on -43.7 | 149 % (4 outside) |
| hold_rising rise_constraint | bc_5y | 20 | 4.64 % | D 160 ps / CLK 10 ps | -0.0928 on -18 | 41.7 % (0 outside) |
| hold_rising rise_constraint | nom_3y | 20 | 8.39 % | D 160 ps / CLK 10 ps | -0.168 on -17.8 | 104 % (1 outside) |
| hold_rising rise_constraint | wc_2y | 20 | 18.1 % | D 160 ps / CLK 10 ps | -0.362 on -17.7 | 193 % (5 outside) |
| rise_transition | bc_5y | 20 | 2.32 % | 160 ps / 0.72 fF | -0.0464 on 20.3 | 32.8 % (0 outside) |
| rise_transition | nom_3y | 20 | 10.3 % | 80 ps / 46.08 fF | -2.65 on 514 | 79.4 % (0 outside) |
| rise_transition | wc_2y | 20 | 32.3 % | 80 ps / 46.08 fF | -9.13 on 564 | 153 % (17 outside) |
| setup_rising fall_constraint | bc_5y | 20 | 4.88 % | D 80 ps / CLK 320 ps | -0.0976 on -26.8 | 33 % (0 outside) |
| setup_rising fall_constraint | nom_3y | 20 | 7.78 % | D 80 ps / CLK 320 ps | -0.156 on -23.2 | 66.6 % (0 outside) |
| setup_rising fall_constraint | wc_2y | 20 | 21.8 % | D 5 ps / CLK 320 ps | -0.48 on -44 | 121 % (5 outside) |
| setup_rising rise_constraint | bc_5y | 20 | 2.79 % | D 320 ps / CLK 40 ps | -0.0559 on 28.9 | 57.2 % (0 outside) |
| setup_rising rise_constraint | nom_3y | 20 | 7.89 % | D 20 ps / CLK 80 ps | -0.158 on 3.61 | 133 % (1 outside) |
| setup_rising rise_constraint | wc_2y | 20 | 18.1 % | D 10 ps / CLK 10 ps | -0.363 on 13.1 | 249 % (8 outside) |

Histogram of |predicted - direct| / max(5 %, 2 ps), per table, every unseen scenario (480 values):

| table | <1/10 | <2/10 | <3/10 | <4/10 | <5/10 | <6/10 | <7/10 | <8/10 | <9/10 | <10/10 | >=1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 39 | 12 | 6 | 3 | . | . | . | . | . | . | . |
| cell_fall | 51 | 9 | . | . | . | . | . | . | . | . | . |
| rise_transition | 34 | 11 | 7 | 8 | . | . | . | . | . | . | . |
| fall_transition | 51 | 6 | 3 | . | . | . | . | . | . | . | . |
| setup_rising rise_constraint | 52 | 8 | . | . | . | . | . | . | . | . | . |
| setup_rising fall_constraint | 51 | 7 | 2 | . | . | . | . | . | . | . | . |
| hold_rising rise_constraint | 54 | 6 | . | . | . | . | . | . | . | . | . |
| hold_rising fall_constraint | 48 | 10 | . | 1 | 1 | . | . | . | . | . | . |

ngspice runs and CPU-s (parse + run; cache hits cost none):

| runs at | ngspice runs | CPU-s |
|---|---|---|
| bc_5y | 848 | 214 |
| fresh | 0 | 0 |
| nom_3y | 842 | 259 |
| shift_20mV | 0 | 0 |
| shift_40mV | 0 | 0 |
| wc_2y | 0 | 0 |
| all | | 473 (process 496) |
