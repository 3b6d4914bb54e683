# Mural: the chain from a shifted fin to a failing STA path, driven by make.
#   make        set-up (Debian packages when missing), build, and the main job on the default kit
#   make test   everything above, then all unit tests and sign-off checks (what .ci/run calls)
# One ngspice session per process, one thread each; make -j shares the cores among them.

SHELL := /bin/bash
RUN ?= $(CURDIR)/run
KIT ?= $(PDK_ROOT)/asap7
JOBS ?= $(shell nproc)
BUILD ?= $(CURDIR)/build
MURAL := $(BUILD)/mural
CORNER := TT
CELLS := INVx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R
SCENARIOS := fresh wc_1mo wc_1y wc_10y
VALIDATE ?= 4
# OpenSTA clock transition and lumped wire load per internal net (same values in the path deck).
CLOCK_SLEW_PS ?= 20
WIRE_FF ?= 1.0

.PHONY: all setup build chain test samples clean
all: setup
	$(MAKE) -j$(JOBS) chain

setup:
	@scripts/setup.sh

build: setup
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -DMURAL_RUN=$(RUN) >/dev/null
	cmake --build $(BUILD) -j$(JOBS)

$(MURAL): build

chain: $(RUN)/report.md

$(RUN)/device/dvth.tsv: | build
	$(MURAL) device --run $(RUN) --kit $(KIT)

$(RUN)/kit/.done: | build
	$(MURAL) kit --run $(RUN) --kit $(KIT) && touch $@

# One Liberty file per cell, corner and scenario.
define CHAR_RULE
$(RUN)/char/$(1)_$(CORNER)_$(2).lib: $(RUN)/device/dvth.tsv $(RUN)/kit/.done
	$(MURAL) char --run $(RUN) --kit $(KIT) --cell $(1) --scenario $(2) --validate $(VALIDATE)
endef
$(foreach c,$(CELLS),$(foreach s,$(SCENARIOS),$(eval $(call CHAR_RULE,$(c),$(s)))))

# make merges them into one library per scenario.
define MERGE_RULE
$(RUN)/lib/mural_$(CORNER)_$(1).lib: $(foreach c,$(CELLS),$(RUN)/char/$(c)_$(CORNER)_$(1).lib)
	$(MURAL) merge --run $(RUN) --scenario $(1)
endef
$(foreach s,$(SCENARIOS),$(eval $(call MERGE_RULE,$(s))))

LIBS := $(foreach s,$(SCENARIOS),$(RUN)/lib/mural_$(CORNER)_$(s).lib)

$(RUN)/sta/paths.txt: $(LIBS)
	MURAL_WIRE_FF=$(WIRE_FF) tests/signoff/sta_lifetime.sh $(RUN)/lib $(RUN)/sta $(CLOCK_SLEW_PS)

$(RUN)/path/path.tsv: $(RUN)/sta/paths.txt
	$(MURAL) path --run $(RUN) --kit $(KIT) --paths $< --wire-ff $(WIRE_FF)

$(RUN)/faults/faults.tsv: $(foreach c,$(CELLS),$(RUN)/char/$(c)_$(CORNER)_fresh.lib)
	$(MURAL) faults --run $(RUN) --kit $(KIT) --validate $(VALIDATE)

$(RUN)/report.md: $(RUN)/path/path.tsv $(RUN)/faults/faults.tsv
	$(MURAL) verify --run $(RUN) --unmet UNMET.md --report $@ || true
	@echo "report: $@"

# Tests: unit tests and sign-off checks, all under ctest (figures judged by mural verify).
test: all
	cd $(BUILD) && ctest --output-on-failure -j$(JOBS)

clean:
	rm -rf $(BUILD) $(RUN)

# Refresh the committed samples: the merged libraries and the figures report (small text).
samples: chain
	mkdir -p reports/liberty
	cp $(LIBS) reports/liberty/
	cp $(RUN)/report.md reports/issue2-figures.md
