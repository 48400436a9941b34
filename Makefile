# ROSBIQ: `make` runs the whole filter at tt, `make test` the tests and the sign-off.

PYTHON  ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
JOBS    ?= $(shell nproc)
BENCHES := function ac im3 noise supply stability startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP   := build/.deps
GDS     := build/gds/rosbiq_biquad3.gds
CROSSINGS := ss_cold_rclow,ff_hot_lowvdd,ss_hot_rclow,ff_cold_rchigh,tt_low_hot,tt_high_cold

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all filter-tt test pytest signoff layout plots crossings vcm-window clean

all: filter-tt

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	test -x /usr/bin/time || { apt-get update -qq && apt-get install -y -qq time; }
	mkdir -p build && touch $@

# Drawn third section, GDS only in build/
layout: $(GDS)

$(GDS): layout/*.py spice/sections.py
	$(LAYOUT_PYTHON) layout/rosbiq_biquad3.py build/gds

# Main job: every bench once at tt, with each one's CPU time and peak memory
filter-tt: $(STAMP) $(GDS)
	@for bench in $(BENCHES); do \
	    echo "== $$bench, tt =="; \
	    /usr/bin/time -f "$$bench: %U s CPU, %M kB peak" \
	        signoff sim signoff/rosbiq.toml $$bench --corner tt --samples 0 --out build/tt/$$bench; \
	done
	@for bench in $(BENCHES); do cat build/tt/$$bench/spec/table.md; echo; done

# Tests and sign-off
test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(GDS)
	@mkdir -p build; for config in $(CONFIGS); do \
	    echo "== signoff run $$config =="; \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	done

# Records outside CI, committed with the run that made them
crossings: $(STAMP) $(GDS)
	$(PYTHON) doc/record.py --commit > build/crossings.commit
	signoff sim crossings/rosbiq_crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 \
	    -j $(JOBS) --out build/crossings | tee build/crossings.log
	$(PYTHON) doc/record.py build/crossings "Crossings" "make crossings" build/crossings.commit > doc/crossings.md

vcm-window: $(STAMP) $(GDS)
	$(PYTHON) doc/record.py --commit > build/vcm-window.commit
	signoff sim signoff/rosbiq.toml ac function --corner ss_cold --samples 0 \
	    --at vcm_level=0.80,0.90 -j $(JOBS) --out build/vcm-window | tee build/vcm-window.log
	$(PYTHON) doc/record.py build/vcm-window "The vcm window at ss_cold" "make vcm-window" build/vcm-window.commit > doc/vcm-window.md

# Datasheet plots: the ac bench's response at tt, and the drawn section
plots: $(STAMP) $(GDS)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/rosbiq.toml ac --corner tt --samples 0 --out build/tt/ac
	$(PYTHON) doc/plots/response.py build/tt/ac/spec/ac/tt "S3 extracted"
	$(LAYOUT_PYTHON) doc/plots/layout.py $(GDS) doc/plots/layout_s3.png

clean:
	rm -rf build
