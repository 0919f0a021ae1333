CONFIG := signoff/ldo.toml
ROW_BENCHES := stability dc dropout load_step psrr iq noise startup
SIGNOFF := signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical check test signoff layout rules review plots crossings clean

all: typical

# PYTHON ENVIRONMENT
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TYPICAL CORNER
typical: layout
	@mkdir -p build
	@rm -f build/typical.md
	@for bench in $(ROW_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/typical.$$bench.log 2>&1 || { cat build/typical.$$bench.log; exit 1; }; \
	  tail -n +3 build/signoff/ldo.sim.$$bench/spec/table.md >> build/typical.md; \
	done
	@printf '| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n' | cat - build/typical.md

# TESTS AND SIGN-OFF
check: test signoff

test: $(VENV)/installed
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout rules
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)

# LAYOUT RULES
rules: layout
	$(PYTHON) layout/rules.py build/layout/core.gds

# DESIGN-REVIEW RUNS
review: layout
	@mkdir -p build/review
	@for corner in tt ss_cold ff_hot ss_hot; do \
	  for load in 1e-4 5e-2; do \
	    $(SIGNOFF) sim $(CONFIG) open_loop --corner $$corner --at iload=$$load > build/review/open_loop.$$corner.$$load.log 2>&1; \
	    grep '^open_loop' build/review/open_loop.$$corner.$$load.log; \
	  done; \
	  $(SIGNOFF) sim $(CONFIG) buffer --corner $$corner > build/review/buffer.$$corner.log 2>&1; grep '^buffer' build/review/buffer.$$corner.log; \
	  $(SIGNOFF) sim $(CONFIG) bias --corner $$corner > build/review/bias.$$corner.log 2>&1; grep '^bias' build/review/bias.$$corner.log; \
	done

# LAYOUT
# The kit's PCell library preprocesses its modules into fixed names under the
# temporary folder and deletes them after import, so two copies of the project
# drawing at once (fault builds run side by side) race for the same files.
# Each copy therefore draws with a temporary folder of its own.
layout: $(VENV)/installed
	@mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON) layout/core.py

# DATASHEET PLOTS
# PLOT_RUN is the spec folder of a finished sign-off run, and PLOT_LABEL names that run on every figure.
PLOT_RUN ?= build/signoff/ldo/spec
PLOT_LABEL ?= local run, commit $(shell git rev-parse --short HEAD)
PLOT_OPTIONS ?=

plots: layout
	PYTHONPATH=. $(PYTHON) scripts/plot_curves.py --spec $(PLOT_RUN) --run "$(PLOT_LABEL)" $(PLOT_OPTIONS)
	$(PYTHON) layout/plot.py

clean:
	rm -rf build

# CROSSINGS OF THE RANGES
crossings: $(VENV)/installed
	@mkdir -p build/crossings
	$(PYTHON) scripts/crossings.py | tee build/crossings/results.txt
