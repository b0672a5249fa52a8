# ------------------------------------------------------------------------------------------------------------
# Makefile  arkquadpll benches, tests and sign-off
# ------------------------------------------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/arkquadpll.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
BENCHES := ring divider bias pfd pump div78 buffer

.PHONY: all venv loop benches test signoff pending lock-plot rtl-lint cocotb clean

all: test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole transistor loop at one corner
loop: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

# block decks at one corner
benches: venv
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER); done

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

# control logic: lint and synthesis check, then the cocotb bench around the model
RTL := rtl/sync2.sv rtl/edge_meter.sv rtl/ctrl.sv
rtl-lint:
	verilator --lint-only -Wall --top-module ctrl $(RTL)
	yosys -q -p "read_slang $(RTL) --top ctrl; synth -top ctrl"

cocotb: venv
	signoff sim $(CONFIG) logic --corner tt -j 1

clean:
	rm -rf build
