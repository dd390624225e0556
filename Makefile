# DLS row cells: views, extraction, tests and sign-off.

SHELL := /bin/bash
CARGO ?= cargo
BUILD := build
CELLGEN := target/release/cellgen
ROWQA := target/release/rowqa
DLSCHAR := target/release/dlschar
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIG := signoff/dls.toml
SCHEMATICS := $(wildcard cells/*.spice)

.PHONY: all views extract characterise lib step-check char-test test rust-test bench-test lint rowqa rowqa-cases openroad-access bench second model-sets model-sets-check block block-report block-test signoff clean

# runs a command and prints how long it took
timed = start=$$SECONDS; $(1); status=$$?; echo "--- $(2): $$((SECONDS - start)) s"; exit $$status

# The sign-off's verdict must stay the last line of `make test`, so its time goes to a
# file that .ci/run prints.
STAGE_TIMES := $(BUILD)/stage_times.txt

all: views extract characterise block

$(CELLGEN): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.lock
	$(CARGO) build --release --locked -p cellgen -p geom

$(ROWQA): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.lock
	$(CARGO) build --release --locked -p rowqa

$(DLSCHAR): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.lock
	$(CARGO) build --release --locked -p dlschar

views: $(CELLGEN) tech/sky130hd.toml
	@$(call timed,$(CELLGEN) --tech tech/sky130hd.toml --out $(BUILD),cell views)

# The kit's inverter is extracted too, for dlschar's side-by-side figures.
extract: views
	@$(call timed,signoff extract $(CONFIG),extraction)
	@$(call timed,signoff extract $(CONFIG) sky130_fd_sc_hd__inv_1,extraction of the kit's inv_1)

# Liberty of both corners into build/lib, which signoff holds equal to lib/, and the Verilog
# written from the committed typical Liberty into build/verilog, held equal to cells/.
# dlschar prints its own wall time and worker count: a benchmark, not a timed test.
characterise: extract $(DLSCHAR)
	@$(call timed,$(DLSCHAR) run --out $(BUILD)/lib,characterisation)
	@$(call timed,$(DLSCHAR) verilog --lib lib/dls_tt_025C_0v40.lib --out $(BUILD)/verilog,verilog)

# Rewrites the committed views from a new characterisation: lib/, cells/*.v and reports/liberty.md.
lib: characterise
	cp $(BUILD)/lib/dls_*.lib lib/
	$(DLSCHAR) verilog --lib lib/dls_tt_025C_0v40.lib --out cells
	$(DLSCHAR) report --lib lib/dls_tt_025C_0v40.lib --lib lib/dls_ss_025C_0v36.lib \
		--reference $(BUILD)/lib/reference/reference_tt_025C_0v40.lib \
		--reference $(BUILD)/lib/reference/reference_ss_025C_0v36.lib --out reports/liberty.md

# dls_inv_1's table corners at ss again with a ten times finer step and a longer hold
step-check: extract $(DLSCHAR)
	@$(call timed,$(DLSCHAR) step-check,step check)

# the hand checks of the committed Liberty; the pulse-width check reads the thresholds that
# characterise writes beside its runs
char-test: characterise
	@$(call timed,PYTHONDONTWRITEBYTECODE=1 python3 -m unittest discover -s tests/char -v,hand checks)

rust-test:
	@$(call timed,$(CARGO) test --release --locked --workspace,rust tests)

bench-test:
	@$(call timed,python3 -m unittest discover -s tests/benches -v,bench tests)

second: extract
	@$(call timed,python3 benches/second.py,second measurement)

model-sets: extract
	@$(call timed,python3 benches/modelsets.py,model sets)

model-sets-check: extract
	@$(call timed,python3 benches/modelsets.py --check,model sets)

# Our cells must be wholly clean. The committed LEF is judged, since it is what a
# user gets. The kit's library always has findings, so its report only fails on an
# unreadable input.
rowqa: views $(ROWQA)
	@mkdir -p $(BUILD)/rowqa
	@$(call timed,$(ROWQA) check --strict --lef lef/*.lef --gds $(BUILD)/gds/*.gds \
		--json $(BUILD)/rowqa/dls.json --lyrdb $(BUILD)/rowqa/dls.lyrdb,rowqa check)
	@$(call timed,$(ROWQA) report --lef $(KIT)/lef/sky130_fd_sc_hd.lef --gds $(KIT)/gds/sky130_fd_sc_hd.gds \
		--json $(BUILD)/rowqa/sky130_fd_sc_hd.json > $(BUILD)/rowqa/sky130_fd_sc_hd.txt,rowqa report)

# Every planted case in tests/cases/rowqa must raise its rule in a patched copy of the
# project under build/rowqa_cases, where the unpatched library raises none of those rules.
rowqa-cases:
	@$(call timed,python3 benches/rowqa_cases.py,rowqa cases)

# OpenROAD's pin access and rowqa must agree on which pins can be reached, on a
# fixed set of kit cells and ours. A disagreement fails unless signoff/pending
# lists it with a reason.
openroad-access: views $(ROWQA)
	@$(call timed,PYTHONDONTWRITEBYTECODE=1 python3 -m unittest discover -s tests/openroad,openroad-access tests)
	@$(call timed,python3 scripts/openroad/access.py,openroad-access)

# Not a test: OpenROAD's pin access on the whole kit takes about seven minutes.
bench: $(ROWQA)
	PYTHONDONTWRITEBYTECODE=1 python3 scripts/openroad/bench.py

# A score, not a gate: random faults planted in copies of the library under
# build/fault_score, and how many rowqa catches. Neither `make test` nor CI runs it.
.PHONY: fault-score
fault-score: SEED ?= 1
fault-score: FAULTS ?= 30
fault-score: views $(ROWQA)
	@$(call timed,python3 benches/fault_score.py --seed $(SEED) --faults $(FAULTS),fault score)

lint: $(CELLGEN)
	$(CELLGEN) lint $(SCHEMATICS)

# The routed block: ORFS places and routes block/dls_block.v with our LEF, GDS and typical
# Liberty, in a fresh work folder under build/block, so that nothing is written under
# $(FLOW_HOME). signoff's [routed] reads the final database and GDS copied beside it.
BLOCK_WORK := $(CURDIR)/$(BUILD)/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/dls_block/base
BLOCK_CORES ?= $(shell nproc)

BLOCK_FLOW = MAKEFLAGS= PYTHONDONTWRITEBYTECODE=1 $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) > $(BUILD)/block/flow.log 2>&1 \
	|| { tail -n 40 $(BUILD)/block/flow.log; false; }

# The printed time also goes to build/block/time.txt for scripts/block_report.py. MAKEFLAGS
# is cleared so that our command-line variables never reach the flow's make.
block: views
	@rm -rf $(BLOCK_WORK) $(BUILD)/block/6_final.odb $(BUILD)/block/6_final.gds $(BUILD)/block/time.txt
	@mkdir -p $(BLOCK_WORK)
	@{ $(call timed,$(BLOCK_FLOW),routed block); } | tee $(BUILD)/block/time.txt; exit $${PIPESTATUS[0]}
	@cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BUILD)/block/

# Rewrites reports/block.md from the last `make block` and `make openroad-access`.
BLOCK_RUN ?= make block on $(shell nproc) cores
block-report:
	python3 scripts/block_report.py --run '$(BLOCK_RUN)' $(BLOCK_REPORT_ARGS)

block-test:
	@$(call timed,PYTHONDONTWRITEBYTECODE=1 python3 -m unittest discover -s tests/block -v,block report tests)

signoff: all
	@mkdir -p $(BUILD); start=$$SECONDS; signoff run $(CONFIG) -v; status=$$?; \
	echo "signoff run: $$((SECONDS - start)) s" > $(STAGE_TIMES); exit $$status

test: rust-test bench-test lint second model-sets-check step-check char-test rowqa rowqa-cases openroad-access block-test block signoff

clean:
	rm -rf $(BUILD)
