# Mural: the chain from a shifted fin to a failing STA path, driven by make.
#   make        set-up (Debian packages when missing), build, and the main job on the default kit
#   make test   everything above, then all unit tests and sign-off checks (what .ci/run calls)
# One ngspice session per process, one thread each; make -j shares the cores among them.

SHELL := /bin/bash
# A recipe that fails leaves no target behind (a half-written or failed output is never taken
# for a result by the next make).
.DELETE_ON_ERROR:
# `make` alone runs the main job: the rows file's rule below comes first, so name the goal.
.DEFAULT_GOAL := all
RUN ?= $(CURDIR)/run
KIT ?= $(PDK_ROOT)/asap7
JOBS ?= $(shell nproc)
BUILD ?= $(CURDIR)/build
MURAL := $(BUILD)/mural
# Cells, corners and scenarios are rows of cells/catalogue.lib; `mural list --what make` turns
# them into make variables (MURAL_BUILDS: cell:corner:scenario, one Liberty file each;
# MURAL_LIBSETS: corner:scenario, one merged library each; MURAL_HOME: the home corner, where
# the ageing scenarios, STA, path, period, sensitivities and plants run). Under CI, the
# catalogue's CI sample (each cell's mural_ci). Nothing here names a cell, corner or scenario.
# The catalogue is $(MURAL_CATALOGUE) when set (a copy with rows of one's own), else
# cells/catalogue.lib; every mural command make runs reads the same file.
SAMPLE ?= $(if $(CI),ci,all)
CATALOGUE ?= $(if $(MURAL_CATALOGUE),$(MURAL_CATALOGUE),$(CURDIR)/cells/catalogue.lib)
override CATALOGUE := $(abspath $(CATALOGUE))
export MURAL_CATALOGUE := $(CATALOGUE)
# One stamp per catalogue row in $(ROWDIR) (mural list --rows), rewritten only when that row
# changes: each output depends on the rows it is made from, so a changed row rebuilds what
# depends on it and nothing else.
ROWDIR := $(RUN)/rows
# The rows file of this catalogue and run folder (another catalogue or run has its own).
ROWS := $(BUILD)/rows-$(SAMPLE)-$(shell printf '%s\n%s' '$(CATALOGUE)' '$(RUN)' | sha1sum | cut -c1-12).mk
ifeq ($(filter setup build clean,$(MAKECMDGOALS)),)
include $(ROWS)
endif
# Built first, so the rows are read by the binary of these sources (after a pull, the old
# binary may not read a newer catalogue).
$(ROWS): $(CATALOGUE) $(MURAL)
	$(MAKE) build
	$(MURAL) list --what make --sample $(SAMPLE) --rows $(ROWDIR) > $@.tmp && mv $@.tmp $@
# A stamp missing from the run folder (a new run): all of them, from the catalogue.
$(ROWDIR)/%.row:
	$(MURAL) list --what make --sample $(SAMPLE) --rows $(ROWDIR) >/dev/null
# The stamps an output depends on: a cell's row, a corner's, a scenario's; ROW_GLOBAL, every
# corner and scenario row (the device facts and the thresholds loop over them).
row_cell = $(ROWDIR)/cell_$(1).row
row_corner = $(ROWDIR)/corner_$(1).row
row_scen = $(ROWDIR)/scenario_$(1).row
ROW_GLOBAL := $(foreach k,$(MURAL_CORNERS),$(call row_corner,$(k))) $(foreach s,$(MURAL_SCENARIO_ROWS),$(call row_scen,$(s)))
ROW_CELLS := $(foreach c,$(MURAL_CELLS),$(call row_cell,$(c)))
CORNER := $(MURAL_HOME)
SCENARIOS := $(MURAL_HOME_SCENARIOS)
CELLS := $(MURAL_CELLS)
# One build word cell:corner:scenario -> its parts.
b_cell = $(word 1,$(subst :, ,$(1)))
b_corner = $(word 2,$(subst :, ,$(1)))
b_scen = $(word 3,$(subst :, ,$(1)))
# Off-grid points per arc of the independent reference (each gives every table one value):
# 20 in make, 8 under CI (the brief's fixed sample). mural verify requires this many.
CHECK_POINTS ?= $(if $(CI),8,20)
# The hold-out cell added by a row of a throwaway catalogue (ctest holdout_cell_added_by_its_row).
HOLDOUT ?= $(if $(CI),AND2x2_ASAP7_75t_R,DFFHQNx2_ASAP7_75t_R)
# Milestone 1: sweeps of all six devices at the three corners (cheap) in make and CI; the fit
# and its playback on every device and corner in make, on a fixed sample under CI (n and p,
# two flavours, two corners). M1_POINTS unseen bias points per device in the playback.
comma := ,
M1_CORNERS := TT FF SS
M1_FIT_CORNERS ?= $(if $(CI),TT SS,TT FF SS)
M1_FIT_DEVICES ?= $(if $(CI),nmos_rvt$(comma)nmos_slvt$(comma)pmos_rvt$(comma)pmos_slvt,all)
M1_POINTS ?= 1000
# OpenSTA clock transition and lumped wire load per internal net (same values in the path deck).
CLOCK_SLEW_PS ?= 20
WIRE_FF ?= 1.0

# Honest reruns: every result depends on the mural binary (cmake relinks it only when a
# source changed), the deck templates and the kit's netlist, so a change to any of them
# makes `make test` characterise afresh instead of judging old outputs; and on the catalogue
# rows it is made from (the stamps above), not on the whole catalogue file.
DECKS := $(wildcard $(CURDIR)/decks/*.sp $(CURDIR)/decks/*.ctl)
KIT_NETLIST := $(KIT)/netlist/asap7sc7p5t_28_R.sp
INPUTS := $(MURAL) $(DECKS) $(KIT_NETLIST)
# make bench: points per arc (all = the shipped 7x7 index), the same for (a), (b) and (c).
BENCH_POINTS ?= all

.PHONY: all setup build chain test samples clean bench m1 figures
all: build
	$(MAKE) -j$(JOBS) chain

setup:
	@scripts/setup.sh

build: setup
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -DMURAL_RUN=$(RUN) -DMURAL_CHECK_POINTS=$(CHECK_POINTS) -DMURAL_SAMPLE=$(SAMPLE) -DMURAL_HOLDOUT=$(HOLDOUT) \
	  -DMURAL_M1_DEVICES=$(M1_FIT_DEVICES) -DMURAL_M1_CORNERS="$(subst $() ,$(comma),$(M1_FIT_CORNERS))" -DMURAL_M1_POINTS=$(M1_POINTS) >/dev/null
	cmake --build $(BUILD) -j$(JOBS)

# Built by `make build`; a chain target asked for alone builds it first.
$(MURAL):
	$(MAKE) build

chain: $(RUN)/report.md $(RUN)/sta/pipeline.spef

# ---- Milestone 1: sweeps, extraction and fit, playback, Ion/Ioff, shift, figures ----
# One worker per corner: it loads the OSDI once and parses the corner's card once.
# The sweep is run a second time to measure the cache (hits, misses, parses of a rerun).
$(RUN)/device/sweep_%.tsv: $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) sweep --run $(RUN) --kit $(KIT) --corner $*
	$(MURAL) sweep --run $(RUN) --kit $(KIT) --corner $* --rerun 1 >/dev/null
M1_SWEEPS := $(foreach c,$(M1_CORNERS),$(RUN)/device/sweep_$(c).tsv)
$(RUN)/device/ionoff.tsv: $(M1_SWEEPS) $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) ionoff --run $(RUN) --kit $(KIT)
# The fit depends on its sample, so a run asked for another sample is not judged on the old one.
M1_SAMPLE := $(RUN)/device/.sample-$(subst $(comma),-,$(M1_FIT_DEVICES))
$(M1_SAMPLE):
	mkdir -p $(@D) && rm -f $(@D)/.sample-* && touch $@
$(RUN)/device/fit_%.tsv: $(RUN)/device/sweep_%.tsv $(M1_SAMPLE) $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) fit --run $(RUN) --kit $(KIT) --corner $* --devices $(M1_FIT_DEVICES)
$(RUN)/device/playback_%.tsv: $(RUN)/device/fit_%.tsv $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) playback --run $(RUN) --kit $(KIT) --corner $* --points $(M1_POINTS)
$(RUN)/device/shift_TT.tsv: $(RUN)/device/fit_TT.tsv $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) shift --run $(RUN) --kit $(KIT) --corner TT --devices pmos_rvt --shift-mv 37
M1_PLAYBACKS := $(foreach c,$(M1_FIT_CORNERS),$(RUN)/device/playback_$(c).tsv)
# Named here, the fits and sweeps are targets in their own right, not intermediate files make deletes.
M1_FITS := $(foreach c,$(M1_FIT_CORNERS),$(RUN)/device/fit_$(c).tsv)
M1 := $(M1_SWEEPS) $(M1_FITS) $(RUN)/device/ionoff.tsv $(M1_PLAYBACKS) $(RUN)/device/shift_TT.tsv
m1: $(M1)

# make figures: matplotlib draws the run's own results into run/figures.
figures: $(RUN)/figures/playback_hist.png $(RUN)/figures/sens_hist.png
$(RUN)/figures/playback_hist.png: $(M1_PLAYBACKS) scripts/figures.py
	/usr/bin/python3 scripts/figures.py $(RUN) $(RUN)/figures

$(RUN)/device/dvth.tsv: $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) device --run $(RUN) --kit $(KIT)

# The ready netlists of every cell: rewritten when the list of cells changes (a cell's other rows
# do not change its netlist), an order-only prerequisite of the cells' outputs.
$(RUN)/kit/.done: $(INPUTS) $(ROWDIR)/cells.row
	$(MURAL) kit --run $(RUN) --kit $(KIT) && touch $@

# Each cell's logic from its transistor netlist by simulation, at each corner it is built at
# (mural logic, src/logic): against the catalogue's function / ff, and the shipped library's.
define LOGIC_RULE
$(RUN)/logic/$(subst :,_,$(1)).tsv: $(INPUTS) $(call row_cell,$(word 1,$(subst :, ,$(1)))) $(call row_corner,$(word 2,$(subst :, ,$(1))))
	$(MURAL) logic --run $(RUN) --kit $(KIT) --cell $(word 1,$(subst :, ,$(1))) --corner $(word 2,$(subst :, ,$(1)))
endef
$(foreach p,$(MURAL_CELLCORNERS),$(eval $(call LOGIC_RULE,$(p))))
LOGIC := $(foreach p,$(MURAL_CELLCORNERS),$(RUN)/logic/$(subst :,_,$(p)).tsv)

# Each pMOS's stressed fraction from a seeded workload transient, at each corner the cell is built
# at (mural stress, src/stress): DIR/stress/<cell>_<corner>.tsv, .md and the deck .sp.
define STRESS_RULE
$(RUN)/stress/$(subst :,_,$(1)).tsv: $(RUN)/logic/$(subst :,_,$(1)).tsv $(RUN)/device/dvth.tsv $(INPUTS) $(call row_cell,$(word 1,$(subst :, ,$(1)))) $(call row_corner,$(word 2,$(subst :, ,$(1)))) | $(RUN)/kit/.done
	$(MURAL) stress --run $(RUN) --kit $(KIT) --cell $(word 1,$(subst :, ,$(1))) --corner $(word 2,$(subst :, ,$(1)))
endef
$(foreach p,$(MURAL_CELLCORNERS),$(eval $(call STRESS_RULE,$(p))))
STRESS := $(foreach p,$(MURAL_CELLCORNERS),$(RUN)/stress/$(subst :,_,$(p)).tsv)

# The rows a build is made from: its cell's, its corner's and its scenario's.
b_rows = $(call row_cell,$(call b_cell,$(1))) $(call row_corner,$(call b_corner,$(1))) $(call row_scen,$(call b_scen,$(1)))
# An aged build shifts each pMOS by its own stress: the cell's stress report at that corner.
b_stress = $(if $(filter fresh,$(call b_scen,$(1))),,$(RUN)/stress/$(call b_cell,$(1))_$(call b_corner,$(1)).tsv)
# One Liberty file per cell, corner and scenario (each build row).
define CHAR_RULE
$(RUN)/char/$(call b_cell,$(1))_$(call b_corner,$(1))_$(call b_scen,$(1)).lib: $(RUN)/logic/$(call b_cell,$(1))_$(call b_corner,$(1)).tsv $(RUN)/device/dvth.tsv $(call b_stress,$(1)) $(INPUTS) $(call b_rows,$(1)) | $(RUN)/kit/.done
	$(MURAL) char --run $(RUN) --kit $(KIT) --cell $(call b_cell,$(1)) --corner $(call b_corner,$(1)) --scenario $(call b_scen,$(1))
endef
$(foreach b,$(MURAL_BUILDS),$(eval $(call CHAR_RULE,$(b))))

# The independent reference of each build (decks/check_*.sp, ngspice's meas).
# It depends on the point count, so a run asked for more points is not judged on fewer.
$(RUN)/check/.points-$(CHECK_POINTS):
	mkdir -p $(@D) && rm -f $(@D)/.points-* && touch $@
define CHECK_RULE
$(RUN)/check/$(call b_cell,$(1))_$(call b_corner,$(1))_$(call b_scen,$(1)).tsv: $(RUN)/logic/$(call b_cell,$(1))_$(call b_corner,$(1)).tsv $(RUN)/device/dvth.tsv $(RUN)/check/.points-$(CHECK_POINTS) $(call b_stress,$(1)) $(INPUTS) $(call b_rows,$(1)) | $(RUN)/kit/.done
	$(MURAL) check --run $(RUN) --kit $(KIT) --cell $(call b_cell,$(1)) --corner $(call b_corner,$(1)) --scenario $(call b_scen,$(1)) --points $(CHECK_POINTS)
endef
$(foreach b,$(MURAL_BUILDS),$(eval $(call CHECK_RULE,$(b))))
CHECKS := $(foreach b,$(MURAL_BUILDS),$(RUN)/check/$(call b_cell,$(b))_$(call b_corner,$(b))_$(call b_scen,$(b)).tsv)

# The independent check of every sequential cell's setup, hold and min_pulse_width values in the
# Liberty char wrote, at V +- 1 ps (decks/check_constraint*.sp, decks/check_latch*.sp for a
# latch, decks/check_mpw*.sp): MURAL_FLOP_BUILDS are the builds of every cell with a ff or latch
# group, i.e. every build with constraint arcs.
define CCHECK_RULE
$(RUN)/check/$(call b_cell,$(1))_$(call b_corner,$(1))_$(call b_scen,$(1)).constraint.tsv: $(RUN)/char/$(call b_cell,$(1))_$(call b_corner,$(1))_$(call b_scen,$(1)).lib $(RUN)/check/.points-$(CHECK_POINTS) $(INPUTS) $(call b_rows,$(1))
	$(MURAL) check-constraint --run $(RUN) --kit $(KIT) --cell $(call b_cell,$(1)) --corner $(call b_corner,$(1)) --scenario $(call b_scen,$(1)) --points $(CHECK_POINTS)
endef
$(foreach b,$(MURAL_FLOP_BUILDS),$(eval $(call CCHECK_RULE,$(b))))
CCHECKS := $(foreach b,$(MURAL_FLOP_BUILDS),$(RUN)/check/$(call b_cell,$(b))_$(call b_corner,$(b))_$(call b_scen,$(b)).constraint.tsv)
# make merges them into one library per corner and scenario (each of MURAL_LIBSETS).
define MERGE_RULE
$(RUN)/lib/mural_$(subst :,_,$(1)).lib: $(foreach c,$(MURAL_LIBCELLS_$(subst :,_,$(1))),$(RUN)/char/$(c)_$(subst :,_,$(1)).lib) $(ROWDIR)/libset_$(subst :,_,$(1))-$(SAMPLE).row
	$(MURAL) merge --run $(RUN) --corner $(word 1,$(subst :, ,$(1))) --scenario $(word 2,$(subst :, ,$(1))) --sample $(SAMPLE)
endef
$(foreach s,$(MURAL_LIBSETS),$(eval $(call MERGE_RULE,$(s))))

LIBS := $(foreach s,$(MURAL_LIBSETS),$(RUN)/lib/mural_$(subst :,_,$(s)).lib)

$(RUN)/sta/paths.txt: $(LIBS) tests/cases/pipeline.v sta/lifetime.tcl
	MURAL=$(MURAL) MURAL_SAMPLE=$(SAMPLE) MURAL_WIRE_FF=$(WIRE_FF) tests/signoff/sta_lifetime.sh $(RUN)/lib $(RUN)/sta $(CLOCK_SLEW_PS)

# The lumped wires as SPEF (the same nets and value as the SDC's set_load), read back by
# tests/signoff/sdf_spef.sh against set_load; OpenSTA writes the SDF there.
$(RUN)/sta/pipeline.spef: tests/cases/pipeline.v $(MURAL)
	$(MURAL) spef --netlist tests/cases/pipeline.v --wire-ff $(WIRE_FF) --out $@

$(RUN)/path/path.tsv: $(RUN)/sta/paths.txt tests/cases/pipeline.v $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) path --run $(RUN) --kit $(KIT) --paths $< --wire-ff $(WIRE_FF)

# The failing clock period of stage 1 by search at transistor level (src/app/period.cc).
$(RUN)/path/period.tsv: $(RUN)/sta/paths.txt tests/cases/pipeline.v $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) period --run $(RUN) --kit $(KIT) --paths $< --wire-ff $(WIRE_FF)

# The controls of figure e: each cell's own fresh library judged as the planted copies are. The
# planted faults themselves (tests/plants/plants.list) are ctest's: each a test that plants on a
# copy (tests/plants/run_plant.sh) and writes $(RUN)/faults/<name>.tsv.
$(RUN)/faults/controls.tsv: $(LIBS) $(CHECKS) $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) faults --run $(RUN) --sample $(SAMPLE)

# Issue 8, item 8: the flop's aged CK->Q, setup and hold predicted from sensitivities at small
# shifts, against direct runs at the unseen ageing points (Nom 1 y, BC 10 y), CHECK_POINTS
# points per table. After the fresh characterisation, whose cached runs it reuses.
# The cells are the catalogue's mural_sens rows.
define SENS_RULE
$(RUN)/sens/$(1)_$(CORNER).tsv: $(RUN)/device/dvth.tsv $(RUN)/check/.points-$(CHECK_POINTS) $(RUN)/char/$(1)_$(CORNER)_fresh.lib $(RUN)/stress/$(1)_$(CORNER).tsv $(INPUTS) $(call row_cell,$(1)) $(ROW_GLOBAL) | $(RUN)/kit/.done
	$(MURAL) sens --run $(RUN) --kit $(KIT) --cell $(1) --points $(CHECK_POINTS) --sample $(SAMPLE)
endef
$(foreach c,$(MURAL_SENS_CELLS),$(eval $(call SENS_RULE,$(c))))
SENS := $(foreach c,$(MURAL_SENS_CELLS),$(RUN)/sens/$(c)_$(CORNER).tsv)
$(RUN)/figures/sens_hist.png: $(SENS) scripts/figures.py
	/usr/bin/python3 scripts/figures.py --sens $(RUN) $(RUN)/figures

# Issue 14, item 6: per cell and condition, the delay increase against fresh, the shifts per
# pMOS class and the pipeline's lifetime per condition.
$(RUN)/ageing/report.md: $(LIBS) $(RUN)/sta/paths.txt $(RUN)/device/dvth.tsv $(INPUTS) $(ROW_GLOBAL)
	$(MURAL) ageing --run $(RUN) --sample $(SAMPLE)

$(RUN)/report.md: $(ROW_GLOBAL) $(ROW_CELLS) $(RUN)/ageing/report.md $(STRESS) $(LOGIC) $(RUN)/path/path.tsv $(RUN)/path/period.tsv $(RUN)/faults/controls.tsv $(CHECKS) $(CCHECKS) $(M1) $(RUN)/figures/playback_hist.png $(SENS) $(RUN)/figures/sens_hist.png
	$(MURAL) report --run $(RUN) --unmet UNMET.md --faults tests/plants/plants.list --points $(CHECK_POINTS) --sample $(SAMPLE) --report $@ \
	  --m1-devices $(M1_FIT_DEVICES) --m1-corners $(subst $() ,$(comma),$(M1_FIT_CORNERS)) --m1-points $(M1_POINTS)
	@echo "report: $@"

# Tests: unit tests and sign-off checks, all under ctest (figures judged by mural verify).
test: all
	cd $(BUILD) && ctest --output-on-failure -j$(JOBS)

# Issue 5's benchmark: CPU-seconds per point three ways and the accuracy of the fast decks on
# every point of the shipped index; writes reports/bench.md. Not a timed test: CI only runs
# it on two points (ctest bench_runs_two_points).
# Issue 21: the constraint searches of every flop and latch built at the home corner, fresh (their
# mural char runs first when missing): per table the simulations per point against main's before.
BENCH_CONSTRAINT_CELLS := $(foreach b,$(filter %:$(MURAL_HOME):fresh,$(MURAL_FLOP_BUILDS)),$(call b_cell,$(b)))
bench: build $(foreach c,$(BENCH_CONSTRAINT_CELLS),$(RUN)/char/$(c)_$(MURAL_HOME)_fresh.lib)
	MURAL_MAIN_RUN=$(RUN) MURAL_HOME=$(MURAL_HOME) MURAL_CONSTRAINT_CELLS="$(BENCH_CONSTRAINT_CELLS)" \
	  scripts/bench.sh $(MURAL) $(RUN)/bench-report $(KIT) $(BENCH_POINTS) reports/bench.md $(MURAL_BENCH_CELLS)

clean:
	rm -rf $(BUILD) $(RUN)

# Refresh the committed samples: the merged libraries and the figures report (small text).
samples: chain
	mkdir -p reports/liberty
	cp $(LIBS) reports/liberty/
	cp $(RUN)/report.md reports/figures.md
