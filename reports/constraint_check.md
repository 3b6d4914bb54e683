# Independent check of setup, hold and min_pulse_width at V +- 1 ps (issue 8, item 4)

`mural check-constraint --run DIR --kit K --cell C --scenario S --points N [--lib FILE]
[--timing-types ...]` (src/check/constraint_check.{hh,cc}, decks/check_constraint.sp +
check_constraint_episode.sp, decks/check_mpw.sp + check_mpw_episode.sp; the gate
src/verify/constraint_gate.{hh,cc}, figure `c-constraint` of `mural verify`).

For a seeded sample of index points per table (CHECK_POINTS: 20 in make, 8 in CI; all 7 of a
min_pulse_width table) the value V is read from the written Liberty and one deck per point (per
data level for min_pulse_width) runs three captures in one clocked sequence from `uic`: the
relaxed reference (its CLK 50 % -> QN 50 % delay d0), V + 1 ps (must pass: QN crosses, is within
2 % of VDD of its new rail at the window's end, delay <= 1.1 d0) and V - 1 ps (must fail: no
capture, not settled, delay > 1.1 d0, or, for a pulse, its peak short of the far slew threshold).
min_pulse_width is the worst over both data levels: at V + 1 ps both pass, at V - 1 ps one at
least fails. Every number is an ngspice `.meas` of the deck; the runner checks each ramp's own
slew (0.1 %), each offset or width (0.01 ps) and the state before every capture.

## Fresh setup/hold, all 196 values of the characterisation (development fixture)

The 196 values of `mural constraint --points all` (reports/constraint, fresh 7x7) in a Liberty
fixture (`tests/cases/constraint/make_fixture.py`). The 392 rows are bulk results, not committed: `mural check-constraint --lib <fixture> --points 49` writes them again.

| table | points | +1 ps passes | -1 ps fails | ratio at +1 ps (max) | ratio at -1 ps (min) | how -1 ps fails |
|---|---:|---:|---:|---:|---:|---|
| setup_rising rise_constraint | 49 | 49 | 49 | 1.0803 | 1.1237 | delay 39, no capture 10 |
| setup_rising fall_constraint | 49 | 49 | 49 | 1.0908 | 1.1153 | delay 49 |
| hold_rising rise_constraint | 49 | 49 | 49 | 1.0603 | 1.1835 | no capture 39, delay 10 |
| hold_rising fall_constraint | 49 | 49 | 49 | 1.0932 | 1.1076 | delay 49 |

196 of 196 pass at +1 ps and fail at -1 ps. Sensitivity of the criterion (points where both
sides have a delay): d(delay)/d(offset) between V - 1 and V + 1 ps has a median of 1.2..6 ps/ps
per table, smallest 0.41 ps/ps (hold falling); the smallest delay margins to 1.1 d0 are 0.41 ps
(+1 ps side) and 0.40 ps (-1 ps side), both on hold falling. The chord between the two sides
crosses 1.1 d0 at V - 0.02 .. V + 0.77 ps (mean +0.16..+0.55 per table); the chord lies above a
convex pushout curve, so the check's own boundary is at or below these, i.e. within 0.8 ps of
the characterisation's (which reports the pass end of a 0.1 ps bracket).

Numerics of the decks against a 0.1 ps step (setup data rising, 5/5 ps, the shortest ramps):
delays -0.022, -0.029, -0.037 ps at the decks' step (0.9871 ps), ratio to d0 within 1e-4, the
boundary within 0.01 ps; a step of ramp / 20 (0.31 ps) costs 4.5 CPU-s instead of 1.2. Captures
in one deck are independent: at 80/20 ps the V - 1 ps delay is 59.9531 ps as the third capture
of a deck and 59.9530 ps as the only one.

## min_pulse_width: the decks tell pass from fail

No written values yet (`mural char` writes them on branch i8-lib). Test
`CheckConstraintRun.PulseWidthDeckTellsPassFromFail`: at 5 ps slew, a 300 ps pulse passes and a
5 ps pulse fails, high and low, D = 1 and D = 0; at 160 ps a pulse 2 ps below the clamp
(triangle, peak under 90 % / over 10 %) fails for that reason, 2 ps above it reaches the
threshold. A search with the check's own decks (0.1 ps bisection, not the product, for
comparison only) gives, worst over D, in ps:

| clock slew | 5 | 10 | 20 | 40 | 80 | 160 | 320 |
|---|---:|---:|---:|---:|---:|---:|---:|
| high (rise_constraint), check decks | 36.17 | 36.33 | 37.19 | 41.64 | 80 (clamp) | 160 (clamp) | 320 (clamp) |
| shipped, worst of when D / !D | 35.40 | 35.40 | 35.40 | 40.28 | 80.57 | 161.13 | 321.05 |
| low (fall_constraint), check decks | 26.02 | 26.25 | 28.44 | 40 (clamp) | 80 (clamp) | 160 (clamp) | 320 (clamp) |
| shipped, worst of when D / !D | 25.94 | 25.94 | 28.08 | 40.28 | 80.57 | 161.13 | 321.05 |

## Cost (CPU-s, 8-core Xeon shared, ngspice-45)

| what | decks | CPU-s |
|---|---:|---:|
| CI sample, one scenario (8 points x 4 setup/hold tables + 7 points x 2 mpw tables x 2 D levels) | 60 | fresh 125.4, wc_1mo 101.1, wc_1y 100.5, wc_10y 125.8 |
| CI, 4 scenarios | 240 | 452.8 (1.89 per deck; max 4.6) |
| make (20 points), one scenario | 108 | about 215 (estimated from the per-deck mean) |
| one setup/hold deck (3 captures), mean of 196 | 1 | 1.91 (max 3.7) |
| ctest planted_setup_rise_fall_swapped (control + plant, 4 points x 2 tables) | 16 | 26 |

A deck of three captures costs 1.42 CPU-s at 80/20 ps, against 0.56 for the relaxed capture
alone and 1.01 for two (separate decks per probe, each with its relaxed capture: 2.02).

## The planted fault

In the list of planted faults (`setup-rise-fall-swapped`, DFFHQNx1 fresh; tests/plants/plants.list):
its test edits a copy of the char Liberty (tests/plants/liberty_plant.py), `mural check-constraint
--lib <copy>` checks the copy's setup_rising tables, and the fault is caught when a point is not
met on both sides (`mural judge --constraint`). Measured before the plants moved to copies (the
same edit, then made inside the product), on the fixture as char Liberty, CI sample: rise table
+1 ps passes at 2 of 8, fall table -1 ps fails at 1 of 8: 13 of 16 points not met, caught; 25.5
CPU-s.

`tests/signoff/constraint_planted.sh` (ctest `planted_setup_rise_fall_swapped`): setup_rising
rise_constraint and fall_constraint swapped in a copy of the fixture. At 4 seeded points per table: rise
table +1 ps passes at 1 of 4 (3 do not capture), fall table -1 ps fails at 0 of 4 (the -1 ps
side passes everywhere): both NOT MET, by values, mural exiting 0; the unplanted fixture at the
same points: met, met.

Against an aged netlist the fresh values are caught too (CI sample; +1 ps passes / -1 ps fails,
of 8 points per setup/hold table and 7 per mpw table):

| scenario (dVth) | setup rise | setup fall | hold rise | hold fall | mpw high | mpw low |
|---|---|---|---|---|---|---|
| wc_1mo (64.85 mV) | 5 / 6 | 1 / 8 | 6 / 7 | 8 / 0 | 3 / 7 | 3 / 7 |
| wc_1y (98.12 mV) | 3 / 6 | 0 / 8 | 6 / 7 | 8 / 0 | 3 / 7 | 3 / 7 |
| wc_10y (144.02 mV) | 2 / 6 | 0 / 8 | 6 / 7 | 8 / 0 | 3 / 7 | 2 / 7 |

(The fresh mpw values there are the check decks' own search, so these rows only show that aged
values differ from fresh ones by more than 1 ps; setup falling grows and hold falling shrinks
with age, as reports/constraint.md measured.)

## On the chain's own libraries (`make`, 20 points per table, after the settle deadline)

The check now also requires the output to enter its new rail's 2 % band no later than 2 x 1.1 x d0
after the clock's 50 % point, as the characterisation's criterion does. Without it, the aged
flop's high-pulse minimum (wc_1y, wc_10y, 5..40 ps) failed the check at V - 1 ps: QN crossed 50 %
in time (69.2 ps against d0 = 70.1 ps at wc_10y, 5 ps) but reached its rail only 181 ps after the
clock (2.58 x d0), against 139 ps (1.98 x d0) at V + 1 ps. With it: all 24 (table, scenario)
entries met, 94 points per scenario, every V + 1 ps passing and every V - 1 ps failing; CLK->QN
at V + 1 ps at most 1.0935 x d0, at V - 1 ps (failing by delay) at least 1.1068 x d0.
