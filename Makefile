# ------------------------------------------------------------------------------------------------------------
# Makefile  arkquadpll benches, tests and sign-off
# ------------------------------------------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/arkquadpll.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
BENCHES := ring startup divider bias pfd pump div78 buffer

.PHONY: all venv loop model plant-cases benches crossings quad-split supply-step test signoff pending lock-plot noise-plot rtl-lint cocotb flow clean

all: test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole transistor loop at one corner
loop: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

# model bench at one corner and divider mode (cc or fallback), with the figures of one ratio
MODE     ?= cc
RATIO    ?= 8
MODELCCM  = $(if $(filter fallback,$(MODE)),0,$(if $(filter cc,$(MODE)),1,$(error MODE must be cc or fallback)))
MODELRUN  = build/signoff/model-$(CORNER)-$(MODE)
model: venv
	@signoff sim $(CONFIG) model --corner $(CORNER) --at ccm=$(MODELCCM) -j 1 --out $(MODELRUN); status=$$?; \
	echo "ratio $(RATIO):"; grep -h "_r$(RATIO)_\|^ratio $(RATIO) " $(MODELRUN)/spec/model/*/command.log; exit $$status

# the model's parameters at each corner with CCM = 1, for the logic's cocotb bench
# signoff sim exits non-zero on a missed row too, so the copy itself fails when the run wrote no parameters.
plant-cases: venv
	@set -e; for corner in tt ss ff; do \
	  rm -rf build/signoff/plant-$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --at ccm=1 -j 1 --out build/signoff/plant-$$corner || true; \
	  $(PYTHON) -m benches.model --case build/signoff/plant-$$corner/spec/model/*/params.json \
	    tests/cases/plant_$$corner.json make plant-cases; \
	done

# block decks at one corner
benches: venv
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER); done

# block benches at the corner crossings, outside CI; the table goes into the datasheet
CROSS_JOBS ?= 3
crossings: venv
	$(PYTHON) -m benches.crossings doc/crossings_table.rst $(CROSS_JOBS)

# quad bench split by block at ss, outside CI; the table in doc/quad_split.rst holds every mode run so far
# signoff sim exits non-zero on a missed row too, so the table itself fails when the run wrote no split.
SPLITRUN = build/signoff/quad-split-$(MODE)
quad-split: venv
	@QUAD_SPLIT=1 signoff sim $(CONFIG) quad --corner ss --at ccm=$(MODELCCM) -j 1 --out $(SPLITRUN) || true
	@head=$$(git rev-parse --short HEAD); set -- ; \
	for mode in cc fallback; do \
	  for csv in build/signoff/quad-split-$$mode/spec/quad/*/quad_split.csv; do \
	    [ -f $$csv ] && set -- "$$@" "$$mode=$$csv:the quad bench with QUAD_SPLIT=1 at ss, $$mode mode, commit $$head"; \
	  done; \
	done; \
	$(PYTHON) -m benches.quad --table doc/quad_split.rst "$$@"

# locked transistor loop at tt with VDD stepped up, against the model, outside CI
# signoff sim exits non-zero because this run prints none of the loop bench's rows, so the table and the plot
# fail instead when the run wrote no edge errors.
STEPRUN    := build/signoff/supply-step/spec/loop/tt
STEPCOMMIT := $(shell git rev-parse --short HEAD)
supply-step: venv
	@rm -rf build/signoff/supply-step
	-ARKQUADPLL_LOOP_RUN=supply-step signoff sim $(CONFIG) loop --corner tt -j 1 --out build/signoff/supply-step
	$(PYTHON) doc/plot_supply_step.py $(STEPRUN) doc/supply_step.rst doc/supply_step_tt.png \
	  "make supply-step at commit $(STEPCOMMIT)"

# unit tests, then the whole sign-off
test: venv
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory signoff

signoff: venv
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# lock transient and step pictures from the last make loop run at tt
LOCKRUN ?= build/signoff/arkquadpll.sim.loop/spec/loop/tt
lock-plot: venv
	$(PYTHON) doc/plot_lock.py $(LOCKRUN)/errors.csv doc/lock_tt.png
	$(PYTHON) doc/plot_step.py $(LOCKRUN)/step.csv doc/step_tt.png tt

# phase noise by source from the last make model at ss
NOISEMODE ?= cc
NOISERUN  ?= build/signoff/model-ss-$(NOISEMODE)/spec/model/ss_ccm_$(if $(filter fallback,$(NOISEMODE)),0,1).0
noise-plot: venv
	$(PYTHON) doc/plot_noise.py $(NOISERUN)/noise.json doc/noise_ss_$(NOISEMODE).png "make model CORNER=ss MODE=$(NOISEMODE)"

# control logic: lint and synthesis check, then the cocotb bench around the model
RTL := rtl/sync2.sv rtl/edge_meter.sv rtl/ctrl.sv
rtl-lint:
	verilator --lint-only -Wall --top-module ctrl $(RTL)
	yosys -q -p "read_slang $(RTL) --top ctrl; synth -top ctrl"

cocotb: venv
	signoff sim $(CONFIG) logic --corner tt -j 1

# logic through the stock OpenROAD flow, its figures, and the routed picture from its GDS
flow: venv
	$(PYTHON) -m benches.flow
	$${PYTHON_EXE:-python3} flow/picture.py build/flow/results/asap7/arkquadpll_ctrl/base/6_final.gds doc/flow_layout.png

clean:
	rm -rf build
