# ROSBIQ: `make` runs the whole filter at tt, `make test` the tests and the sign-off.

PYTHON  ?= python3
BENCHES := function ac im3 noise supply stability startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP   := build/.deps

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all filter-tt test pytest signoff plots clean

all: filter-tt

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# Main job
filter-tt: $(STAMP)
	@for bench in $(BENCHES); do \
	    echo "== $$bench, tt =="; \
	    signoff sim signoff/rosbiq.toml $$bench --corner tt --samples 0; \
	done
	@for bench in $(BENCHES); do cat build/signoff/rosbiq.sim.$$bench/spec/table.md; echo; done

# Tests and sign-off
test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; for config in $(CONFIGS); do \
	    echo "== signoff run $$config =="; \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	done

# Datasheet plot from the main job's ac run
plots: $(STAMP)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/response.py tt

clean:
	rm -rf build
