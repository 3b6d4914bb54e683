# Mural

Mural characterises ASAP7 standard cells with ngspice and writes the timing models that
OpenSTA and Yosys read. One chain a student can follow end to end:

    a threshold shift in one fin  ->  a slower flip-flop  ->  a failing path in STA

C++17 on Eigen, GoogleTest and libngspice through its shared API (output, status, exit,
data and init-data callbacks; vectors stream into memory, no raw files). Job control is make.

## Two commands

On a fresh machine of the `chip` kind (kit in `$PDK_ROOT/asap7`, flow in `$FLOW_HOME`):

    make          # set-up, build, and the main job on the default kit
    make test     # the same, then every unit test and sign-off check (ctest)

`make` installs what is missing from Debian (`scripts/setup.sh`), builds, and runs the chain
into `run/` for every row of `cells/catalogue.lib` (below): Milestone 1 (device sweeps, fit,
playback, Ion/Ioff, figures; the cells' 20 nm device), device threshold, NBTI shifts, each
cell's logic confirmed by simulation, each pMOS's stress from a workload transient, one
Liberty file per cell, corner and scenario (each pMOS aged by its own stress), merged per
corner and scenario,
the independent reference of every build, every flop's setup, hold and minimum pulse width
and their independent check, OpenSTA setup/hold and lifetime report, transistor-level path
and failing-period checks, the sensitivity predictions, planted faults, the ageing report
per cell and condition (`run/ageing/report.md`, with the lifetime per condition), and
`run/report.md` with every figure. `.ci/run` calls `make test` under `CI`, which builds the catalogue's CI
sample (see *The CI sample*), and prints `UNMET.md`. Variables: `RUN=`, `KIT=`, `JOBS=`,
`CHECK_POINTS=` (off-grid reference points per arc: 20 in `make`, 8 under `CI`), `SAMPLE=`
(all or ci), `HOLDOUT=`, `CATALOGUE=` (default `$MURAL_CATALOGUE` when set, else
`cells/catalogue.lib`; make passes it on to every `mural` it runs as `MURAL_CATALOGUE`). `make bench` runs the issue-5 benchmark and the ageing costs of issue 14
(`scripts/bench_ageing.sh`) and writes `reports/bench.md` (not part of `make test`). Times:
see the sections *Measured* of issues 13 and 14 below.

**What make rebuilds.** Each output depends on the catalogue rows it is made from, not on the
whole file: `mural list --what make --rows run/rows` writes one stamp per row
(`run/rows/cell_<cell>.row`, `corner_<corner>.row`, `scenario_<scenario>.row`, the cells of
each merged library, the list of cells), the row's attributes and groups as canonical text,
rewritten only when that text changes (a new stamp takes the catalogue file's time). A cell's
logic, stress, Liberty files and references depend on its own row and its corner's and
scenario's; the device facts on the corner and scenario rows; the merged libraries and what
reads them follow through their files. A comment or a layout change rebuilds nothing; a
changed cell row rebuilds that cell's outputs and what reads them, no other cell's (ctest
`make_follows_a_changed_row`, `tests/signoff/make_rows.sh`: `make -n` on a copy of the run
against a catalogue copy). The rows file is `build/rows-<sample>-<hash>.mk`, one per catalogue
path and run folder. `.DELETE_ON_ERROR`: a recipe that fails leaves no target behind.

**Commands.** `mural --help` lists the commands, one line each; `mural CMD --help` lists that
command's options and an example; an option a command does not declare is an error naming
its options (the table in `src/app/commands.cc`). Every command that takes `--run` first
checks every catalogue row against the kit (each cell a subckt of the kit's netlist whose
ports other than VDD and VSS are the row's pins, both ways; each corner's model card a file of
the kit), before it writes anything; every file is written to a temporary name beside it and
renamed when whole.

Packages: GoogleTest is Debian's `libgtest-dev` 1.16, Eigen is `libeigen3-dev` 3.4, and
libngspice is the kit's ngspice-45 build in `/usr/local/lib` (Debian's `libngspice0-dev`
44.2 is installed only where that is absent). zlib reads the shipped `.lib.gz` files.
matplotlib is Debian's `python3-matplotlib` (3.10) for `/usr/bin/python3`; the pyenv
`python3` first on PATH does not have it, so the figures script names `/usr/bin/python3`.

## Milestone 1: sweeps, extraction, a fitted model (issue 7)

What a fin does before any cell is built. From a fresh machine, after `make` (or only this
part: `make m1 figures`; Milestone 1 alone took 5 min of the whole `make` on 5 cores):

    make m1        # sweeps, Ion/Ioff/SwE and their .op check, fit, playback, shift, Table V
    make figures   # matplotlib: run/figures/idvg_<R|L|SL>.png, idvd_<R|L|SL>.png, playback_hist.png

`make figures` runs `/usr/bin/python3 scripts/figures.py run run/figures` (Debian's
`python3-matplotlib`, installed by `scripts/setup.sh`); a student regenerates the figures
from the run's own files with that one line. `make test` judges every figure below
(`mural verify`, ids `m1-*`). Under `CI` the fit and playback run on a fixed sample: nmos
and pmos, rvt and slvt, TT and SS (`M1_FIT_DEVICES`, `M1_FIT_CORNERS`); the sweeps and
Ion/Ioff always cover all 36 sweep sets.

**The device is the cells' 20 nm one.** Every Milestone 1 deck (`decks/device_corner.sp`,
`decks/ionoff_op.sp`, `decks/playback.sp`, and `decks/idvg.sp` of `mural device`) instantiates
its device with L = 20 nm, and the threshold rule divides by the same L: the cells' L, read from
the kit's cell netlist (`kit::Kit::device_length()`, `src/kit/kit.hh`: the one L every
transistor of `asap7sc7p5t_28_<flavour>.sp` carries, 3813 of 3813 at 2e-08 in each of R, L and
SL; it throws naming the netlist if two differ), never typed. The model cards' default `l` is
21 nm, but no cell uses it: the device that ages in a cell, and whose threshold enters the NBTI
model, is the 20 nm one. The difference is not small: at 20 nm Ion is 1.1-3.0 % and Ioff 5-15 %
higher than at the card's 21 nm (the 18 rows of the table below against the previous run's).

| step | command, files | what |
|---|---|---|
| sweeps | `mural sweep --corner C`, `decks/device_corner.sp`, `decks/device_sweep.ctl` -> `run/device/sweep_<C>.tsv` | nmos and pmos, rvt/lvt/slvt (the kit's R, L and SL cards), one fin at the cells' L (20 nm), at TT 0.7 V 25 C, FF 0.77 V 0 C and SS 0.63 V 100 C read from the shipped SEQ headers: Id-Vgs at \|Vds\| = 50 mV and = Vdd, Id-Vds at \|Vgs\| = 0, Vdd/4, Vdd/2, 3Vdd/4, Vdd, 5 mV steps ending at Vdd: 6 devices x 3 corners x 2 kinds = 36 sweep sets. One circuit per corner holds all six devices; one worker (one `mural sweep`) loads `bsimcmg.osdi` once and parses that circuit, so the corner's card, once: every curve is a job on the loaded circuit that sets the sources with `alter` and runs one `dc`. Vectors stream into memory through the data callbacks; each job is cached under the hash of its circuit and commands. |
| extraction | `src/device/fit.hh` | **Threshold:** constant current, \|Vgs\| at \|Id\| = 100 nA x (2 Hfin + Tfin) / L per fin, L the cells' 20 nm (352.5 nA at TT; Hfin is the corner card's: 375 nA at FF, 330 nA at SS), on Id-Vgs at 50 mV (vth_lin) and at Vdd (vth_sat). Why, for a FinFET: the width is quantised and wraps the fin, so the current is normalised by the fin's effective width; a constant current reads the same point of the curve however mobility degradation and series resistance bend its strong-inversion part (which moves a max-gm extrapolation), and a rigid shift of the curve moves it by exactly the shift, which is what the ageing needs. **SS:** regression of \|Vgs\| on log10 \|Id\| over 1e-4..1e-1 of that current at 50 mV. **DIBL:** (vth_lin - vth_sat) / (Vdd - 50 mV). |
| fit | `mural fit --corner C` -> `run/device/fit_<C>.tsv`, `fitcurve_<C>.tsv`, `src/device/model.hh` | The model: alpha-power drive (K, alpha; Isat = K Veff^alpha over a mobility term) with a Vdsat law (kappa phi_t below threshold, Kv Veff above, bent by velocity saturation), one smooth expression from subthreshold to saturation. Added because the 5 % bound needed them, each named after the BSIM-CMG effect it stands for: DIBL with its onset (BSIM-CMG's DIBL is negligible below ~70 mV), the drain's and gate's effect on SS (CDSCD), mobility degradation (UA/UB form), a knee that sharpens with inversion, output resistance from DIBL (PDIBL/PVAG) and channel-length modulation (PCLM/PCLMG), and GIDL (drain to bulk) on the nMOS whose off-state current shows it; every term is written out in `src/device/model.hh`, and the model is one template evaluated as a double for the fit and written as the ngspice expression for the playback (the two agree to 3e-8). Bounded parameters (a logistic of the stored value) keep each term in its physical range. Eigen's Levenberg-Marquardt (`unsupported/Eigen/NonLinearOptimization`, MINPACK's lmder with a forward-difference Jacobian; Debian's `libeigen3-dev` provides it) on ln(I_model / I_bsim), on a fixed seeded half of every curve's points with \|Vds\| >= 10 mV (seed 20261216), in stages from eight seeded starts, then on L4, L6, L8 norms so the worst point is what the last stages push down; the start kept has the lowest worst error over the training half and the other half of the sweep points (model selection on points it never fitted; the playback points stay unseen). A stage that needs more than its evaluation count has not converged; a device none of whose starts converges fails with device, flavour, corner and the sweep deck's id, and no parameters are written for it. |
| playback | `mural playback --corner C --points N`, `decks/playback.sp` -> `run/device/playback_<C>.tsv` | the sign-off of a model that neither OpenSTA nor Yosys reads: the fitted model written as an ngspice `.func` and a behavioural current source (B) beside the BSIM-CMG device, at N seeded bias points per device over 0..Vdd on \|Vgs\| and 10 mV..Vdd on \|Vds\| (none a sweep point), all solved in one `op`; ngspice evaluates both. Regions around vth_lin: subthreshold below vth - 50 mV, near threshold within +-50 mV, strong inversion above. |
| Ion/Ioff/SwE | `mural ionoff` -> `run/device/ionoff.tsv`, `ionoff.md`, `decks/ionoff_op.sp` | Ion (\|Vgs\| = \|Vds\| = Vdd) and Ioff (Vgs = 0, \|Vds\| = Vdd) per fin from the sweeps; each checked against a separate netlist with a `.op` per state run by `ngspice -b` (not the sweep template, not the sweep code) within 1 %; orderings SLVT > LVT > R (Ion and Ioff), FF > TT > SS (Ion). |
| shift | `mural shift --corner TT` -> `run/device/shift_TT.tsv` | (a) 37 mV (not a multiple of the 5 mV step) in series with the pMOS gate, recovered by the extractor and by the refitted model's Vth; (b) the Calimera method against a real change of the device: `phig` (gate work function) of `pmos_rvt` lowered by 37 mV in a copy of the card (`kit::with_card_param`), the shift it causes measured by the extractor, then that shift as a gate source: Id-Vgs at both \|Vds\| compared over strong inversion. |
| Celsius plant | `tests/plants/celsius-for-kelvin.patch` (ctest `plant_celsius-for-kelvin`, `run/faults/celsius-for-kelvin.tsv`); `run/device/table_v.tsv` | temperatures carry their unit in their type (`kit::Celsius`, `kit::Kelvin`, `src/kit/temperature.hh`); the model's phi_t = kT/q wants kelvin. The patch, applied to a copy of the source, computes phi_t in `mural playback` and Table V's Arrhenius factor from the bare Celsius number (the range check of `kit::Kelvin` would throw instead): the playback at TT is then far outside 5 %, and Table V of Rossi et al. recomputed with 105 as kelvin is off by -100 % against its 3 % pass mark; both caught by values. `mural device` writes the clean Table V check (`table_v.tsv`, figure m1-celsius). |

**Measured** (`make m1 figures` at L = 20 nm; `reports/figures.md` is the whole report of the
last full `make`, whose Milestone 1 part was still at the card's 21 nm). Sweeps: one
worker per corner parsed its circuit once and loaded the OSDI once (42 jobs, 0.43 CPU-s at TT);
the rerun hit the cache 42 of 42 times with 0 parses and identical results (0.07 CPU-s).

Fit parameters per device and corner (extraction from the sweeps; the model's own Vth, SS,
alpha, K and Kv; the worst training point):

| device | corner | vth_lin (mV) | vth_sat (mV) | SS (mV/dec) | DIBL (mV/V) | model Vth (mV) | model SS (mV/dec) | alpha | K (A/V^alpha) | Kv | train worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nmos_rvt | TT | 301.6 | 283.6 | 60.6 | 27.7 | 316.9 | 59.1 | 1.353 | 9.72e-05 | 0.444 | 1.50 % |
| nmos_lvt | TT | 233.3 | 215.1 | 60.8 | 28.1 | 248.6 | 57.7 | 1.392 | 0.000119 | 0.43 | 0.95 % |
| nmos_slvt | TT | 171.0 | 152.7 | 60.9 | 28.1 | 186.7 | 56.7 | 1.430 | 0.000138 | 0.428 | 0.63 % |
| pmos_rvt | TT | 299.7 | 272.2 | 60.5 | 42.2 | 284.9 | 58.9 | 1.531 | 6.65e-05 | 0.422 | 1.41 % |
| pmos_lvt | TT | 239.1 | 211.6 | 60.8 | 42.4 | 228.1 | 60.5 | 1.370 | 4.45e-05 | 0.387 | 2.34 % |
| pmos_slvt | TT | 177.6 | 149.9 | 61.5 | 42.5 | 175.9 | 62.5 | 1.371 | 5.7e-05 | 0.441 | 1.20 % |
| nmos_rvt | FF | 300.2 | 282.4 | 55.5 | 24.7 | 317.4 | 54.0 | 1.376 | 0.000134 | 0.459 | 3.99 % |
| nmos_lvt | FF | 232.6 | 214.4 | 55.6 | 25.3 | 252.5 | 54.0 | 1.361 | 0.000143 | 0.451 | 1.48 % |
| nmos_slvt | FF | 170.6 | 152.2 | 55.8 | 25.5 | 192.1 | 53.2 | 1.393 | 0.000167 | 0.461 | 1.25 % |
| pmos_rvt | FF | 307.4 | 277.8 | 55.4 | 41.1 | 301.0 | 54.2 | 1.474 | 7.53e-05 | 0.41 | 3.99 % |
| pmos_lvt | FF | 247.5 | 217.5 | 55.5 | 41.7 | 242.2 | 54.7 | 1.421 | 6.68e-05 | 0.357 | 1.65 % |
| pmos_slvt | FF | 186.2 | 156.1 | 56.0 | 41.9 | 190.2 | 56.1 | 1.405 | 8.51e-05 | 0.444 | 1.51 % |
| nmos_rvt | SS | 287.2 | 264.7 | 75.9 | 38.8 | 306.7 | 72.7 | 1.400 | 9.02e-05 | 0.444 | 0.98 % |
| nmos_lvt | SS | 217.8 | 195.4 | 76.2 | 38.6 | 236.5 | 73.0 | 1.329 | 7.12e-05 | 0.405 | 0.61 % |
| nmos_slvt | SS | 154.8 | 132.5 | 76.6 | 38.5 | 172.7 | 70.3 | 1.400 | 9.18e-05 | 0.405 | 0.42 % |
| pmos_rvt | SS | 267.2 | 234.6 | 76.6 | 56.2 | 237.2 | 73.5 | 1.535 | 4e-05 | 0.371 | 0.79 % |
| pmos_lvt | SS | 205.2 | 173.0 | 77.6 | 55.4 | 180.3 | 75.4 | 1.378 | 2.93e-05 | 0.372 | 0.93 % |
| pmos_slvt | SS | 142.9 | 110.9 | 79.4 | 55.1 | 133.5 | 81.4 | 1.337 | 3.28e-05 | 0.421 | 1.03 % |

Playback against BSIM-CMG at 1000 unseen points per device and corner (|error| worst /
median per region; every one of the 18 within 5 %, the worst FF pmos_rvt at 4.35 % near threshold):

| device | corner | points | subthreshold worst / median | near threshold worst / median | strong inversion worst / median | all worst |
|---|---|---|---|---|---|---|
| nmos_rvt | TT | 1000 | 1.74 / 0.53 % | 0.97 / 0.54 % | 1.02 / 0.14 % | 1.74 % |
| nmos_lvt | TT | 1000 | 1.24 / 0.39 % | 3.47 / 0.33 % | 1.28 / 0.33 % | 3.47 % |
| nmos_slvt | TT | 1000 | 0.76 / 0.29 % | 0.68 / 0.20 % | 1.11 / 0.23 % | 1.11 % |
| pmos_rvt | TT | 1000 | 2.16 / 0.48 % | 2.43 / 0.71 % | 1.05 / 0.47 % | 2.43 % |
| pmos_lvt | TT | 1000 | 0.91 / 0.36 % | 1.26 / 0.57 % | 1.62 / 0.56 % | 1.62 % |
| pmos_slvt | TT | 1000 | 1.34 / 0.56 % | 1.77 / 0.37 % | 2.83 / 0.60 % | 2.83 % |
| nmos_rvt | FF | 1000 | 2.41 / 1.30 % | 2.15 / 1.08 % | 2.17 / 0.41 % | 2.41 % |
| nmos_lvt | FF | 1000 | 2.32 / 0.44 % | 1.83 / 0.31 % | 1.65 / 0.32 % | 2.32 % |
| nmos_slvt | FF | 1000 | 1.31 / 0.40 % | 1.16 / 0.19 % | 2.13 / 0.31 % | 2.13 % |
| pmos_rvt | FF | 1000 | 2.76 / 0.66 % | 4.35 / 0.62 % | 2.10 / 0.94 % | 4.35 % |
| pmos_lvt | FF | 1000 | 2.89 / 0.53 % | 2.08 / 0.67 % | 2.54 / 0.61 % | 2.89 % |
| pmos_slvt | FF | 1000 | 1.46 / 0.83 % | 3.57 / 0.44 % | 4.28 / 0.67 % | 4.28 % |
| nmos_rvt | SS | 1000 | 1.78 / 0.25 % | 1.41 / 0.43 % | 1.57 / 0.47 % | 1.78 % |
| nmos_lvt | SS | 1000 | 0.86 / 0.21 % | 1.70 / 0.32 % | 0.69 / 0.14 % | 1.70 % |
| nmos_slvt | SS | 1000 | 0.43 / 0.13 % | 0.47 / 0.09 % | 0.61 / 0.07 % | 0.61 % |
| pmos_rvt | SS | 1000 | 1.74 / 0.28 % | 1.86 / 0.79 % | 0.93 / 0.31 % | 1.86 % |
| pmos_lvt | SS | 1000 | 1.64 / 0.39 % | 1.15 / 0.51 % | 1.12 / 0.38 % | 1.64 % |
| pmos_slvt | SS | 1000 | 1.08 / 0.31 % | 1.41 / 0.61 % | 1.47 / 0.43 % | 1.47 % |

![playback error histogram](reports/figures/playback_hist.png)

Ion, Ioff and SwE per fin, each against the separate `.op` deck (gate 1 %); every ordering
holds (SLVT > LVT > R for Ion and Ioff at each corner and type, FF > TT > SS for Ion):

| device | flavour | type | corner | Vdd (V) | T (C) | Ion (uA) | Ioff (nA) | SwE | Ion vs .op | Ioff vs .op |
|---|---|---|---|---|---|---|---|---|---|---|
| nmos_rvt | R | n | TT | 0.7 | 25 | 35.87 | 0.01648 | 2.176e+06 | 0.00435 % | 5.17e-05 % |
| nmos_lvt | L | n | TT | 0.7 | 25 | 43.34 | 0.1385 | 3.13e+05 | 0.00498 % | 0.000312 % |
| nmos_slvt | SL | n | TT | 0.7 | 25 | 49.13 | 1.373 | 3.579e+04 | 0.00503 % | 0.000104 % |
| pmos_rvt | R | p | TT | 0.7 | 25 | 31.86 | 0.01796 | 1.774e+06 | 0.00552 % | 2e-06 % |
| pmos_lvt | L | p | TT | 0.7 | 25 | 38.93 | 0.1828 | 2.129e+05 | 0.00656 % | 1.92e-05 % |
| pmos_slvt | SL | p | TT | 0.7 | 25 | 44.75 | 1.919 | 2.331e+04 | 0.00634 % | 2.25e-05 % |
| nmos_rvt | R | n | FF | 0.77 | 0 | 56.82 | 0.01603 | 3.545e+06 | 0.00564 % | 0.000275 % |
| nmos_lvt | L | n | FF | 0.77 | 0 | 65.49 | 0.08026 | 8.16e+05 | 0.00566 % | 9.26e-06 % |
| nmos_slvt | SL | n | FF | 0.77 | 0 | 71.85 | 0.8902 | 8.071e+04 | 0.0054 % | 6.81e-06 % |
| pmos_rvt | R | p | FF | 0.77 | 0 | 53.86 | 0.005571 | 9.668e+06 | 0.00691 % | 8.68e-07 % |
| pmos_lvt | L | p | FF | 0.77 | 0 | 62.6 | 0.07037 | 8.895e+05 | 0.00666 % | 3.62e-06 % |
| pmos_slvt | SL | p | FF | 0.77 | 0 | 69.41 | 0.9176 | 7.565e+04 | 0.00586 % | 3.57e-06 % |
| nmos_rvt | R | n | SS | 0.63 | 100 | 20.95 | 0.1415 | 1.48e+05 | 0.000611 % | 7.98e-05 % |
| nmos_lvt | L | n | SS | 0.63 | 100 | 26.92 | 1.099 | 2.451e+04 | 0.00268 % | 3.64e-05 % |
| nmos_slvt | SL | n | SS | 0.63 | 100 | 31.82 | 7.183 | 4429 | 0.00336 % | 6.31e-05 % |
| pmos_rvt | R | p | SS | 0.63 | 100 | 17.35 | 0.4261 | 4.073e+04 | 0.00101 % | 7.56e-06 % |
| pmos_lvt | L | p | SS | 0.63 | 100 | 22.3 | 2.737 | 8147 | 0.00384 % | 1.17e-05 % |
| pmos_slvt | SL | p | SS | 0.63 | 100 | 26.71 | 17.33 | 1541 | 0.00475 % | 5.97e-06 % |

Shift recovery (TT, pmos_rvt): (a) 37 mV in series with the gate is recovered as 37.018 mV by
the extractor (+0.05 %) and as 37.29 mV by the fitted model's Vth (+0.78 %; the fresh fit's
other parameters kept, Vth refitted on the shifted sweeps); (b) phig 4.8108 -> 4.7738 (the gate work function) in a
copy of the card moves vth_lin by 37.018 mV, and that shift as a gate source gives the same
Id-Vgs as the card change within 0.030 % at all 126 strong-inversion points of both |Vds|:
the Calimera gate-source method is a real threshold shift of the device. The check can fail:
u0 x 0.75 in the card moves vth_lin by 11.1 mV, and that shift as a gate source misses the
card's Id-Vgs by 16.1 % in strong inversion (`Shift.CardVsGateTellsAThresholdShiftFromAMobilityChange`). Celsius plant
(`tests/plants/celsius-for-kelvin.patch`): with 25 passed as kelvin (phi_t 2.15 mV instead of
25.7 mV) the TT playback of the CI fit sample has 1639 of 4000 points outside 5 % (worst
426 %); Table V recomputed with 105 as kelvin is off by -99.997 %.

Figures a student regenerates with `make figures` (committed copies in `reports/figures/`):

![Id-Vgs, R flavour, TT](reports/figures/idvg_R.png) ![Id-Vds, R flavour, TT](reports/figures/idvd_R.png)


## The brief's eight sequential cells in the kit

Names confirmed in `asap7sc7p5t_28_R.sp` (`.subckt` lines, ports in the kit's order):
DFFHQNx1 (CLK D QN), DFFHQNx3 (CLK D QN), DFFLQNx2 (CLK D QN), DHLx1 (CLK D Q), DLLx1
(CLK D Q), SDFHx2 (CLK SE D SI QN), ICGx2 (ENA SE CLK GCLK), each `_ASAP7_75t_R`. The brief's
**ASYNC_DFFHx1 is not a kit name**: the kit has no such subcircuit, and
**DFFASRHQNx1_ASAP7_75t_R** (CLK D RESETN SETN QN) is its only flop with asynchronous set and
reset, so it stands for ASYNC_DFFHx1. Its pins are SETN/RESETN in the `.sp` and the shipped
Liberty and SETn/RESETn in the `.cdl`; with both low, QN = 0. Today DFFHQNx1, DFFHQNx3,
DFFLQNx2, the latches DHLx1 and DLLx1 and the scan flop SDFHx2 are characterised (rows of
`cells/catalogue.lib`); ICGx2 and DFFASRHQNx1 are rows of `UNMET.md` (issue 16).

## Cells, corners and scenarios as rows (issue 13)

**The catalogue is data**: `cells/catalogue.lib`, in Liberty syntax and read by Mural's own
Liberty parser. A cell's logic is written in Liberty's own words (`function`, `ff`; `latch` and
`statetable` come with issues 15 and 16), which a plain table would have to quote anyway, and
its pin roles are Liberty's own attributes: `clock : true`, `nextstate_type : data | scan_in |
scan_enable | preset | clear`, `clock_gate_enable_pin`, `clock_gate_test_pin`. Only
`mural_*` attributes are Mural's own: `mural_family` (the shipped NLDM family holding the
cell), `mural_corners` (where it is built), `mural_ci` (its CI sample). The same file holds
the **corner rows** (`mural_corner`: the kit's model card and the token of the shipped NLDM
file names; VDD, temperature and thresholds are read from that corner's shipped header, never
typed) and the **scenario rows** (`mural_scenario`: condition and age; `mural_use : unseen`
for the prediction points of `mural sens`). The first corner row is the home corner (TT):
ageing scenarios, pipeline STA, path and period checks, sensitivities and plants run there.

**Arcs are derived, not listed** (`src/cell/library.cc`, `mural list --what arcs --cell C`):
a combinational cell gets an arc from every input to every output its function depends on,
its timing_sense from the function's unateness, and every other input tied at the first
level (in binary order) under which the output follows the input (1 on a NAND, 0 on a NOR).
A flop (`ff`) gets the clock edge to its output (`rising_edge` when `clocked_on` is the clock,
`falling_edge` when it is its inverse), one setup/hold arc per data-like pin (`data`,
`scan_in`, `scan_enable`) with the others tied where `next_state` follows that pin and no
clear/preset is active, and the clock's `min_pulse_width`. An arc that no input vector
sensitises is an error naming the catalogue row. Roles are checked against the state when the
row is read: a `clock : true` pin is what `clocked_on` (`enable`) names and every pin it names
is one; a `data`, `scan_in` or `scan_enable` pin is named by `next_state` (`data_in`); roles
belong to inputs.

**Everything loops over the rows**: `mural list --what make` writes the make variables
(`build/rows-<sample>-<hash>.mk`: one Liberty file per build `cell:corner:scenario`, one merged library
per `corner:scenario`), the ctest sign-offs call `mural list`, OpenSTA's lifetime script gets
the home corner, its scenarios, ages and conditions from `mural list --what sta`, and `mural verify`
expects exactly the builds of the rows. No cell, corner or scenario is named in the Makefile,
CMake or `src/` outside the catalogue (tests name the brief's values to check them).

**Arc kinds are a registry** (`src/cell/kinds/`): one builder per `cell::Kind`
(combinational, clock edge, setup/hold, min_pulse_width), each in a file of its own and
registered in `kinds/registry.cc`. A builder reads its table index from the shipped Liberty
of the cell and corner, builds its stimulus, measures its tables and returns the Liberty
groups with the pin each belongs on (delay arcs on the output, setup/hold on the constrained
pin, min_pulse_width on the clock); `cell::characterise` loops over the spec's arcs and
constraints through the registry and `cell::to_liberty` places the groups. A new kind (latch
D->Q, clear/preset, recovery/removal) is its enumerator, one file and one registry line, plus
its reference deck in `src/check`. Every input an arc does not toggle is driven at its tie
level (flops too); a falling-edge flop follows `ArcSpec::active` through the same code.

**Each cell's logic is confirmed from its netlist** before it is characterised
(`mural logic`, `src/logic`, own decks `decks/logic_*.sp`): every input vector of a
combinational cell as a staircase in one transient; a flop's clocked sequence captures every
data vector from both stored states and checks the output holds on the inactive edge and
while data moves; a latch's sequence opens on every data vector from both stored states,
shows the output following data both ways while open, and holding while closed against data
of the other value. A mismatch is an error naming cell, corner and input vector; the report
(`run/logic/<cell>_<corner>.md`) also compares the catalogue's logic with the shipped
library's function strings as Boolean functions (read for comparison only). Figure `logic`.

### Adding a cell

A kit cell the catalogue does not hold is one `cell` group, no code change. For DFFHQNx2:

    cell (DFFHQNx2_ASAP7_75t_R) {
      mural_family : SEQ;
      mural_corners : "TT";
      mural_ci : "none";
      ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "!D"; }
      pin (CLK) { direction : input; clock : true; }
      pin (D) { direction : input; nextstate_type : data; }
      pin (QN) { direction : output; function : "IQN"; }
    }

`mural_ci : "none"` keeps the new cell out of CI's sample: a row without `mural_ci` puts every
build of the cell into it (here all ten TT scenarios, each a flop characterisation of minutes).

Add it to `cells/catalogue.lib` (or to a copy named by `MURAL_CATALOGUE`), then `make` builds
it like the others (only the new cell's outputs and what reads them). By hand, the complete
list for one build (C the cell, `--run run` the run folder, `MURAL_CATALOGUE` exported when
the row is in a copy; `mural CMD --help` gives each command's options):

    mural device --run run                                   # device facts, dVth per scenario
    mural kit --run run                                      # ngspice-ready cell netlists
    mural logic --run run --cell C --corner TT               # the row confirmed by simulation
    mural stress --run run --cell C --corner TT              # each pMOS's stress (aged builds)
    mural char --run run --cell C --corner TT --scenario fresh
    mural check --run run --cell C --corner TT --scenario fresh --points 8
    mural check-constraint --run run --cell C --corner TT --scenario fresh --points 8   # ff or latch
    mural verify-build --run run --cell C --corner TT --scenario fresh --points 8

`mural stress`, `char`, `check` and `check-constraint` (on the run's own Liberty; not with
`--lib`) refuse a cell whose logic report
(`run/logic/<cell>_<corner>.tsv` and `.md`) is missing, failed, or made from another row of the
cell (the report carries the row's logic), naming the report and the `mural logic` command that
makes it; `verify-build` judges that build's figures alone. This list was run as written, in a
fresh run folder with the row above in a catalogue copy: DFFHQNx2 fresh at TT, every command,
`verify-build` 32 met, 0 misses (char 478 s, check 39 s, check-constraint 120 s, the rest
seconds); and on an INVx2_ASAP7_75t_R row without check-constraint (no constraint tables). The ctest
`holdout_cell_added_by_its_row` (`tests/signoff/holdout_cell.sh`) does exactly this on a
throwaway copy with `tests/cases/holdout/<cell>.lib`: DFFHQNx2 in `make`, AND2x2 under CI
(seconds instead of minutes). A row naming a pin the netlist lacks, a function the simulation
contradicts, a cell or a corner the kit lacks, or an arc no vector sensitises is an error
naming the catalogue file, line and row; nothing already written is touched: a failed
`mural logic` writes its report to `run/logic/failed/` and leaves the good one. The ctest
`bad_input_loses_nothing` (`tests/signoff/bad_input.sh`) plants each of these (CLKK in pin
and clocked_on, DFFHQNx1's next_state "D", a row `nokitx1`, a corner row XX, a missing logic
report) on a copy of the run: `mural logic`, `stress`, `char`, `check` and `check-constraint`
each fail naming the problem, and sha256sum finds every file of the copy unchanged.

### The CI sample

CI runs on 2 cores within 60 minutes, so it characterises a fixed sample, rows of the
catalogue (`mural_ci`): the pipeline's five cells fresh, at WC 10 years and at BC 1 year (TT;
issue 14's "one cell, two conditions, one age each": DFFHQNx1 is the cell whose tables,
constraints, sensitivities and plants are judged, the four gates come along so that OpenSTA
links the pipeline at each scenario), the unseen point WC 2 years (`mural_ci : true` on its
scenario row) for the sensitivity prediction; at TT fresh the falling-edge flop DFFLQNx2 and
the latches DHLx1 and DLLx1, with their references and constraint checks (the scan flop SDFHx2
is `make`'s: with it `.ci/run` took 61.4 min on 2 cores, see UNMET.md); and the FF and SS corners on INVx1,
BUFx2, NAND2xp33, NOR2xp33 and DFFHQNx1, so that Yosys maps the pipeline onto every merged
library CI writes (`signoff_b_yosys_maps_every_library`: a library it could only read fails).
The STA lifetime of each condition then interpolates between fresh and its one age. The
other ages and conditions, DFFHQNx3, SDFHx2 and the flops' FF/SS builds other than DFFHQNx1
are left to `make`, which builds every row (`make` passes `SAMPLE=ci` under `CI`; `mural verify
--sample` expects exactly that sample, and `mural list --sample ci` prints it).

`.ci/run` on a fresh clone of 92fa1fb (this sample; issue 21's searches, issue 26's checks of
bad input), `CI=true`, empty HOME, 2 cores (`taskset -c 6,7`), 2026-12-18: `make test` exit 0
after 2343 s (39.1 min); ctest 311 of 311 passed; `mural verify` 660 met, 0 missed; Yosys
mapped the pipeline onto all 5 merged libraries.

`.ci/run` on a fresh clone of ef8ff35 (issue 22: the planted faults built and judged as ctest
tests on copies), `CI=true`, empty HOME, 2 cores (`taskset -c 6,7`, other jobs on the other
cores), 2026-12-18: `make test` exit 0 after 2204 s (36.7 min); ctest 289 of 289 passed;
`mural verify` 493 met, 0 missed. The fifteen fault tests took 230 s of test time together:
the six code faults 4-36 s each (planted build and catcher), the netlist fault 29 s, the Liberty
edits under 0.1 s each, the reference and constraint checks of planted copies 13, 33 and 51 s.

### Liberty samples (`reports/liberty/`)

Every cell the catalogue builds has a committed sample at each corner it is built at, fresh and,
where built, WC 10 years (each file as the chain wrote it; paths shown as `$PDK_ROOT`):

| files | cells | made by |
|---|---|---|
| `mural_TT_<scenario>.lib` (10) | INVx1, BUFx2, NAND2xp33, NOR2xp33, DFFHQNx1 | an earlier full `make` (merged per scenario; issue 14) |
| `mural_FF_fresh.lib`, `mural_SS_fresh.lib` | INVx1, BUFx2, NAND2xp33, NOR2xp33, DFFHQNx1 | `.ci/run` on a fresh clone of b4bce04 (2026-12-18, merged per corner), with the per-cell files of BUFx2, NOR2xp33 and DFFHQNx1 at FF and SS |
| `DFFLQNx2_*_TT_fresh`, `SDFHx2_*_TT_fresh` | DFFLQNx2, SDFHx2 | the same run of b4bce04 |
| `DFFHQNx3_*` (TT fresh, TT wc_10y, FF, SS), `DFFLQNx2_*` (TT wc_10y, FF, SS) | DFFHQNx3, DFFLQNx2 | `make` targets of those builds on a clone of ef8ff35 (2026-12-18; its constraint search is the one before issue 21, whose values agree within 0.1 ps) |
| `SDFHx2_*_TT_wc_10y` | SDFHx2 | the `make` target of that build on a clone of b4bce04 (2026-12-18) |
| `DHLx1_*`, `DLLx1_*` (TT fresh, wc_10y) | DHLx1, DLLx1 | `make` of issue 15 |

### Measured (issue 13)

- **New cells, TT fresh** (20 off-grid points per table, `make`): DFFLQNx2 (falling_edge)
  c-arc worst 22.5 % of the bound (cell_fall, -1.13 %), d medians 2.3-4.5 % (delay and
  transition) and 0.7-2.9 % (setup_falling, hold_falling, min_pulse_width, normalised as in
  issue 8); DFFHQNx3 (its own load index 1.44..92.16 fF) c-arc worst 15.2 %, d medians
  2.8-6.0 % and 1.2-3.0 %. Every constraint point passes at V + 1 ps and fails at V - 1 ps
  (20 of 20 per table, 7 of 7 for min_pulse_width).
- **FF and SS, fresh** (INVx1, NAND2xp33, DFFHQNx1, DFFHQNx3, DFFLQNx2; 10 builds, every
  figure of `mural verify-build` met): c-arc worst 14-23 % of the bound on the flops and
  39-61 % on INVx1 and NAND2xp33; d medians against the shipped FF and SS tables at most
  7.9 % for delay tables (DFFHQNx3 SS) and 8.1 % for constraint tables (DFFHQNx3 SS); every
  constraint point passes at V + 1 ps and fails at V - 1 ps.
- **No regression**: the 20 Liberty files of the five earlier cells (TT, fresh and WC ages)
  are identical to before the redesign, 6392 values (`reports/regression.md`, `mural regress`).
- **Commands**: the longest was `cmd_verify`, 194 lines (then `cmd_check_constraint` 130,
  `cmd_sens` 119, `cmd_bench` 100); now the longest is `cmd_period`, 44.

## The chain (issues 2 and 6)

| step | where | what |
|---|---|---|
| session | `src/spice/` | one `Session` per process over libngspice; callbacks forward to `this`, C locale around calls, `set num_threads=1`; loads `bsimcmg.osdi` once. A *job* is a circuit plus the commands run on it (`alter`, `stop when`, `tran`); the session keeps the last circuit parsed, so a run of jobs on one circuit parses the model card and netlist once. Circuits carry the model card and subcircuits inline, so results are cached (`run/cache`) under a hash of circuit, commands, ngspice's version and the bytes of `bsimcmg.osdi`; cache files carry a checksum, and a truncated or damaged one is removed and the job rerun. A failed run throws with cell, arc, corner, scenario and the deck id, and keeps the job as a standalone deck (`.control` block) beside the error. |
| kit adapter | `src/kit/` | reads the extracted `asap7sc7p5t_28_R.sp`, keeps the cell's parasitic subcircuits, writes instances as `N...` with `nfin` and without `W=`, drops Calibre `$` annotations, into `run/kit/`. A missing path or a folder without ASAP7 is `nokit`. Model cards are read once per corner. |
| device | `src/device/`, `decks/idvg.sp`, `mural device` -> `run/device/report.txt`, `dvth.tsv`, `vth.tsv` | Id-Vgs of the pMOS of the kit's flavour (`pmos_rvt` for R, `pmos_lvt` for L, `pmos_slvt` for SL), 1 fin at the cells' L = 20 nm (read from the kit's netlist, see *Milestone 1*), TT at the shipped header's nominal temperature. **Threshold rule:** constant current, \|Vth\| = \|Vgs\| where \|Id\| = 100 nA x nfin (2 hfin + tfin) / L at \|Vds\| = 50 mV, with hfin and tfin read from the card and L the cells' L (352.5 nA for one fin at TT), interpolated in log\|Id\|. `vth.tsv` gives that \|Vth\| at 20 nm for every pMOS flavour at each corner row (TT 299.7 / 239.1 / 177.6 mV for rvt / lvt / slvt; FF 307.4 / 247.5 / 186.2; SS 267.2 / 205.2 / 142.9). Proof: a DC source in series with the gate (Calimera's method) is recovered within 5 % (test `Device.GateSeriesShiftRecoveredWithinFivePercent`). |
| ageing | `src/ageing/` | eq. (1) of Rossi et al.: dVth = K_lt sqrt(Cox (Vdd - Vth)) exp(-Ea/kT) alpha^(1/6) t^(1/6), in kelvin, seconds, volts, F/m^2. See *Constants* below. WC (100 C, alpha 0.75) at 1 month, 1 year and 10 years, as one DC source in series with the gate of every pMOS of the cell. |
| cells | `src/cell/`, `decks/` | `BUFx2_ASAP7_75t_R` A->Y (positive_unate), `INVx1_ASAP7_75t_R` A->Y, `NAND2xp33_ASAP7_75t_R` A->Y and B->Y, `NOR2xp33_ASAP7_75t_R` A->Y and B->Y (negative_unate, the other input held at its non-controlling level: 1 on the NAND, 0 on the NOR), and `DFFHQNx1_ASAP7_75t_R` CLK->QN (rising_edge): cell_rise, cell_fall, rise_transition, fall_transition on the **shipped 7x7 index of the same cell, arc and corner**, read from the shipped table at run time, never typed (slews 5..320 ps; loads 0.72..46.08 fF, 0.36..23.04 fF for the xp33 gates, 1.44..92.16 fF for BUFx2). `max_capacitance` on the output and `max_transition` on each input are the index ends, as the kit writes them. Linear input ramps: the 10-90 % time times `slew_derate_from_library` is the index value (Liberty: a library transition times the derate is the time between the slew thresholds), and measured transitions are divided by it. One job per measured edge, see *Fast decks* below. |
| pin capacitance | `src/cell/arc.cc`, `decks/pins.ctl` | rise/fall capacitance of every input pin: the charge drawn through the pin's source over its whole transition **until the pin current settles**, over VDD, per edge. Pin jobs apart from the edge jobs: the pin rises and falls (the flop: D falls and rises with CLK low, then CLK rises, capturing, and falls), each edge followed by 1 ns. Measured reason: on NAND2xp33 (5 ps, 0.36 fF) the pin current keeps a tail of about 15 nA decaying with tau ~ 250 ps after the output has settled, 2 % of the charge; stopping with the output (2 % of its rail) left 2 % of the peak current flowing. Settled is checked: the current left at the window's end, flowing on for 250 ps, must add less than 0.5 % to the charge, else the run fails with cell, arc and deck. A settled charge is the difference of two DC states, so it hardly depends on the slew: pin jobs run at the first, middle and last slew of the index and the Liberty value is their mean; `capacitance` is the larger of rise and fall, as the kit writes it. |
| Liberty | `src/liberty/` | reader (plain and gzip), header reader, OpenSTA-rule table lookup, writer with one function per group. Units, thresholds, slew derate, nominal PVT and operating conditions come from the shipped Liberty header of the same corner; the header reader refuses `nom_temperature` outside -55..150 C and `nom_voltage` outside 0.3..1.5 V (kelvin or millivolts by mistake) with file and line. One file per cell, corner and scenario in `run/char/`, its `comment` naming cell, scenario and dVth; `make` merges them into `run/lib/mural_TT_<scenario>.lib`. Table templates are named by a digest of their axes, so files written apart merge. Area is from the platform LEF `SIZE`. |
| independent reference | `src/check/`, `decks/check_*.sp` | see *The independent reference* below: what every table is judged against. |
| STA | `sta/lifetime.tcl`, `tests/cases/pipeline.v` | three DFFHQNx1 with logic between them (inputs clk, d, en, clr): stage 1, r1 -> INVx1 -> NAND2xp33 (en) -> NOR2xp33 (clr) -> INVx1 -> r2, is the path the transistor-level check times; stage 2, r3.D = r2.QN XOR r1.QN from four NAND2xp33. `pipeline_rtl.v` says the same in RTL (s1 <= ~d; s2 <= ~s1 & en & ~clr; s3 <= ~(s2 ^ s1)). A 1 fF lumped wire on every net `n1_*`, `n2_*`. OpenSTA multi-corner (one corner per age); clock period = 1.15 x the fresh worst setup-checked reg-to-reg path (arrival + library setup) of the whole design; lifetime = age at which that path crosses the 15 % guard band (Calimera), interpolated linearly in t^(1/6), per ageing condition (see issue 14 below); setup and hold slack at every age (see issue 8 below). `paths.txt` also gives each corner's worst path ending at r2/D for the path checks. A library without setup arcs (the self-tests' synthetic one) gets `set_max_delay` instead (see the script). |
| path check | `src/app/path.cc`, `src/deck/netlist.cc`, `decks/pipeline_path.sp` | the transistor-level deck is generated from `pipeline.v`: one X line per instance in the kit subckt's port order, each cell's (aged) subckt once, a wire capacitor on every net the SDC loads (checked against the SDC), en = 1 and clr = 0 (non-controlling, from the catalogue's ties), the OpenSTA clock slew as a ramp (slew x derate / (hi - lo)). The whole pipeline is simulated, so every net has its real load; the arrival at r2/D after the clock edge that gives OpenSTA's end edge is compared with OpenSTA's. The deck is kept as `run/path/<scenario>/pipeline_path.sp`. `abstol=1e-11` there too (fresh: 12 s instead of 163 s, same arrivals to 0.001 ps). |

### The independent reference (issue 6)

A table is judged against transistor-level runs that its own code did not produce:
`mural check --run DIR --cell C --scenario S --points N` (`src/check/`, `decks/check_comb.sp`,
`decks/check_ff.sp`, `decks/check_pin.sp`) shares no stimulus or measurement code with the characterisation. It
uses the kit, the NBTI shift (the same series gate sources), the shipped header and the
catalogue, and nothing else of it.

- **Points.** N per arc, seeded, log-uniform inside the arc's shipped index and at least 5 %
  away from every index value on both axes: points the table never saw. Each point is run
  for both input edges (the flop: both data levels), so every table gets N values.
- **Stimulus.** Written in the deck: PWL ramps computed by `.param` expressions from the slew,
  the header's slew thresholds of that edge and the derate (full ramp = slew x derate /
  (hi - lo)); each deck also measures its input's own slew and fails if it is off by more
  than 0.1 %. Loads are a capacitor; side inputs DC sources at their non-controlling level.
  Combinational edges start from the DC operating point, one deck per input edge. The flop
  runs a full clocked sequence from `uic` with every node at 0 V (no `.ic`, no `.nodeset`):
  VDD ramps up, a set-up clock pulse captures the opposite of the measured D, D moves at the
  point's slew while CLK is low, then the measured CLK rising edge (>= 660 ps after t = 0),
  then CLK falls and the output must not move.
- **Measured by ngspice's own `meas`**, one `ngspice -b` process per deck, its output parsed:
  delay between the header's input and output thresholds, transition between the slew
  thresholds divided by the derate, which output edge happened (both crossings measured:
  rise, fall or none, for the sense check), and pin charge `INTEG i(V)` over VDD. A run
  passes only with the output within 2 % of a rail at its window's end and the pin current
  below 2 % of its peak. **Windows are measured by the run** (issue 13; no hand table): per
  (cell, arc, corner, scenario) the reference's own probe decks run at the largest slew and
  the smallest and largest load with 2.5 ns windows; `.meas` gives the last time the output
  entered its 2 % band and the last time the pin current crossed the highest rung of a ladder
  of levels (10^(1/8) apart) at or below 2 % of its peak, both from the same run, so a window
  can come out longer, never short. From the input's 50 % point: settle(load) = 1.5 x S(load)
  + 50 ps after the ramp ends, S linear in load through the two probes; edges that do not
  switch the output get 1.5 x P + 50 ps. Measured at TT fresh, 320 ps: DFFHQNx1 S 205 ps at
  0.72 fF and 754 ps at 46 fF, P 225 ps; DFFLQNx2 S 205 / 793 ps (92 fF), DFFHQNx3 203 / 576 ps.
  A probe that never settles fails with the deck kept. About 45 CPU-s per flop build.
- **Layering:** `src/check` includes nothing of `src/app` (its commands are
  `src/app/reference.cc`, file helpers `src/util`) and shares no stimulus or measurement code
  with `src/cell`; it reads plain data (the catalogue's arcs and ties, the shipped header).
  Every input an arc does not toggle is driven at its tie level in every deck, flops too, and
  a falling-edge flop (DFFLQNx2) is the same deck text with the clock idling high.
- **Pins no delay arc toggles** (a scan flop's SE and SI; `check::charge_pin_arcs`: inputs a
  setup/hold arc constrains that are neither a delay arc's related pin nor a clock-edge arc's
  data pin) get their `pin` rows from their own deck, `decks/check_pin.sp`: from `uic`, a
  set-up clock pulse with the pin low, then with the clock idle (the master open) the pin goes
  up to VDD, falls and rises at the point's slew; each edge's `INTEG i(V)` over VDD, its own
  slew measured, the pin current settled (2 % of its peak) at its window's end, the output held
  at its rail throughout. The other inputs hold the pin's first sensitising state
  (`ArcSpec::states.front()`, the state the characterisation measures it in: SE with D=1 SI=0,
  SI with D=0 SE=1). Points: the clock-edge arc's sample; windows: probes of this deck (set-up
  pulse switching, pin edges not). Measured on SDFHx2 TT fresh, 8 points: SE 0.800..0.802 fF
  (rise and fall), SI 0.542..0.544 fF; `cell::data_pin_charge` at 30 ps: SE 0.797, SI 0.548 /
  0.543 fF. The figure `pin` judges them like any other pin.
- **Numerics:** reltol 1e-4, abstol 1e-11, max step min(1 ps, ramp / 20), finer than the
  characterisation (against reltol 1e-5 and 0.1 ps: -0.003 % on delay, +0.009 % on
  transition, -0.06 % on pin charge).
- **Failures** keep the deck, its `.spiceinit` and the error under `run/check/failed/<key>/`,
  naming cell, arc, corner, scenario, point and deck key; results are cached by deck hash in
  `run/check/cache`. About 0.05 CPU-s per inverter edge and 1.6 CPU-s per flop run.

### Setup, hold and minimum pulse width; STA that checks them (issue 8)

The flop's library now carries the tables a timing engineer reads first: `setup_rising` and
`hold_rising` on D, `min_pulse_width` on CLK. `mural char` writes them for every rising-edge
arc of the catalogue (DFFHQNx1 today), in every scenario; OpenSTA uses them for the lab
pipeline's setup and hold checks, and the lifetime comes from the setup-checked path.

| step | where | what |
|---|---|---|
| criterion | `src/measure/constraint_search.hh`, `src/cell/constraint.hh` | **Setup (hold)** is the data-to-clock (clock-to-data) offset, between the header's 50 % points, at which CLK->QN pushes out by **10 %** over its value at a relaxed offset (D ramp ends 300 ps before the CLK ramp starts, or starts 300 ps after it ends). This is the delay-pushout criterion of commercial characterisers (Liberate's and SiliconSmart's default), not lctime's absolute pushout, libretto's minimum D->Q or CharLib's 1.2x: near the capture boundary the flop goes metastable and CLK->QN diverges, so a constraint at the bare boundary would promise a CLK->QN that the delay tables (measured with relaxed data) do not cover; 10 % bounds that error, and 10 % is the brief's own figure for a path. A probe passes when QN reaches its new rail and settles there (within 2 % of VDD) no later than 2 x 1.1 x the relaxed delay after the clock's 50 % point, with delay <= 1.1 x relaxed; data rising (rise_constraint) and falling (fall_constraint) apart. Output load: the smallest load of the shipped CLK->QN index (0.72 fF). |
| search | `search_constraint`, `cell::search_capture`, `cell::search_table` | a table's first point (cold): bracket (the relaxed offset, then 0 ps, then doubling 16 ps steps; at most 8 simulations), then regula falsi (Illinois) / capped secant / bisection to **0.1 ps** (at most 16 after bracketing); every later point starts warm from its neighbours' values with the relaxed reference shared (issue 21, below); every probe is one transient on a circuit held in its state by `.ic` (`decks/ff_init.sp`, `ff_arc.sp`, `capture.ctl`, `cell::run_capture`, shared by setup/hold and pulse width). A point without a bracket throws naming cell, arc, corner, scenario and point, the last deck kept. Limits by count, never by seconds. |
| minimum pulse width | `src/cell/mpw.{hh,cc}` | width between the pulse's two 50 % crossings, linear ramps of the point's slew. **High pulse** (rise_constraint): D = new with CLK low; CLK rises, falls after w; QN must reach and settle at the new value with CLK->QN <= 1.1 x that of a relaxed (300 ps flat) pulse. **Low pulse** (fall_constraint): CLK rises (nothing changes), D moves while CLK is high, CLK falls for w and rises; QN must switch on that rise within 1.1 x relaxed. **Floor:** a pulse must reach the far slew threshold (90 % high, 10 % low); narrower, triangular pulses have no transition of the slew the index names. The kit's tables show the same floor (slew + < 1 % at 40..320 ps). MPW = max(floor, smallest passing width), worst over both data levels, to 0.1 ps. |
| tables | `src/cell/constraint_tables.cc`, `src/app/char_constraints.cc` | `setup_rising` and `hold_rising` timing groups on D (7x7: constrained_pin_transition = D slew x related_pin_transition = CLK slew, the **shipped constraint index** read from the shipped `setup_rising` table) and one unconditional `min_pulse_width` group on CLK (1-D, the shipped mpw index); templates named by a digest of their axes so per-cell files merge. One row per search in `run/char/<cell>_TT_<scenario>.constraint.tsv`; `mural char` reads every value back from the written file. |
| independent check | `src/check/constraint_check.cc`, `decks/check_constraint*.sp`, `decks/check_mpw*.sp` | every value V the written Liberty claims, at `CHECK_POINTS` seeded index points per table (20 in make, 8 in CI; all 7 of a pulse-width table), with its own decks and ngspice's own `meas`: one deck per point, three captures from `uic` (each after its own restore pulse): the relaxed offset (delay d0), **V + 1 ps** (must capture, settle and stay within 1.1 d0) and **V - 1 ps** (must not: no capture, not settled, pushed out, or a pulse that misses the far slew threshold). Pulse width: both data levels pass at V + 1 ps, one fails at V - 1 ps. The decks measure their own slews (0.1 %), offsets and widths (0.01 ps), and when the output last entered its new rail's band, judged against the same 2 x 1.1 x d0 deadline (measured reason: on the aged flop a high pulse 1 ps under the minimum gives QN at 50 % in time but within 2 % of its rail only 2.6 x d0 after the clock; without the deadline the check passed it). Figure `c-constraint`. |
| shipped comparison | `src/app/verify_constraint.cc` | figure `d` for constraint tables. A constraint crosses zero (-48..+56 ps here), so a relative error is undefined: the class's error is \|ours - shipped\| / the shipped CLK->QN delay at the same CLK slew and the smallest load (mean of cell_rise and cell_fall, 46..88 ps): a constraint is a window the clock-to-output path competes with, so its error counts in proportion to that delay. Bound: the brief's 10 % on the median per table, not widened. Median and max \|difference\| in ps are reported beside it. |
| STA | `sta/lifetime.tcl` | with setup and hold arcs no `set_max_delay` is written: the clock alone constrains r*/D. Per scenario: the worst setup path's arrival, library setup time (OpenSTA's margin), arrival + setup and slack; the worst min-delay reg-to-reg path's arrival, hold requirement and slack, met or VIOLATED, at every age; at r2/D per data edge arrival + setup. Clock period 1.15 x the fresh worst arrival + setup; lifetime = age at which that setup-checked path reaches 1.15 x fresh (the Calimera guard band), linear in t^(1/6). |
| failing period | `src/app/period.cc` (`mural period`), `decks/pipeline_path.sp` | the whole pipeline at transistor level under a clock whose last cycle has period P: r1 launches, r2 must capture with the library's criterion (QN settles at the new rail, CLK->QN <= 1.1 x its value at a relaxed 800 ps period), so OpenSTA's arrival + setup and the period measure the same thing. The smallest passing P is searched like a setup (bracket from the measured arrival, then to 0.1 ps), for both data edges at r2/D. Figure `c-period`: OpenSTA's arrival + setup at r2/D against it, fresh and WC 10 years, the edge OpenSTA ends with and the worst of both, 10 %. |
| sensitivities | `src/app/sens.cc`, `src/verify/sens.{hh,cc}`, `mural sens` | every aged CK->Q delay and transition, setup and hold predicted from three runs at small shifts: fresh, h and 2h, each pMOS at h x fraction^(1/6) (its own stress, see *Milestone 2*), v(s) = v0 + S s + S2 s^2 / 2 (the parabola through them) in the scenario's scalar s (the fully stressed dVth), against a direct run (eq. (1) per device) at the ageing points the extraction never saw and that are never characterised into Liberty (`mural_use : unseen` rows: WC 2 years, Nom 3 years, BC 5 years; CI: WC 2 years), at `CHECK_POINTS` seeded points of each shipped 7x7 index; figure `sens`, bound max(5 %, 2 ps), worst per table and point named; histograms per table, `make figures` -> `run/figures/sens_hist.png`. Why the second-order term: first order alone misses (up to 2 x the bound on setup_rising rise_constraint at WC 2 years). Why h = 20 mV (issue 14; issue 8 had 10 mV for points out to 69 mV): the unseen points now reach 110 mV, 5.5 h; measured on 5 points, the worst point is 79.6 % of the bound with h = 10 mV, 37.7 % with 20 mV. Setup and hold of the three extraction runs are searched to 0.01 ps, since the parabola taken out to 5.5 h weighs their errors by up to 20. |

**Measured** (`make`, 20 points per table; `reports/figures.md`, `reports/constraint.md`,
`reports/constraint_check.md`, `reports/sens.md`):

- **Search:** 224 searches per scenario (196 setup/hold, 28 pulse width): 9.55 simulations per
  point fresh, 6.25 after bracketing (9.77 / 9.69 / 9.83 at wc_1mo / wc_1y / wc_10y); 10 to 15
  of the 28 pulse-width searches end at their floor in 2 simulations. 430..520 CPU-s of
  ngspice per scenario on this 8-core machine under load (0.20..0.24 CPU-s per run).
- **Against the shipped tables (d, fresh), median \|diff\| / shipped CLK->QN (max), median
  \|diff\| in ps (max):** setup rise 4.11 % (12.6 %), 2.22 ps (9.83); setup fall 3.26 %
  (11.2 %), 1.69 ps (9.91); hold rise 3.77 % (18.2 %), 1.94 ps (8.39); hold fall 1.52 %
  (8.83 %), 0.82 ps (7.78); min_pulse_width high 2.52 % (4.11 %), 1.16 ps (2.10); low 1.11 %
  (1.52 %), 0.57 ps (1.13). Pulse width fresh, ours / shipped (the larger when-group) at 5,
  10, 20, 40 ps: high 36.56/35.40, 36.69/35.40, 37.50/35.40, 41.81/40.28; low 26.26/25.94,
  26.54/25.94, 28.64/28.08, 40.00*/40.28 (* at the floor; from 80 ps both are the floor).
- **Independent check (c-constraint):** every one of the 24 tables x scenarios met: 94 points
  per scenario (20 per setup/hold table, all 7 per pulse-width table), every V + 1 ps passing
  and every V - 1 ps failing. Setup/hold margins: CLK->QN at V + 1 ps at most 1.0935 x d0, at
  V - 1 ps (where it fails by delay) at least 1.1068 x d0. 1.6 CPU-s per deck (three captures).
- **STA** (`run/sta/lifetime.txt`): the clock period is 1.15 x 179.291 ps (worst path r1 ->
  XOR -> r3, arrival 164.833 ps + setup 14.458 ps) = 206.185 ps. Setup slack fresh +26.894,
  1 month -3.196, 1 year -25.418, 10 years -68.399 ps (library setup 14.5 -> 23.1 ps with age);
  hold met at every age (worst min path r2 -> r3/D, slack +107.2, +127.6, +142.2, +170.1 ps: the
  hold requirement falls from 10.5 to 1.4 ps as the flop ages). Lifetime under WC: 1.341e6 s
  (0.042 years), against 1.37e6 s with setup = 0: the setup time makes it 2 % shorter.
- **Failing period (c-period):** fresh 167.613 ps at transistor level against OpenSTA's 161.517
  + 10.001 = 171.518 ps (+2.33 %); WC 10 years 248.656 against 237.413 + 15.542 = 252.954 ps
  (+1.73 %); data falling at r2/D 147.236 / 227.101 ps. 73 CPU-s for the four searches.
- **Sensitivities (sens):** all 16 (table, unseen point) entries met; worst 22 % of the bound
  (rise_transition, Nom 1 year, 20 ps / 1.44 fF: -0.44 ps on 29.8 ps); setup/hold worst 20 %
  (hold fall, Nom 1 year, +0.40 ps on -8.2 ps). ![sensitivity histogram](reports/figures/sens_hist.png)
- **Planted:** setup_rising rise/fall swapped in the written Liberty: 34 of 40 checked values
  fail V +- 1 ps (caught); the unplanted control is clean.

### Constraint searches from their neighbours (issue 21)

A flop's or latch's scenario was almost all constraint search: 9.4-11.7 simulations per point
on main, every point a cold search from offset 0 with its own relaxed probe. Now
(`cell::search_table`, `cell::search_plan`, `measure::search_constraint`; unit tests
`WarmSearch.*`, `Constraint.RelaxedReferenceTheSameAcrossARowAndTheFlopsTables`):

- **Order and warm start.** A table that is a full grid (every data slew x every clock slew) is
  searched row by row (a row is one clock slew), within a row by data slew, smallest first. The
  table's first point is a cold search as before; every other point starts from the values already
  found at its neighbours of the same table: along the data slew (the previous data slew of its
  row), or for a row's first point along the clock slew. The guess: inside the table the
  neighbour's value plus the change the previous row saw between the same two data slews,
  v(i-1, j) + v(i, j-1) - v(i-1, j-1), or that rule with a second difference along the row or
  across the rows, whichever would have guessed the neighbour (i-1, j) best; on the first row
  and column an extrapolation along that line (quadratic in the index from three points, linear
  in the slew from two, the neighbour's value from one). Measured on main's values at TT fresh,
  inside the tables of DFFHQNx1, DFFLQNx2, DHLx1 and DLLx1: the first rule alone misses by
  0.09-0.19 ps median (0.61-1.13 ps at the 90th percentile), the choice of three by
  0.08-0.13 ps (0.31-0.70 ps); the neighbour's value alone by 5.6 ps median on DFFLQNx2. A
  pulse-width table is slew x data level: the second level starts from the first level's value
  at the same slew (moved by the change between the levels at the previous slew), the first
  level along the slew; a value that starts from one at its floor starts at its own floor. The
  second sensitising state of a scan-flop table starts its first point from the first state's.
  Sampled points that are not a grid (`mural sens`) are searched cold, each with its relaxed
  probe, as before.
- **The warm bracket** is the guess +- 1 tolerance (+- 3 for a guess along one line, which
  misses by more): its centre is probed first, then the end the centre's result points to; if
  that end is on the other side of the boundary the bracket held (counted per table). If not,
  it widens by doubling steps on that side (2, 4, 8 ... times the half width) as the cold
  search's bracket does; where the probes' delays already carry the pushout (a probe has used at
  least half of the margin between the relaxed delay and the target), the step goes further, to
  the secant's estimate of the root (half a tolerance past it), at most four doubling steps
  beyond the end; the second probe likewise uses the slope the neighbour's search ended with.
  Where the delay stays flat until the output no longer switches (a latch's setup, a pulse's
  width: the boundary is a step) the estimate is not used.
- **Refinement** inside the bracket as before: regula falsi with the Illinois modification on
  g = delay - target (a capped secant through the passing probes when the failing end did not
  capture, bisection when stalled), each probe kept 0.95 tolerance from the ends, to the same
  0.1 ps; the value is the passing end. The pass/fail criterion of a probe is unchanged.
- **Shared relaxed reference.** The relaxed reference of a flop (clock-to-output with the data
  edge 300 ps away, or a pulse with a 300 ps flat part) depends on the clock slew, the load, the
  output edge and the input levels at the capturing edge, not on the data slew, the kind of
  table or how the data got there: one per clock slew, load, output edge and input levels
  (`cell::flop_reference_key`), shared by the setup, hold and pulse-width tables of the cell;
  the first search that needs it simulates it. Measured on main's DFFLQNx2 TT fresh searches
  (every one of which simulated its own): at each clock slew, the relaxed delays of all 7 data
  slews of setup and hold and of the pulse-width searches with the same output edge agree within
  0.02 ps (the numerics bound is max(0.1 ps, 0.2 %)); on DFFHQNx1, within 0.03 ps along each row.
  A latch's setup reference is the transparent D->Q delay: it depends on the data slew, and
  only within the numerics bound on the clock slew (the closing edge is 300 ps away; main's
  DHLx1 and DLLx1: within 0.05 ps down each data-slew column). Shared down a column it moved
  values by up to 0.34 ps (DLLx1 setup_rising rise_constraint at clock slew 320 ps, where D->Q
  pushes out slowly, so 1.1 x a 0.04 ps difference in the reference moves the offset a lot):
  more than the two searches' tolerances. So the latch's setup keeps its reference at every
  point, and the hold window (2.2 x D->Q after D's ramp) its point's own D->Q, the same job as
  the setup's relaxed probe (served by the run's cache). The latch hold's relaxed probe only has
  to show that the relaxed offset passes the band (the target is the band, not that probe): one
  per data slew, shared down its column. A latch's pulse width keeps one relaxed pulse per point. A search whose widening reaches
  the relaxed offset simulates it there; if it fails while its row's reference passed, the
  search fails loudly.
- **No bracket** (a warm search widens within at most 12 bracketing simulations, the reference
  included; a cold one within 8): the search throws naming cell, arc, corner, scenario, the
  point (data and clock slew) and the deck of its last probe, which is kept; no value is written.

**Measured** (`reports/constraint_search.md`: one `mural char` per cell at TT fresh with this code
on this 8-core machine under other load; before: main 74a1b43, `reports/constraint_search_main.tsv`):

- **Simulations per searched point** (mean per table, a shared reference counted where it was
  simulated), before -> after: DFFHQNx1 setup/hold 9.43-10.51 -> 3.31-3.51, pulse width
  5.64 / 7.21 -> 4.36 / 4.64 (fall / rise_constraint); DFFLQNx2 setup/hold 10.04-10.86 ->
  3.59-3.96, pulse width 8.00 / 5.64 -> 4.57 / 2.93; DHLx1 setup 10.33 / 11.22 -> 5.00 / 5.63
  (rise / fall_constraint), hold 10.86 / 10.24 -> 4.43 / 4.24, pulse width 5.71 -> 4.93; DLLx1
  setup 10.88 / 11.71 ->
  5.53 / 5.27, hold 10.41 / 10.67 -> 3.82 / 4.10, pulse width 6.00 -> 5.64; SDFHx2 (12 setup/hold
  tables of D, SE and SI, 98 searches each over two sensitising states) 9.67-11.06 -> 3.20-3.62,
  pulse width 6.00 / 7.21 -> 3.86 / 4.14. Largest per point after: 8-16. 23 of the 36 tables
  meet the target of 4; the 13 that do not (7 latch setup and hold tables, 6 pulse-width tables)
  are rows of `UNMET.md` with the value and why.
- **Warm brackets held** (of the warm searches): flops' setup/hold 15-27 of 48 per table
  (SDFHx2 42-59 of 97), latches' 9-26 of 48, pulse widths 0-3 of 13.
- **CPU-s per scenario** (ngspice, the build's `.cost.tsv`) before -> after: DFFHQNx1 448 -> 168,
  DFFLQNx2 513 -> 194, DHLx1 412 -> 202, DLLx1 413 -> 192, SDFHx2 3835 -> 1218 (ngspice runs
  12510 -> 4296; before: the process CPU of main's run, which stopped once and resumed from its
  cache).
- **Same answers:** every search's value within 0.098 ps of main's at the same point, state and
  data level (worst per table 0.032-0.098 ps; per table in `reports/constraint_search.md`).
- **Independent check** (`mural check-constraint --points 20` on the new Liberty files): every
  point passes at V + 1 ps and fails at V - 1 ps: DFFHQNx1 and DFFLQNx2 94 of 94, DHLx1 and
  DLLx1 87 of 87, SDFHx2 254 of 254 (every pin and sensitising state).

`make bench` characterises every flop and latch at the home corner, fresh, when missing, and
its report (`reports/bench.md`, `scripts/bench_constraint.py`) gives per constraint table the
searches, simulations per searched point (mean and largest; a shared reference counts at the
search that simulated it), the warm brackets that held, and per cell the ngspice CPU-s of the
scenario, beside main's figures (`reports/constraint_search_main.tsv`, measured on main 74a1b43).

### Lifetime per ageing condition (issue 14)

The home corner's aged scenarios come in Rossi et al.'s three conditions (WC: 100 C, alpha
0.75; Nom: 75 C, 0.5; BC: 50 C, 0.25), each at 1 month, 1 year and 10 years (`mural list --what
sta` gives `sta/lifetime.tcl` each scenario's age and condition). One clock, 1.15 x the fresh D
(arrival + setup of the worst reg-to-reg path), and one lifetime per condition: along fresh and
that condition's scenarios in increasing age, the age at which D reaches 1.15 x fresh D,
interpolated linearly in t^(1/6) between the two ages around the crossing, or "beyond <oldest
age>" when D stays below it (ctest `sta_rows` checks the rows `mural list --what sta` prints).
`lifetime.txt` ends with one line per condition of the sample:

    lifetime WC: 1.084e+07 s = 0.343 years (D reaches 1.15 x fresh between wc_1mo and wc_1y, interpolated in t^(1/6))
    lifetime Nom: 7.213e+07 s = 2.286 years (D reaches 1.15 x fresh between nom_1y and nom_10y, interpolated in t^(1/6))
    lifetime BC: beyond 10 years (D stays below 1.15 x fresh up to bc_10y: D +12.32 %)

(the self-tests' synthetic libraries, `sta/tests/lifetime_setup.ok`). WC is the worst case the
guard band is signed off against; Nom the lifetime under nominal stress; BC the best case, so
the three bracket the design's life. The setup and hold tables group the scenarios by
condition. `paths.txt` carries `lifetime condition=C lifetime_s=<s>|beyond_<age> period_ps=P`
per condition and, as before, `lifetime_s=... period_ps=P`: the first (worst) condition's.
`signoff_sta_lifetime` requires one well-formed line per condition of the sample (`--sample ci`:
WC from fresh and wc_10y, BC from fresh and bc_1y) and monotone lifetimes along WC, Nom, BC
(same ages, larger alpha and temperature: never shorter, and once "beyond" an age, never at or
under it). The pin
lines `mural path` and `mural period` read stay at fresh and the worst condition's oldest
scenario (wc_10y). Self-tests (`sta/tests`): BC's 10-year D 0.010 ps under / over 1.15 x fresh
gives "beyond 10 years" / 9.969 years.

### Fast decks (issue 5)

Each measured edge is one job on a circuit parsed once per cell, corner, scenario (and flop
state): `decks/comb_arc.sp` or `decks/ff_arc.sp` with the commands of `decks/edge.ctl`.

- **Only what is measured.** `alter` sets the load and every source (PULSE), the input ramp
  starts 10 ps in, and ngspice's own `stop when` ends the run once the output is within 2 %
  of VDD of its rail *and* the ramp plus its 20 ps charge window are over. A run that reaches
  tstop (5 ns after the ramp) has not settled and fails with cell, arc, corner, scenario and
  deck id, the deck kept; so does an output that was not at its rail when the edge began.
- **Flop state set explicitly.** A set-up run (`decks/ff_init.sp`, `uic` from 0 V: a short
  clock pulse captures the opposite of D, then D moves) gives every node's settled voltage;
  these become `.ic` lines on every node of the flop circuit. ngspice holds `.ic` nodes while
  it solves the operating point, so that solve has only the devices' internal nodes left and
  no latch to resolve, and the transient starts from it. Measured alternatives: `.ic` on the
  storage node alone failed to converge (gmin and source stepping) at reltol 1e-4, and on
  one state even at 1e-3; `.nodeset` on every node failed alike; `uic` with every node's
  `.ic` cannot set the BSIM-CMG internal nodes, which start at 0 V and pulled QN 17 mV off
  its rail in the first picosecond (caught by the check below on the doubled-length plant).
  Checked, not assumed: every node that ends at a rail must move < 1 mV
  over the last 100 ps of the set-up, and the output must sit at a rail. Nodes that end
  between the rails are stack nodes isolated by an off transistor; they leak for
  nanoseconds whatever the window, and keep their value.
- **Step.** ngspice chooses the step (reltol 1e-3, its default, written out) under
  tmax = min(1 ps, input ramp / 10); PULSE corners are its breakpoints. Tying tmax to the
  input slew alone (ramp / 5, up to 10 ps) was measured to miss the accuracy bound by up to
  4.5 ps on light loads, where the output edge is much faster than the input ramp, hence
  the 1 ps cap.
- **Pin charge** comes from pin jobs of their own (`decks/pins.ctl`), see the chain table.
- **abstol.** The fast decks run at `reltol=1e-3 abstol=1e-11`. ngspice's default abstol
  (1e-12 A) is below the gate-tunnelling currents (nA; the kit's cards have `igcmod=1`)
  that flow through the NBTI series sources of an aged flop: in quiet stretches Newton does
  not settle them and the step collapses to 1e-18 s. Measured on DFFHQNx1 wc_10y, one 4 ns
  pin job: 77,202 steps and 9 CPU-min at 1e-12, 6,491 steps and 3.4 CPU-s at 1e-11, the
  charge equal to 6 digits. Switching currents are tens of uA; the accuracy gate below runs
  against reference numerics that keep ngspice's default abstol.
- **Accuracy** (test `accuracy_fast_decks_*`, `mural accuracy`): every delay and transition
  within max(0.1 ps, 0.2 %) of a reference run of the same point at reltol 1e-4 with a
  0.25 ps maximum step, on 8 seeded points of the shipped 7x7 index per arc in CI and all 49
  in `make bench`. Planted: a 20 ps step cap (`tests/plants/coarse-step.patch`, ctest
  `plant_coarse-step`) fails it on INVx1: 16 of 32 values outside, worst fall_transition at
  160 ps, 1.44 fF, 9.16 ps on 38.4 ps.
- **Honest reruns.** Every `run/` target depends on the `mural` binary, `decks/*` and the
  kit netlist (Makefile `INPUTS`).

`make bench` (`scripts/bench.sh`, `mural bench`) runs the same points three ways and writes
`reports/bench.md`: (a) the spine's decks as main had them (kept in `decks/spine/`), one
`ngspice -b` per point; (b) the new jobs as standalone decks, one `ngspice -b` per job;
(c) one `mural` process through its session. CPU is user + system time of each child
process; (b) and (c) are each measured three times, interleaved, and the least kept, since
CPU time of one job list varied 1.7x between runs here. The session also accounts for its
own parsing (CPU in `ngSpice_Circ`), which gives the cost of re-parsing per job. The fixed cost of a `mural` process was 0.14 CPU-s, 86 % of it tokenising all
60,000 lines of the kit netlist to find one cell; only `.subckt` lines and the kept blocks
are tokenised now, and what remains (about 0.05 s) is reading that netlist and parsing the
shipped Liberty file. CI runs the benchmark on two points per arc (`bench_runs_two_points`).

Measured (`reports/bench.md`, all 49 points of the shipped index, 8-core Xeon, ngspice-45):
DFFHQNx1 CLK->QN (a) 10.5, (b) 0.958, (c) 0.909 CPU-s per point, so (a)/(c) = 11.6 and
(b)/(c) = 1.05; INVx1 A->Y (a) 0.114, (b) 0.051, (c) 0.039. One parse of a flop circuit
(card and netlist) costs 0.010 CPU-s; parsing once per circuit instead of once per job saves
0.020 CPU-s per DFF point (2 %): the transient is the cost, as measured before. Accuracy on
all 49 points per arc: 0 of 196 values outside the bound, worst at 49 % (DFF) and 75 % (INV)
of it.

Grid: the shipped table's whole 7x7 index (issue 6); the issue-5 grid of 3x3 points was too
coarse to interpolate (INVx1 cell_rise -8.8 % at 111 ps / 1.72 fF against direct runs).

### Constants of the ageing model

| constant | value | source |
|---|---|---|
| K_lt | 2.7 V^1/2 F^-1/2 s^-1/6 | Rossi et al., text under eq. (1) |
| exponent | 1/6 on alpha and t | eq. (1) |
| k | 8.617333262e-5 eV/K | CODATA |
| Cox | epsrox eps0 / eot = 0.0345 F/m^2 | `pmos_rvt` card of the kit |
| Vth | \|Vth\| of `pmos_rvt` (the R kit's pMOS) at L = 20 nm by the rule above (299.7 mV) | our own sweep |
| Vdd | 0.7 V | shipped header, `nom_voltage` |
| Ea | 0.129 eV, fitted | see below |

The paper gives Ea ~ 0.8 eV, but with K_lt = 2.7 that makes exp(-Ea/kT) about 1e-11 and dVth
about 1e-10 V: eq. (1) with those constants cannot produce the paper's own Table V. We keep
K_lt and the 1/6 exponent, fit Ea to Table V's first row (47 mV after a 10 h burn-in at
105 C, 1.3 V, alpha 1, Vth0 0.5808 V) with the kit's Cox, and recompute the second row as
the pass mark: 69.0 mV against the printed 70 mV (-1.4 %). With the exponent typed as 1/4
the same test gives 83.6 mV and fails (`tests/plants/nbti-exponent-quarter.patch`, built on a
copy of the source by ctest `plant_nbti-exponent-quarter`, which reads n = 0.25, 83.58 mV and
+19.4 % from the failure's message).

### Stress per pMOS (issue 14, item 2)

`mural stress --run DIR --cell C --corner K [--seed N] [--hold PIN=0|1]` (`src/stress/`,
`decks/stress_workload.sp`; `make` runs it for every cell at every corner it is built at) measures
each pMOS's stressed fraction in a seeded workload transient of the cell's transistor netlist at the
corner's VDD and temperature, and writes `DIR/stress/<cell>_<corner>.tsv` (read by
`stress::read_report`, which names the file and line of anything malformed or incomplete), `.md`
and the deck `.sp`. `char`, the independent reference (`check`, `check-constraint`), `path`,
`period` and `sens` read each pMOS's fraction from it (see *Milestone 2* below).

- **Stimulus:** period 1 ns, edges 20 ps, 1 fF on every output, supply ramp from 0 V (`uic`).
  Clock pins (`clock : true`) a 50 % square wave (rising at T/4, falling at 3T/4 of each cycle);
  every other input one value per cycle, changed at the cycle start = the middle of the clock's
  low phase; a combinational cell gets the same sequences. Seed 20261216 (`kSeed`): one mt19937
  gives blocks of max(16, 2^n) cycles in which each of the n random inputs' 2^n vectors appears
  equally often (seeded Fisher-Yates), so the signal probability is 0.5 exactly per input and
  per block and every joint probability is exact too; the toggle rate is measured from the
  sequences and stated. Two warm-up cycles and the ramp are not measured.
- **Rule:** stressed while max(V(d), V(s)) - V(g) > |Vth| (source = the higher channel terminal;
  |Vth| the chain's pMOS threshold at the corner, `device_facts`), s(t) linear between ngspice's
  time points, crossings interpolated; fraction = time stressed / measured window.
- **Convergence:** N cycles from 32, first N/2 against all N; N doubles until every device agrees
  to 0.01 (limit 1024 cycles, then an error naming cell and corner).
- **Class:** from the gate node's toggles (30/70 % VDD hysteresis): `clock` >= 1.5 per cycle,
  `data` fewer, `static` none.
- **Numerics:** maximum step 2 ps (1 ps moves no fraction by more than 1e-4); VSS is node 0: as a
  0 V source its branch current stopped converging at an input edge after hundreds of cycles.

Measured at TT (`taskset` on one core of a loaded 8-core machine; CPU-s of the whole command):
INVx1 32 cycles, 0.8 CPU-s; NAND2xp33 32, 1.8; DFFHQNx1 32, 12.0; DFFHQNx3 64 (after 32), 38;
DFFLQNx2 128 (after 32, 64), 80 (its slave nodes change at the falling edge, 3/4 of a cycle
from the window's ends, which the halves see for longer). All 17 cell:corner rows of `make`:
3 min 40 s wall on 2 jobs. DFFHQNx1 at TT: the clock-class pMOS whose source is the rail
(M12 gate CLK, M13) 0.503 and 0.504; the clock-class pMOS in the stacks and transmission
gates (M15, M16, M19, M20) 0.25-0.26, stressed only while the gate is low *and* the node above
is high; the data-class pMOS 0.49-0.51. NAND2xp33 with `--hold B=1`: the pMOS gated by B is
static at 0, the one gated by A 0.50. ctest `stress_signoff` (`tests/signoff/stress.sh`) runs
both and asserts: a clock-class and a data-class pMOS differ by more than 0.05, every clock-class
pMOS on the rail is within 0.5 +- 0.1 (those in a stack are listed, not bounded: see above), the
held pMOS is static at 0 and the other within 0.5 +- 0.1, the same seed gives the same report,
another seed another deck, and a cycle limit below the first run fails naming cell and corner;
GoogleTest `Stress.*`, `StressReport.*` cover the integration, crossings, class rule, sequences
and the reader.

## Latches and the scan flop (issue 15)

Three of the brief's sequential cells are rows of `cells/catalogue.lib` like the others:
**DHLx1** (positive latch, `latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }`), **DLLx1**
(negative, `enable : "!CLK"`) and **SDFHx2** (scan flop, `ff` with `next_state : "(!D * !SE) +
(!D * !SI) + (SE * !SI)"`, QN = IQN, its x2 output on its own load index 1.44..92.16 fF). Their
logic is confirmed from the netlist first (`mural logic`: the latches open on every data vector
from both stored states, follow data both ways while open and hold while closed; the scan flop
captures every D/SE/SI combination from both states, 259 windows). The arcs are derived from the
latch group (`derive_latch`, `src/cell/library.cc`; `mural list --what arcs --cell C`):

| arc | Liberty | how |
|---|---|---|
| CLK->Q | `rising_edge` (DHL) / `falling_edge` (DLL), non_unate, 4 delay tables on the shipped 7x7 index | the flop's clock-edge kind on the **opening** edge: the latch closed with the old value stored (a set-up pulse, then data moved while closed, held by `.ic`), then it opens and Q takes the new D |
| D->Q | `combinational`, positive_unate, 4 tables | the combinational kind with the enable **held open** (CLK = 1 on DHL, 0 on DLL), from a state set up and held by `.ic` like a flop's (a pulse stores D's first level, the latch opens again), not a free operating point: the open aged latch's operating point failed to converge (DLLx1 wc_10y, "trouble with node n_m0_g") |
| setup, hold of D | `setup_falling`/`hold_falling` (DHL), `setup_rising`/`hold_rising` (DLL), rise and fall constraint, shipped constraint index | new kind `LatchSetupHold` (`src/cell/latch.{hh,cc}`, `src/cell/kinds/latch_setup_hold.cc`) against the **closing** edge, below |
| min_pulse_width | on CLK: `rise_constraint` only (DHL), `fall_constraint` only (DLL), as the kit's cells | the flop's capture-pulse search on the pulse that opens and closes the latch: D = new with the latch closed, the latch opens for w and closes; Q must reach and settle at the new value, opening edge -> Q <= 1.1 x that of a relaxed (300 ps flat) pulse, and the pulse must reach the far slew threshold (the floor); worst over both data levels. The other pulse stores nothing. |

**The latch's setup and hold criterion** (the search of issue 8 unchanged: bracket, regula falsi, 0.1 ps):
one circuit per data edge holds the latch **open** with D = d0 and Q = d0 (`ff_init.sp` with a
final opening edge, `ff_arc.sp` by `.ic`); each probe moves D to d1 and closes the latch.
**Setup**: D moves `offset` before the closing edge (50 % to 50 %); pass when the latch keeps d1
(Q within 2 % of VDD of d1's rail after the closing ramp and the 20 ps charge window) and
D (50 %) -> Q (50 %, its last crossing) is at most **1.1 x** the transparent D->Q delay at a relaxed
offset (D's ramp ends 300 ps before the closing ramp starts): the flop's 10 % pushout, on the delay a
latch's setup pushes out, data to output. **Hold**: D moves `offset` after the closing edge; pass
when Q never leaves a band of **10 % of VDD** around d0's rail, from the first ramp to 2.2 x the
transparent D->Q delay after D's ramp ends. Why not a pushout: a latch's output makes no edge at its
closing edge (it already follows D), so there is no clock-to-output delay to push out; hold is judged
by the disturbance the late data edge causes, and the relaxed hold (D 300 ps after the closing ramp)
must pass it. Setup + hold is a window of positive width around the capture boundary (unit test
`Kinds.LatchSetupAndHoldAgainstTheClosingEdge`).

**The scan flop's constraints** are unconditional tables, each the **worst over the sensitising
states** of the other two inputs (`ArcSpec::states`, every assignment under which `next_state`
follows the pin): D under SE = 0 with SI = 0 and 1; SE under (D, SI) = (1, 0) and (0, 1); SI under
SE = 1 with D = 0 and 1. Every state is searched; the table keeps the larger value per point, and
`run/char/SDFHx2_*.constraint.tsv` names the state of every search and which one was kept. CLK->QN
and the pulse widths are in functional mode (SE = 0, SI = 0).

### Measured (issue 15)

`make`'s builds of the three cells (20 seeded off-grid points per table; `mural verify-build`
per build; per-cell samples in `reports/liberty/DHLx1_*`, `DLLx1_*`):

- **DHLx1** fresh and WC 1 month / 1 year / 10 years, **DLLx1** fresh and WC 10 years: every
  figure met (38 per fresh build, 25 per aged one). c-arc worst per table, over the scenarios,
  as a share of max(5 %, 2 ps): CLK->Q cell_rise 25.0 % (DHL) / 20.1 % (DLL), cell_fall 17.6 /
  16.5 %, transitions at most 4.7 %; D->Q cell_rise 33.8 / 29.7 %, cell_fall 24.1 / 26.2 %,
  transitions at most 10.3 %. Every setup, hold and pulse-width point passes at V + 1 ps and
  fails at V - 1 ps (DHL 80 of 80 per setup/hold table over four scenarios, 28 of 28 pulse
  widths; DLL 40 of 40, 14 of 14). Pin D: 0.544 fF reference, Liberty within 0.4 %.
- **Against the shipped tables (d, fresh, median):** delay and transition tables 2.1-5.5 % (DHL),
  2.1-4.4 % (DLL); constraints, |diff| / shipped CLK->Q (issue 8's bound, 10 %): DHL setup
  3.63 / 2.48 %, hold 9.84 / 3.80 %, pulse width 1.41 %; DLL setup 4.35 / 4.58 %, hold 6.60 /
  7.34 %, pulse width 1.28 % (rise / fall constraint); in ps, medians 0.6-3.8.
- **Ageing (WC):** the largest delay value grows 15.7 / 27.5 / 50.4 % at 1 month / 1 year / 10
  years on DHLx1 (median over every delay point 10.7 / 17.9 / 30.2 %), 74.0 % at 10 years on
  DLLx1; DHL's setup falls (median -3.7 ps at 10 years) and its hold rises (+6.0 ps), DLL's the
  other way (+7.2 / -5.2 ps).
- **SDFHx2:** logic 259/259 windows; the scan pins' charge (fresh, 30 ps): SE 0.80 fF (D=1 SI=0)
  and 1.05 fF (D=0 SI=1), so 1.05 is written (shipped 1.07); SI 0.55 fF (shipped 0.55);
  product and reference within 1 %.
- **STA** (`signoff_sta_latch_borrow`, fresh, 340 ps, 20 ps clock slew): DHLx1 borrows
  103.2 ps from the path r1 -> l1 and gives 101.6 ps to l1 -> l2; DLLx1 borrows 28.7 ps and gives
  17.3 ps to l2 -> r2; r2's setup slack +93.9 ps; clean log. **Yosys**: `dfflibmap` maps
  1 `$_DLATCH_P_` to DHLx1 and 1 `$_DLATCH_N_` to DLLx1, proved equivalent.
- **Planted** (CI, 8 points): latch-enable-inverted 48 of 48 values outside (Q never follows D
  with CLK low: no output edge), latch-setup-hold-swapped 31 of 32 points failing V +- 1 ps
  (make, 20 points per table: setup rise/fall, hold rise/fall pass at V + 1 ps at 13, 0, 8, 20
  and fail at V - 1 ps at 8, 20, 12, 0 of 20: every table not met); the unplanted DHLx1 and
  DLLx1 are clean controls.
- **CI**: 3451 s on 2 cores of this machine with six other jobs running (57.5 minutes; before this
  issue 2734 s): the two latches fresh add about 12 minutes.

## Milestone 2: each pMOS aged by its own stress (issue 14)

The chain from one fin to a failing path, with each transistor aged by what it actually sees:

1. **The device that ages** is the cells' own: L = 20 nm, read from the kit netlist (every one
   of its 3813 transistors; `Kit::device_length`), not the cards' default 21 nm. The Milestone 1
   sweeps, fit and playback and the threshold of eq. (1) are that device's (pmos of the kit's
   flavour; |Vth| 299.7 mV at TT, 307.4 FF, 267.2 SS; `run/device/vth.tsv` has every flavour).
2. **Stress per pMOS** (`mural stress`, above): the fraction of a seeded workload transient
   during which max(V(d), V(s)) - V(g) > |Vth|.
3. **Stress ratio** (`ageing::stress_ratio`): alpha of the condition x the device's fraction.
   Why: alpha is the fraction of operating time the block is active (powered and clocked,
   running its workload); for the rest it is power-gated, as in Rossi et al.'s setting, and no
   pMOS is stressed; while active, a device is stressed for the fraction its transient measured.
   Each pMOS gets eq. (1) at its own ratio, as a DC source in series with its gate.
4. **Fixed ratios:** eq. (1) has alpha^(1/6), so each device's dVth is the fully stressed
   device's (ratio alpha) times fraction^(1/6): at one corner the shifts of a cell keep fixed
   ratios across conditions and ages, and one scalar per condition and age (the scenario's
   `dvth_mv` in `run/device/dvth.tsv` and in each Liberty `comment`) describes them all. The
   sensitivity prediction uses exactly that (test `CellAgeing.ShiftsKeepFixedRatiosAcrossConditionsAndAges`).
   A pMOS whose gate never falls gets no shift; on DFFHQNx1 a clock-driven pMOS in a stack
   (fraction 0.25) and a data-driven one (0.50) get 114 and 128 mV at WC 10 years.
5. **Scenarios** (rows of `cells/catalogue.lib`): fresh, WC (100 C, alpha 0.75), Nom (75 C, 0.5)
   and BC (50 C, 0.25) at 1 month, 1 year and 10 years, characterised at TT; unseen points
   WC 2 years, Nom 3 years, BC 5 years (never Liberty). Table V recomputed stays the pass mark
   (69.0 mV against 70, -1.4 %); the 1/4 exponent plant still fails (83.6 mV).
6. **Prediction** (`mural sens`, the *sensitivities* row above): per table point, the value at
   the scenario's scalar s from runs at 0, h = 20 mV and 2h (each pMOS at h x fraction^(1/6)).
7. **Report** (`mural ageing` -> `run/ageing/report.md`): per cell and condition the delay
   increase against fresh as Rossi et al.'s Table III defines it, setup and hold, the shifts
   per pMOS class, and the pipeline's lifetime per condition from OpenSTA.
8. **Plant** `uniform-alpha`: DFFHQNx1 at WC 10 years with every pMOS at the condition's alpha
   (today's main before this issue), judged by the independent reference of the real scenario.

### Measured (issue 14)

From a `make` run of the pipeline's five cells at every TT scenario with 20 off-grid reference
points per table (`mural verify`: 873 figures met, none missed; `reports/ageing.md`,
`reports/sens.md`):

- **Stress fractions** (32 cycles, 64 on DFFHQNx3, 128 on DFFLQNx2; every fraction stable to
  0.01). DFFHQNx1, DFFHQNx3 and DFFLQNx2 alike: clock-driven pMOS on the rail 0.503-0.505,
  clock-driven pMOS in stacks and transmission gates 0.253-0.260, data-driven 0.491-0.511.
  Stress ratios (alpha x fraction): WC 0.377 / 0.190-0.195 / 0.368-0.383; Nom 0.252 /
  0.127-0.130 / 0.246-0.255; BC 0.126 / 0.063-0.065 / 0.123-0.128. Gates INVx1, BUFx2,
  NAND2xp33: every pMOS 0.50; NOR2xp33 its stacked pMOS 0.25.
- **Shifts** at 10 years (fully stressed / per class on DFFHQNx1): WC 143.9 mV / clock
  115-128, data 128-129 mV; Nom 101.0 / 80.3-90.0, 89.6-90.2; BC 64.5 / 51.3-57.5, 57.3-57.7.
- **Tables**: every DFFHQNx1 table at every scenario within max(5 %, 2 ps) of the independent
  reference (worst c-arc 21.2 % of the bound fresh, 24.5 % at WC 10 years, cell_fall), and
  every setup, hold and min_pulse_width point passes at V + 1 ps and fails at V - 1 ps (60
  tables of 20 points); the gates likewise.
- **Delay increase at 10 years** (Delta_wc, Rossi's Table III): DFFHQNx1 WC 49.1 %, Nom 28.1 %,
  BC 15.4 % (1 month: 15.4, 10.0, 6.0 %); setup (median change) +4.9, +2.8, +1.6 ps; hold
  -0.4 ps. The gates 50.6-62.1 % at WC, 15.5-21.3 % at BC.
- **Lifetime of the pipeline** (OpenSTA, clock 206.185 ps = 1.15 x the fresh path): WC 0.103
  years (between 1 month and 1 year), Nom 0.880 years, BC beyond 10 years (D +14.2 %).
- **Prediction** (20 points per table, unseen WC 2 years, Nom 3 years, BC 5 years): worst per
  table 33.8 % of the bound (cell_rise, WC 2 y, 5 ps / 46.08 fF), cell_fall 15.7 %,
  rise_transition 32.3 %, fall_transition 21.8 %, setup rise/fall 18.1 / 21.8 %, hold rise/fall
  18.1 / 48.1 % (hold_rising fall_constraint, WC 2 y, D 320 ps / CLK 40 ps: +1.05 ps on
  -43.7 ps); first order alone misses up to 2.5 x. Histograms: `reports/figures/sens_hist.png`.
- **Plant `uniform-alpha`** (DFFHQNx1 WC 10 years, every pMOS at alpha 0.75): caught by the
  reference of the real scenario, 55 of 160 values outside max(5 %, 2 ps), worst +8.76 %; its
  tables differ from the per-device ones by up to 9.5 % (fall_transition), 33 ps (cell_rise).
- **Cost**: a DFFHQNx1 scenario 750-900 ngspice CPU-s (2244-2261 runs; aged ones the dearer),
  a gate 3-13 CPU-s; the stress transient 2.4 (INVx1) to 99 (DFFLQNx2) CPU-s. Prediction
  (`make bench`, `reports/bench.md`; `mural sens --points 20` on an empty cache): the
  extraction at h and 2h costs 539 CPU-s, a direct run of one aged scenario at the same
  points 279 CPU-s, so the nine aged scenarios by prediction cost 539 against 2511 directly,
  4.7 x less (fresh, 263 CPU-s, is needed either way).

## Sign-off checks (ctest after the chain)

`mural verify` judges every figure from what this run wrote, against the bounds in
`src/verify/gates.hh`. The expected set comes from the catalogue, the scenarios and the
list of faults (`tests/plants/plants.list`), never from what lies in `run/`: a missing cell, table, scenario, reference,
fault or path result, or fewer points than `CHECK_POINTS`, is a miss
(`verify_refuses_incomplete_data` plants each on a copy of the run). A Liberty file and its
reference must carry the same dVth, or they are not from one run. A miss passes only when
`UNMET.md` lists its figure id.

| id | check | bound |
|---|---|---|
| a | OpenSTA reads every Liberty written (per cell and merged), no error, no warning | clean log |
| b | Yosys maps `tests/cases/pipeline_rtl.v` with each merged library (`abc -liberty`, no hand techmap); only its cells remain; proved equivalent to `pipeline.v` without `-ignore_miss_func` | clean log |
| sdf-spef | `mural spef` writes the pipeline's lumped wires (the nets and the value the SDC loads, the path deck's capacitors; 0-ohm resistors to the loads so OpenSTA annotates their pins); `sta/sdf_spef.tcl` reads it instead of `set_load`, writes SDF with `write_sdf`, and a fresh `sta` reads the SDF back: no warning, no unannotated arc, and the r1/CLK -> r2/D and worst reg-to-reg arrivals equal with SPEF, with `set_load` and through the SDF (fresh 161.517 and 164.833 ps). Planted SPEFs (2 fF on n1_2, n2_2 missing, an unknown net) must fail (`signoff_sdf_spef_planted`) | 0.01 ps |
| c-arc | every (cell, arc, table, scenario) against the independent reference at `CHECK_POINTS` seeded off-grid points (20 in make, 8 in CI), judged per table, never pooled | worst error <= max(5 %, 2 ps) |
| sense | every (cell, arc, scenario): the output edge the file claims (timing_sense; for rising_edge, that the clock's rising edge moves the output) against the edge the reference run produced | none against |
| pin | rise/fall capacitance of every input pin, every scenario, against the reference's pin charge; ratio to the shipped value reported | 5 % |
| c-path | pipeline path r1/CLK -> r2/D at transistor level against OpenSTA's arrival, fresh and WC 10 y | 10 % |
| c-period | the failing period of stage 1 found by search at transistor level (`mural period`) against OpenSTA's arrival + setup at r2/D, fresh and WC 10 y, OpenSTA's end edge and the worst of both data edges | 10 % |
| tables | every constraint table of every scenario's Liberty (setup_rising, hold_rising x rise/fall on D, min_pulse_width x rise/fall on CLK), on the shipped index, finite | present |
| c-constraint | every constraint table and scenario at `CHECK_POINTS` seeded index points (all 7 of a pulse-width table), independent decks: V + 1 ps captures within 1.1 x the relaxed CLK->QN and settles, V - 1 ps does not | every point, both sides |
| sens | every (flop, CK->Q and constraint table, unseen ageing point): the value predicted from the sensitivities at 10 and 20 mV against a direct run, `CHECK_POINTS` points per table | worst <= max(5 %, 2 ps) |
| d | fresh tables against the shipped NLDM tables at the shipped index points, median per (cell, arc, table); constraint tables: \|ours - shipped\| / shipped CLK->QN at the same clock slew (smallest load) | median <= 10 % (extracted netlists) |
| e | planted faults, each caught by values outside tolerance on its arc by its own mechanism; every cell's unplanted library is a clean control | all caught, controls clean |
| sta-latch | `sta/latch_borrow.tcl` on the home corner's fresh merged library: `tests/cases/latch_path.v` (DFFHQNx1 -> DHLx1 -> DLLx1 -> DFFHQNx1, gates between) at 340 ps, 20 ps clock slew: `report_checks` shows time borrowed at both latches and given to the next stage, every path met, hold checks on both latches' D, min_pulse_width on both CLK pins, clean log (`signoff_sta_latch_borrow`); planted (`signoff_sta_latch_planted`): the period just inside/past the borrowing limit (2 x l2's arrival -+ 0.02 ps) and r2's zero-slack period -+ 0.01 ps, latch groups removed, no setup_falling, no hold_falling, no DLL min_pulse_width, a bad related_pin | borrowing on both latches, clean log |
| yosys-latch | `yosys/map_latch.tcl`: `dfflibmap -liberty` maps `$_DLATCH_P_` onto DHLx1 and `$_DLATCH_N_` onto DLLx1 from the written library (`tests/cases/latch_rtl.v`), `abc -liberty` the logic; `read_liberty -lib` and the full `read_liberty` clean; the result proved equivalent to the RTL (`yosys/equiv_seq.tcl`, the cells from the library's latch/ff groups, no `-ignore_miss_func`; `async2sync` on both sides, Yosys has no SAT model of a latch), and one SDFHx2 proved equal to `QN <= !(SE ? SI : D)` where the sample built it (`signoff_yosys_latch_map`); planted (`signoff_yosys_latch_planted`): latch groups removed, no data_in, DLLx1 dont_use (2 x DHLx1), the two latches exchanged in the netlist, SDFHx2's SI polarity, an undriven output | clean log, proved |

Planted faults (e). The product holds no fault and no switch for one: the fixed list
`tests/plants/plants.list` names each fault, how the test plants it and the check that must
catch it, and ctest runs one test per row (`plant_<name>`, `tests/plants/run_plant.sh`). Every
plant is made on a copy: a code fault is a patch (`tests/plants/<name>.patch`, whose first lines
say it is a deliberate test bug) that `tests/signoff/planted_build.py` applies to a copy of the
source tree and builds in a copy of the build tree (only the touched files recompile); a netlist
fault is an edit of a copy of the cell's netlist (`tests/plants/netlist_plant.py`), which the
product characterises like any netlist (`mural char --netlist FILE --scope delay`); a Liberty
fault is an edit of a copy of the file the chain wrote (`tests/plants/liberty_plant.py`). The
unplanted product then judges what the copy gave: `mural judge` (values and sense against the
independent reference, or `--constraint`: the independent constraint check `mural
check-constraint --lib <copy>` at V +- 1 ps), `mural check --enable-from <copy>` for a reference
run where the copy's latch group says the latch is open. Each test writes
`run/faults/<name>.tsv`, and `mural verify --faults tests/plants/plants.list` requires every row
whose build is in the sample caught: a missing file, a file of another fault, a patch that did not
apply or a copy that did not build is a miss (`verify_refuses_incomplete_data` tries each). The
controls are the chain's own fresh libraries, judged the same way (`mural faults`,
`run/faults/controls.tsv`), all clean.

The fault tests are ctest's: `make` alone leaves `run/faults/<name>.tsv` unwritten, so the main
job's `run/report.md` (`mural report`) lists each as "no result" until `make test` has run them;
`mural verify` under ctest (`signoff_cde_figures`) runs after them.

Measured by ctest `plant_<name>` in `.ci/run` on a fresh clone of ef8ff35 (CI sample, 8 points
per arc, 2 cores, 2026-12-18; the same values as `tests/plants/run_plant.sh` on each row by hand):

| fault | cell, scenario | planted on a copy | caught by | measured |
|---|---|---|---|---|
| l2-output | DFFHQNx1 fresh | netlist: L of the output pull-up doubled (M23, the pMOS drain on the QN network) | values | 16 of 64 outside, worst +41.4 % |
| ramp-0-100 | INVx1 fresh | patch: input ramp 0-100 % = slew instead of 10-90 % | values | 9 of 48 outside, worst -11.4 % (-12.0 ps) |
| transition-x1.12 | INVx1 fresh | patch: every measured transition x 1.12 | values | 16 of 48 outside (every transition value), worst +13.0 % |
| uniform-alpha | DFFHQNx1 wc_10y | patch: every pMOS aged at the condition's alpha, not its own stress | values | 20 of 64 outside, worst +8.8 % (2.4 ps) |
| celsius-for-kelvin | (Milestone 1, TT) | patch: the corner's Celsius figure passed where the model wants kelvin | playback values and Table V, both required | playback 1639 of 4000 points outside 5 %, worst 426 %; Table V -100.0 % against 3 % |
| nbti-exponent-quarter | (unit test) | patch: the NBTI time exponent 1/4 | `Nbti.TableVPassMark` fails with its value | 83.58 mV against 70 mV, +19.4 % (3 %) |
| coarse-step | INVx1 fresh | patch: the fast decks' step cap 20 ps instead of 1 ps | `mural accuracy` values outside max(0.1 ps, 0.2 %) | 16 of 32 outside, worst fall_transition +23.9 % (9.16 ps) |
| rise-fall-swapped | INVx1 wc_10y | Liberty: cell_rise/cell_fall and the transitions swapped | values | 32 of 48 outside, worst 99.9 % |
| timing-sense-positive | INVx1 fresh | Liberty: positive_unate | sense | 16 of 16 edges against the claim |
| time-unit-1ns | DFFHQNx1 fresh | Liberty: `time_unit "1ns"` for ps values | values | 32 of 64 outside |
| cap-unit-1pf | NAND2xp33 fresh | Liberty: `capacitive_load_unit (1,pf)` for fF values | values and pins | 96 of 96 outside |
| setup-rise-fall-swapped | DFFHQNx1 fresh | Liberty: setup_rising rise_constraint and fall_constraint swapped | constraint values | 14 of 16 points not met on both sides |
| latch-enable-inverted | DHLx1 fresh | Liberty: `enable : "!CLK"` in the latch group | values against the reference run as the copy says | 48 of 48 outside (no output edge where the copy claims one) |
| latch-setup-hold-swapped | DHLx1 fresh | Liberty: setup_falling and hold_falling of D exchanged | constraint values | 31 of 32 points not met |
| scan-se-si-swapped | SDFHx2 fresh (where SDFHx2 is built: not in the CI sample) | Liberty: pins SE and SI exchanged | constraint values on SE and SI | (make) |

Measured (`make`, 20 points per arc; `reports/figures.md`): c-arc 112 of 112 entries met, the
worst at 64.7 % of its bound (NAND2xp33 B->Y cell_fall wc_10y, -3.24 %, -1.49 ps), the
characterisation nearly always a little low off the grid (bilinear interpolation under a
convex surface); at exact grid points the two agree within 0.16 %. d: every table's median
within 1.7..5.4 % of the shipped one. Pin capacitance: within -3.8..+1.4 % of the reference,
0.975..1.024 of the shipped values. c-path: +2.2 % fresh, +2.0 % WC 10 years. Lifetime of
the pipeline under WC, setup-checked: 1.341e6 s (0.042 years); its worst path (stage 2, r1 ->
XOR -> r3, arrival + setup) crosses the guard band before the first month. The issue-8 figures
(tables, c-constraint, c-period, sens, constraint d) are in the section on issue 8 above.
`mural verify` on the whole `make` run: 422 figures met, 0 missed.

Every gate is unit-tested at its edges (`tests/unit/test_gates.cc`): a case just inside and
just past each limit, on each side and kind (relative, absolute); the one past must fail.
`tests/unit/test_judge.cc` shows each mechanism catching its own fault and leaving the others
clean. `tests/unit/test_spec.cc` reads the brief (`../shared/refs/brief.md`, or
`MURAL_BRIEF=`) and compares its conditions, ages, guard band, bounds and K_lt with the
code; on the run (`MURAL_RUN`) it checks the SDC period (1.15 x the fresh path), the path
deck's wire loads, clock ramp, `.temp` and VDD against the SDC and the shipped TT header,
and the written Liberty headers against the shipped ones. The NBTI pass mark is Table V
recomputed alone (47 mV x 10^n against the printed 70 mV, 3 %): n = 1/6 gives -1.45 %, and
1/4, 1/5 and 1/7 fail it.

Yosys (`yosys/map.tcl`, each choice logged): `synth -noabc`, `dfflibmap` onto DFFHQNx1 (its
ff group), then `abc -liberty` with the written library and the script
`+strash;dch,-f;map`. The library has four combinational cells (INVx1, BUFx2, NAND2xp33,
NOR2xp33): ABC refuses fewer than three, and without a buffer its genlib reader warns and
`&nf` cannot run, hence BUFx2 in the catalogue. The default script's `scorr` and `dretime`
work on registers, which abc does not get here, and would only print "The network is
combinational". Result: 3 DFFHQNx1, 4 INVx1, 4 NAND2xp33, 1 NOR2xp33, every one a cell of
the library, proved sequentially equivalent to `pipeline.v` by `yosys/equiv.tcl` without
`-ignore_miss_func` (the library's function strings and ff group are the models). Two
inverters stay at d and q: ABC maps combinational logic only and cannot move them through
the registers, which store the inverse.

## Layout

`src/` one stage per folder (`spice`, `deck`, `kit`, `device`, `ageing`, `measure`, `cell`,
`liberty`, `check`, `verify`, `stress`, `app`); `decks/` SPICE templates; `sta/` OpenSTA Tcl and its golden self-tests;
`yosys/` mapping scripts; `tests/unit` GoogleTest; `tests/signoff` sign-off wrappers;
`tests/cases` inputs this project wrote; `reports/` short committed reports.
