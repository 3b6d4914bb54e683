# Figures not yet met

One row per figure of the open issues that is not met: its id as `mural verify` prints it,
the bound, the value measured, and why. `.ci/run` prints this file; `mural verify` lets a
miss pass only when its figure id is listed here. No release is cut while a row remains.

| figure | bound | measured | why |
|---|---|---|---|
| search-sims DFFHQNx1_ASAP7_75t_R min_pulse_width fall_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 4.36 (largest 12) over 14 searches | the first slew of each data level is the costly search: 9 and 12 simulations at the first slew (values 19.3 and 26.3 ps), the first level cold, the second started from the first level's value; the capture boundary is a step (measured on the high pulse of DFFHQNx1 and DHLx1 at 5 ps: the delay stays within 1 ps until the pulse no longer captures), so the secant does not apply and the bracket is bisected |
| search-sims DFFHQNx1_ASAP7_75t_R min_pulse_width rise_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 4.64 (largest 15) over 14 searches | the first slew of each data level is the costly search: 12 and 15 simulations at the first slew (values 36.6 and 27.4 ps), the first level cold, the second started from the first level's value; the capture boundary is a step (measured on the high pulse of DFFHQNx1 and DHLx1 at 5 ps: the delay stays within 1 ps until the pulse no longer captures), so the secant does not apply and the bracket is bisected |
| search-sims DFFLQNx2_ASAP7_75t_R min_pulse_width fall_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 4.57 (largest 12) over 14 searches | the first slew of each data level is the costly search: 12 and 8 simulations at the first slew (values 45.4 and 46.5 ps), the first level cold, the second started from the first level's value; the capture boundary is a step (measured on the high pulse of DFFHQNx1 and DHLx1 at 5 ps: the delay stays within 1 ps until the pulse no longer captures), so the secant does not apply and the bracket is bisected |
| search-sims DHLx1_ASAP7_75t_R hold_falling fall_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 4.24 (largest 9) over 49 searches | the chosen inside guess misses main's values by 0.13 / 0.70 ps (median / 90th percentile over the four setup and hold tables; DFFHQNx1: 0.08 / 0.31 ps), and a warm bracket that did not hold is widened and bisected |
| search-sims DHLx1_ASAP7_75t_R hold_falling rise_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 4.43 (largest 9) over 49 searches | the chosen inside guess misses main's values by 0.13 / 0.70 ps (median / 90th percentile over the four setup and hold tables; DFFHQNx1: 0.08 / 0.31 ps), and a warm bracket that did not hold is widened and bisected |
| search-sims DHLx1_ASAP7_75t_R min_pulse_width rise_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 4.93 (largest 13) over 14 searches | the first slew of each data level is the costly search: 10 and 13 simulations at the first slew (values 17.8 and 23.2 ps), the first level cold, the second started from the first level's value; the capture boundary is a step (measured on the high pulse of DFFHQNx1 and DHLx1 at 5 ps: the delay stays within 1 ps until the pulse no longer captures), so the secant does not apply and the bracket is bisected; a latch's relaxed pulse is simulated at every point (no other table of the latch shares its reference) |
| search-sims DHLx1_ASAP7_75t_R setup_falling fall_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 5.63 (largest 12) over 49 searches | the relaxed reference (transparent D->Q) is simulated at every point (shared down a data-slew column it moved DLLx1 values by up to 0.34 ps); the capture boundary is a step (D->Q stays flat until the latch no longer keeps the new level), so the secant does not apply and a warm bracket that did not hold is widened and bisected |
| search-sims DHLx1_ASAP7_75t_R setup_falling rise_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 5.00 (largest 11) over 49 searches | the relaxed reference (transparent D->Q) is simulated at every point (shared down a data-slew column it moved DLLx1 values by up to 0.34 ps); the capture boundary is a step (D->Q stays flat until the latch no longer keeps the new level), so the secant does not apply and a warm bracket that did not hold is widened and bisected |
| search-sims DLLx1_ASAP7_75t_R hold_rising fall_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 4.10 (largest 9) over 49 searches | the chosen inside guess misses main's values by 0.13 / 0.44 ps (median / 90th percentile over the four setup and hold tables; DFFHQNx1: 0.08 / 0.31 ps), and a warm bracket that did not hold is widened and bisected |
| search-sims DLLx1_ASAP7_75t_R min_pulse_width fall_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 5.64 (largest 13) over 14 searches | the first slew of each data level is the costly search: 11 and 13 simulations at the first slew (values 20.0 and 23.8 ps), the first level cold, the second started from the first level's value; the capture boundary is a step (measured on the high pulse of DFFHQNx1 and DHLx1 at 5 ps: the delay stays within 1 ps until the pulse no longer captures), so the secant does not apply and the bracket is bisected; a latch's relaxed pulse is simulated at every point (no other table of the latch shares its reference) |
| search-sims DLLx1_ASAP7_75t_R setup_rising fall_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 5.27 (largest 11) over 49 searches | the relaxed reference (transparent D->Q) is simulated at every point (shared down a data-slew column it moved DLLx1 values by up to 0.34 ps); the capture boundary is a step (D->Q stays flat until the latch no longer keeps the new level), so the secant does not apply and a warm bracket that did not hold is widened and bisected |
| search-sims DLLx1_ASAP7_75t_R setup_rising rise_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 5.53 (largest 11) over 49 searches | the relaxed reference (transparent D->Q) is simulated at every point (shared down a data-slew column it moved DLLx1 values by up to 0.34 ps); the capture boundary is a step (D->Q stays flat until the latch no longer keeps the new level), so the secant does not apply and a warm bracket that did not hold is widened and bisected |
| search-sims SDFHx2_ASAP7_75t_R min_pulse_width rise_constraint | mean <= 4 simulations per point, every constraint table at TT fresh (issue 21) | 4.14 (largest 16) over 14 searches | the first slew of each data level is the costly search: 12 and 16 simulations at the first slew (values 49.5 and 34.9 ps), the first level cold, the second started from the first level's value; the capture boundary is a step (measured on the high pulse of DFFHQNx1 and DHLx1 at 5 ps: the delay stays within 1 ps until the pulse no longer captures), so the secant does not apply and the bracket is bisected |
| ci-sample SDFHx2_ASAP7_75t_R | issue 21, item 6: the CI sample holds the scan flop (every pin and state) at TT fresh with its reference checks, and `.ci/run` ends within 45 minutes on 2 cores | with SDFHx2 in the sample `.ci/run` took 3685 s (61.4 min) on a fresh clone of b4bce04, 2 cores, other jobs on the other cores (its char 1235 CPU-s, 4283 ngspice runs, then its reference and constraint checks at 8 points); without it the sample is CI's | SDFHx2 stays `make`'s until its scenario costs less: its 12 constraint tables (three pins x setup/hold x rise/fall, each over two sensitising states) are most of the cost; the scan plant (scan-se-si-swapped) is judged where it is built: in that run 48 of 64 points not met, caught |

# Parts of the brief not built yet

Each cell, arc kind, corner, scenario and milestone of `shared/refs/brief.md` that the chain
does not produce yet, so the list shows what remains. These ids are not figure ids of
`mural verify`: they excuse no miss.

| part | brief | built today | planned in |
|---|---|---|---|
| brief-cell ICGx2_ASAP7_75t_R | Milestone 2, 3 (`clock_gating_integrated_cell`) | not in the catalogue; the catalogue reader refuses a statetable | issue 16 |
| brief-cell DFFASRHQNx1_ASAP7_75t_R | Milestone 2 ("ASYNC_DFFHx1", not a kit name) | not in the catalogue; arc derivation refuses clear/preset | issue 16 |
| brief-arc clear/preset, recovery/removal, clock gating | Milestone 2: every arc the eight cells carry | arc kinds not registered (combinational, clock edge, setup/hold, latch setup/hold against the closing edge and min_pulse_width are) | issue 16 |
| brief-corner FF, SS aged | Milestone 3: aged NLDM at three corners, lifetime from OpenSTA | FF and SS rows hold the fresh scenario only (their `mural_scenarios`); the nine aged scenarios and the STA lifetime per condition at the home corner (TT) only | not filed |
| brief-corner FF, SS cells | Milestone 3: every cell at three corners | FF/SS rows built by `make` for INVx1, BUFx2, NAND2xp33, NOR2xp33, DFFHQNx1, DFFHQNx3, DFFLQNx2 (fresh); DHLx1, DLLx1 and SDFHx2 at TT only (their `mural_corners`); CI's sample runs FF/SS on INVx1, BUFx2, NAND2xp33, NOR2xp33 and DFFHQNx1 | not filed |
| brief-scenario Nom, BC for SDFHx2 | Milestone 2: WC/Nom/BC at three ages for the eight cells | the scan flop is built fresh and at the WC ages (issue 15 asks for those; its `mural_scenarios`: one scenario of it cost about 64 CPU-minutes before issue 21's searches and 20 after, three pins x two sensitising states x four tables); Nom and BC at TT are rows of the other seven cells | not filed |
| brief-next sleep-switch | Next term: header sleep switch, static power, SwE, virtual-rail charge delay | not started | not filed |
| brief-next PBTI | Next term: PBTI on nMOS | not started | not filed |
