# Constraint searches from their neighbours (issue 21): measured

Made on 2026-12-18 on this 8-core machine under other load: one `mural char` per cell at TT fresh with
this branch's code (DFFHQNx1, DFFLQNx2, DHLx1 and DLLx1 with the run's cache on, as `make` runs it;
SDFHx2 with none). Before: main 74a1b43 (`reports/constraint_search_main.tsv`). The section below is what
`make bench` prints (`scripts/bench_constraint.py`).

## Simulations per point
From `run/char/<cell>_TT_fresh.constraint.tsv` and `.cost.tsv`: per table (all sensitising states
and data levels of it), searches, simulations per searched point (a relaxed reference counts at the
search that simulated it), warm searches whose warm bracket held; beside them the same figures of main
before issue 21 (`reports/constraint_search_main.tsv`). Target: mean at most 4 per point, every table.

| cell | table | searches | simulations per point, mean (largest) | before | warm bracket held | mean <= 4 |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | D vs CLK hold_rising fall_constraint | 49 | 3.51 (9) | 10.08 (14) | 21 of 48 | yes |
| DFFHQNx1_ASAP7_75t_R | D vs CLK hold_rising rise_constraint | 49 | 3.31 (9) | 10.51 (13) | 27 of 48 | yes |
| DFFHQNx1_ASAP7_75t_R | D vs CLK min_pulse_width fall_constraint | 14 | 4.36 (12) | 5.64 (13) | 0 of 13 | **no** |
| DFFHQNx1_ASAP7_75t_R | D vs CLK min_pulse_width rise_constraint | 14 | 4.64 (15) | 7.21 (13) | 1 of 13 | **no** |
| DFFHQNx1_ASAP7_75t_R | D vs CLK setup_rising fall_constraint | 49 | 3.33 (9) | 9.96 (13) | 20 of 48 | yes |
| DFFHQNx1_ASAP7_75t_R | D vs CLK setup_rising rise_constraint | 49 | 3.39 (8) | 9.43 (12) | 19 of 48 | yes |
| DFFLQNx2_ASAP7_75t_R | D vs CLK hold_falling fall_constraint | 49 | 3.90 (11) | 10.86 (14) | 23 of 48 | yes |
| DFFLQNx2_ASAP7_75t_R | D vs CLK hold_falling rise_constraint | 49 | 3.65 (10) | 10.04 (14) | 23 of 48 | yes |
| DFFLQNx2_ASAP7_75t_R | D vs CLK min_pulse_width fall_constraint | 14 | 4.57 (12) | 8.00 (13) | 3 of 13 | **no** |
| DFFLQNx2_ASAP7_75t_R | D vs CLK min_pulse_width rise_constraint | 14 | 2.93 (8) | 5.64 (12) | 2 of 13 | yes |
| DFFLQNx2_ASAP7_75t_R | D vs CLK setup_falling fall_constraint | 49 | 3.96 (11) | 10.12 (14) | 15 of 48 | yes |
| DFFLQNx2_ASAP7_75t_R | D vs CLK setup_falling rise_constraint | 49 | 3.59 (9) | 10.35 (15) | 20 of 48 | yes |
| DHLx1_ASAP7_75t_R | D vs CLK hold_falling fall_constraint | 49 | 4.24 (9) | 10.24 (13) | 22 of 48 | **no** |
| DHLx1_ASAP7_75t_R | D vs CLK hold_falling rise_constraint | 49 | 4.43 (9) | 10.86 (15) | 21 of 48 | **no** |
| DHLx1_ASAP7_75t_R | D vs CLK min_pulse_width rise_constraint | 14 | 4.93 (13) | 5.71 (13) | 1 of 13 | **no** |
| DHLx1_ASAP7_75t_R | D vs CLK setup_falling fall_constraint | 49 | 5.63 (12) | 11.22 (15) | 13 of 48 | **no** |
| DHLx1_ASAP7_75t_R | D vs CLK setup_falling rise_constraint | 49 | 5.00 (11) | 10.33 (13) | 14 of 48 | **no** |
| DLLx1_ASAP7_75t_R | D vs CLK hold_rising fall_constraint | 49 | 4.10 (9) | 10.67 (13) | 23 of 48 | **no** |
| DLLx1_ASAP7_75t_R | D vs CLK hold_rising rise_constraint | 49 | 3.82 (10) | 10.41 (13) | 26 of 48 | yes |
| DLLx1_ASAP7_75t_R | D vs CLK min_pulse_width fall_constraint | 14 | 5.64 (13) | 6.00 (13) | 0 of 13 | **no** |
| DLLx1_ASAP7_75t_R | D vs CLK setup_rising fall_constraint | 49 | 5.27 (11) | 11.71 (15) | 23 of 48 | **no** |
| DLLx1_ASAP7_75t_R | D vs CLK setup_rising rise_constraint | 49 | 5.53 (11) | 10.88 (14) | 9 of 48 | **no** |
| SDFHx2_ASAP7_75t_R | D vs CLK hold_rising fall_constraint | 98 | 3.37 (10) | 9.70 (14) | 49 of 97 | yes |
| SDFHx2_ASAP7_75t_R | D vs CLK hold_rising rise_constraint | 98 | 3.55 (10) | 10.97 (15) | 49 of 97 | yes |
| SDFHx2_ASAP7_75t_R | D vs CLK min_pulse_width fall_constraint | 14 | 3.86 (11) | 6.00 (11) | 1 of 13 | yes |
| SDFHx2_ASAP7_75t_R | D vs CLK min_pulse_width rise_constraint | 14 | 4.14 (16) | 7.21 (13) | 3 of 13 | **no** |
| SDFHx2_ASAP7_75t_R | D vs CLK setup_rising fall_constraint | 98 | 3.20 (12) | 9.91 (14) | 56 of 97 | yes |
| SDFHx2_ASAP7_75t_R | D vs CLK setup_rising rise_constraint | 98 | 3.62 (12) | 10.68 (14) | 45 of 97 | yes |
| SDFHx2_ASAP7_75t_R | SE vs CLK hold_rising fall_constraint | 98 | 3.59 (16) | 11.06 (16) | 59 of 97 | yes |
| SDFHx2_ASAP7_75t_R | SE vs CLK hold_rising rise_constraint | 98 | 3.24 (10) | 10.32 (16) | 58 of 97 | yes |
| SDFHx2_ASAP7_75t_R | SE vs CLK setup_rising fall_constraint | 98 | 3.40 (14) | 10.91 (16) | 57 of 97 | yes |
| SDFHx2_ASAP7_75t_R | SE vs CLK setup_rising rise_constraint | 98 | 3.37 (15) | 10.31 (15) | 53 of 97 | yes |
| SDFHx2_ASAP7_75t_R | SI vs CLK hold_rising fall_constraint | 98 | 3.55 (10) | 9.67 (14) | 43 of 97 | yes |
| SDFHx2_ASAP7_75t_R | SI vs CLK hold_rising rise_constraint | 98 | 3.43 (10) | 10.36 (14) | 56 of 97 | yes |
| SDFHx2_ASAP7_75t_R | SI vs CLK setup_rising fall_constraint | 98 | 3.27 (12) | 9.95 (14) | 53 of 97 | yes |
| SDFHx2_ASAP7_75t_R | SI vs CLK setup_rising rise_constraint | 98 | 3.54 (9) | 10.37 (14) | 42 of 97 | yes |

| cell | ngspice runs | CPU-s per scenario | before: runs | before: CPU-s |
|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 895 | 168 | 2244 | 448 |
| DFFLQNx2_ASAP7_75t_R | 950 | 194 | 2323 | 513 |
| DHLx1_ASAP7_75t_R | 1222 | 202 | 2376 | 412 |
| DLLx1_ASAP7_75t_R | 1203 | 192 | 2430 | 413 |
| SDFHx2_ASAP7_75t_R | 4296 | 1218 | 12510 | 3835 |

13 table(s) above the target.

## Same answers

Every search's value against main's at the same point (and sensitising state or data level), worst
|difference| per table, and in brackets that of the table's value (the largest over states and levels);
each search's tolerance is 0.1 ps.

| cell | table | worst \|diff\| ps, every search (table value) |
|---|---|---|
| DFFHQNx1 | D vs CLK hold_rising fall_constraint | 0.088 (0.088) |
| DFFHQNx1 | D vs CLK hold_rising rise_constraint | 0.062 (0.062) |
| DFFHQNx1 | D vs CLK min_pulse_width fall_constraint | 0.032 (0.011) |
| DFFHQNx1 | D vs CLK min_pulse_width rise_constraint | 0.050 (0.050) |
| DFFHQNx1 | D vs CLK setup_rising fall_constraint | 0.069 (0.069) |
| DFFHQNx1 | D vs CLK setup_rising rise_constraint | 0.082 (0.082) |
| DFFLQNx2 | D vs CLK hold_falling fall_constraint | 0.080 (0.080) |
| DFFLQNx2 | D vs CLK hold_falling rise_constraint | 0.074 (0.074) |
| DFFLQNx2 | D vs CLK min_pulse_width fall_constraint | 0.038 (0.038) |
| DFFLQNx2 | D vs CLK min_pulse_width rise_constraint | 0.053 (0.035) |
| DFFLQNx2 | D vs CLK setup_falling fall_constraint | 0.085 (0.085) |
| DFFLQNx2 | D vs CLK setup_falling rise_constraint | 0.074 (0.074) |
| DHLx1 | D vs CLK hold_falling fall_constraint | 0.090 (0.090) |
| DHLx1 | D vs CLK hold_falling rise_constraint | 0.070 (0.070) |
| DHLx1 | D vs CLK min_pulse_width rise_constraint | 0.046 (0.032) |
| DHLx1 | D vs CLK setup_falling fall_constraint | 0.087 (0.087) |
| DHLx1 | D vs CLK setup_falling rise_constraint | 0.071 (0.071) |
| DLLx1 | D vs CLK hold_rising fall_constraint | 0.092 (0.092) |
| DLLx1 | D vs CLK hold_rising rise_constraint | 0.073 (0.073) |
| DLLx1 | D vs CLK min_pulse_width fall_constraint | 0.050 (0.050) |
| DLLx1 | D vs CLK setup_rising fall_constraint | 0.075 (0.075) |
| DLLx1 | D vs CLK setup_rising rise_constraint | 0.062 (0.062) |
| SDFHx2 | D vs CLK hold_rising fall_constraint | 0.082 (0.082) |
| SDFHx2 | D vs CLK hold_rising rise_constraint | 0.087 (0.081) |
| SDFHx2 | D vs CLK min_pulse_width fall_constraint | 0.059 (0.047) |
| SDFHx2 | D vs CLK min_pulse_width rise_constraint | 0.075 (0.025) |
| SDFHx2 | D vs CLK setup_rising fall_constraint | 0.094 (0.094) |
| SDFHx2 | D vs CLK setup_rising rise_constraint | 0.083 (0.083) |
| SDFHx2 | SE vs CLK hold_rising fall_constraint | 0.091 (0.091) |
| SDFHx2 | SE vs CLK hold_rising rise_constraint | 0.088 (0.088) |
| SDFHx2 | SE vs CLK setup_rising fall_constraint | 0.098 (0.085) |
| SDFHx2 | SE vs CLK setup_rising rise_constraint | 0.080 (0.080) |
| SDFHx2 | SI vs CLK hold_rising fall_constraint | 0.085 (0.085) |
| SDFHx2 | SI vs CLK hold_rising rise_constraint | 0.086 (0.084) |
| SDFHx2 | SI vs CLK setup_rising fall_constraint | 0.085 (0.075) |
| SDFHx2 | SI vs CLK setup_rising rise_constraint | 0.090 (0.089) |

## Independent check

`mural check-constraint --points 20` on each new Liberty file (its own decks, ngspice's `meas`): every
checked point passes at V + 1 ps and fails at V - 1 ps.

| cell | points (20 per setup/hold table, all 7 per pulse-width table) | V + 1 ps passes | V - 1 ps fails |
|---|---|---|---|
| DFFHQNx1 | 94 | 94 | 94 |
| DFFLQNx2 | 94 | 94 | 94 |
| DHLx1 | 87 | 87 | 87 |
| DLLx1 | 87 | 87 | 87 |
| SDFHx2 | 254 | 254 | 254 |
