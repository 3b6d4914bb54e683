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
