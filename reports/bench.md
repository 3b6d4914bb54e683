# Benchmark: CPU-seconds per characterisation point (issue 5)

Made by `make bench` (BENCH_POINTS=all) on 2026-12-17, 6 cores,
Intel(R) Xeon(R) Processor @ 2.00GHz, ngspice-45.
Points: the shipped 7x7 index of each arc at TT (or a seeded sample of it), the same for all three.
After the issue-13 redesign (cells from the catalogue, arc kinds as a registry). The DFFHQNx1
row is `mural bench --points all --repeat 5` on 4 cores kept for it; the first `make bench`
run, with repeat 3 while six other characterisations ran, gave (b) 0.83 and (c) 0.915
CPU-s/point: repeats of one job list vary by up to 1.7x under load (src/app/bench.cc), which
is why each figure is the least of interleaved repeats.
CPU is user + system of the child processes. (a) the spine's decks (decks/spine/), one
`ngspice -b` per point; (b) the new jobs as standalone decks, one `ngspice -b` per job; (c) one
`mural` process through its libngspice session, fixed start-up cost included. The last three
columns are the session's own account: circuits it parsed against jobs it ran, the CPU of one
parse (ngSpice_Circ: model card and netlist), and what parsing every job afresh would add.

| cell | points | repeats of (b), (c) | (a) spine, ngspice -b, CPU-s/point | (b) new decks, ngspice -b, CPU-s/point | (c) mural session, CPU-s/point | (c) fixed cost per process, CPU-s | (a)/(c) | (b)/(c) | (c) circuits parsed / jobs | CPU-s per parse | parsing once saves, CPU-s/point |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 49 | 3 | 0.155 (49 decks) | 0.0724 (98 decks) | 0.0503 | 0.118 | 3.09 | 1.44 | 1 / 98 | 0.00402 | 0.00796 |
| DFFHQNx1_ASAP7_75t_R | 49 | 5 | 15.3 (49 decks) | 0.826 (100 decks) | 0.679 | 0.112 | 22.6 | 1.22 | 4 / 100 | 0.011 | 0.0215 |

Accuracy of the fast decks against a reference run of the same point (reltol 1e-4, 0.25 ps
maximum step), every delay and transition, bound max(0.1 ps, 0.2 %):

- accuracy INVx1_ASAP7_75t_R: 49 points of the shipped 7x7 index, 196 values, 0 outside max(0.1 ps, 0.2 %); worst fall_transition at 20 ps, 0.72 fF: 0.0748 ps on 9.42 ps (74.8 % of its bound)
- accuracy DFFHQNx1_ASAP7_75t_R: 49 points of the shipped 7x7 index, 196 values, 0 outside max(0.1 ps, 0.2 %); worst fall_transition at 40 ps, 0.72 fF: 0.0494 ps on 19.7 ps (49.4 % of its bound)

The ageing sections below are scripts/bench_ageing.sh (what `make bench` appends) on the issue-14
run of the pipeline's five cells at every TT scenario, and on a `mural sens --points 20 --sample all`
run on an empty cache (so every extraction and direct run is counted), 2026-12-17.

## Ageing (issue 14): ngspice CPU-s per cell and scenario

From `make`'s run (run/char/*.cost.tsv): ngspice parse + run CPU-s of each `mural char`
(one thread; a job served by the cache costs none, so a rebuild after a change that left its decks
alone shows less).

| cell | corner | scenario | ngspice runs | CPU-s |
|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | TT | bc_10y | 101 | 9 |
| BUFx2_ASAP7_75t_R | TT | bc_1mo | 0 | 0 |
| BUFx2_ASAP7_75t_R | TT | bc_1y | 101 | 8 |
| BUFx2_ASAP7_75t_R | TT | fresh | 101 | 8 |
| BUFx2_ASAP7_75t_R | TT | nom_10y | 101 | 9 |
| BUFx2_ASAP7_75t_R | TT | nom_1mo | 101 | 8 |
| BUFx2_ASAP7_75t_R | TT | nom_1y | 101 | 8 |
| BUFx2_ASAP7_75t_R | TT | wc_10y | 101 | 10 |
| BUFx2_ASAP7_75t_R | TT | wc_1mo | 101 | 9 |
| BUFx2_ASAP7_75t_R | TT | wc_1y | 101 | 9 |
| DFFHQNx1_ASAP7_75t_R | TT | bc_10y | 2259 | 854 |
| DFFHQNx1_ASAP7_75t_R | TT | bc_1mo | 404 | 198 |
| DFFHQNx1_ASAP7_75t_R | TT | bc_1y | 2261 | 846 |
| DFFHQNx1_ASAP7_75t_R | TT | fresh | 2244 | 801 |
| DFFHQNx1_ASAP7_75t_R | TT | nom_10y | 55 | 54 |
| DFFHQNx1_ASAP7_75t_R | TT | nom_1mo | 2257 | 866 |
| DFFHQNx1_ASAP7_75t_R | TT | nom_1y | 2215 | 839 |
| DFFHQNx1_ASAP7_75t_R | TT | wc_10y | 2244 | 896 |
| DFFHQNx1_ASAP7_75t_R | TT | wc_1mo | 2257 | 747 |
| DFFHQNx1_ASAP7_75t_R | TT | wc_1y | 2258 | 790 |
| DFFHQNx3_ASAP7_75t_R | TT | fresh | 21 | 21 |
| DFFHQNx3_ASAP7_75t_R | TT | nom_1mo | 2297 | 1126 |
| DFFLQNx2_ASAP7_75t_R | TT | fresh | 2200 | 930 |
| INVx1_ASAP7_75t_R | FF | fresh | 101 | 2 |
| INVx1_ASAP7_75t_R | SS | fresh | 101 | 3 |
| INVx1_ASAP7_75t_R | TT | bc_10y | 101 | 3 |
| INVx1_ASAP7_75t_R | TT | bc_1mo | 0 | 0 |
| INVx1_ASAP7_75t_R | TT | bc_1y | 101 | 3 |
| INVx1_ASAP7_75t_R | TT | fresh | 101 | 2 |
| INVx1_ASAP7_75t_R | TT | nom_10y | 101 | 3 |
| INVx1_ASAP7_75t_R | TT | nom_1mo | 101 | 3 |
| INVx1_ASAP7_75t_R | TT | nom_1y | 101 | 3 |
| INVx1_ASAP7_75t_R | TT | wc_10y | 101 | 3 |
| INVx1_ASAP7_75t_R | TT | wc_1mo | 101 | 3 |
| INVx1_ASAP7_75t_R | TT | wc_1y | 101 | 3 |
| NAND2xp33_ASAP7_75t_R | FF | fresh | 202 | 10 |
| NAND2xp33_ASAP7_75t_R | SS | fresh | 202 | 14 |
| NAND2xp33_ASAP7_75t_R | TT | bc_10y | 202 | 12 |
| NAND2xp33_ASAP7_75t_R | TT | bc_1mo | 0 | 0 |
| NAND2xp33_ASAP7_75t_R | TT | bc_1y | 202 | 12 |
| NAND2xp33_ASAP7_75t_R | TT | fresh | 202 | 12 |
| NAND2xp33_ASAP7_75t_R | TT | nom_10y | 202 | 12 |
| NAND2xp33_ASAP7_75t_R | TT | nom_1mo | 202 | 12 |
| NAND2xp33_ASAP7_75t_R | TT | nom_1y | 202 | 11 |
| NAND2xp33_ASAP7_75t_R | TT | wc_10y | 202 | 12 |
| NAND2xp33_ASAP7_75t_R | TT | wc_1mo | 202 | 13 |
| NAND2xp33_ASAP7_75t_R | TT | wc_1y | 202 | 13 |
| NOR2xp33_ASAP7_75t_R | TT | bc_10y | 202 | 12 |
| NOR2xp33_ASAP7_75t_R | TT | bc_1mo | 0 | 0 |
| NOR2xp33_ASAP7_75t_R | TT | bc_1y | 202 | 12 |
| NOR2xp33_ASAP7_75t_R | TT | fresh | 202 | 12 |
| NOR2xp33_ASAP7_75t_R | TT | nom_10y | 8 | 0 |
| NOR2xp33_ASAP7_75t_R | TT | nom_1mo | 202 | 12 |
| NOR2xp33_ASAP7_75t_R | TT | nom_1y | 202 | 11 |
| NOR2xp33_ASAP7_75t_R | TT | wc_10y | 202 | 13 |
| NOR2xp33_ASAP7_75t_R | TT | wc_1mo | 202 | 13 |
| NOR2xp33_ASAP7_75t_R | TT | wc_1y | 202 | 13 |

## Prediction from sensitivities against direct runs of the nine aged scenarios

- DFFHQNx1_ASAP7_75t_R_TT (its sample of points): extraction at h and 2h 539 CPU-s (fresh 263, shared with the characterisation); a direct run of one aged scenario 279 CPU-s (mean of 3 unseen); nine aged scenarios directly 2511 CPU-s against 539 by prediction: 4.7x less.
