# ROSBIQ: `make` runs the whole filter at tt, `make test` the tests and the sign-off.

PYTHON  ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
JOBS    ?= $(shell nproc)
BENCHES := function ac im3 noise supply stability startup startup_late startup_slow startup_slow_late model tune replica comparator inverter logic flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP   := build/.deps
GDS     := $(foreach n,1 2 3,build/gds/rosbiq_biquad$(n).gds) build/gds/rosbiq_opamp.gds build/gds/rosbiq_decoder.gds
MERGED  := $(foreach n,1 2 3,build/merged/rosbiq_biquad$(n).spice)
DRAWN   := $(GDS) $(MERGED)
LOGIC   := build/logic/rosbiq_tune_ctrl.spice
CROSSINGS := ss_cold_rclow,ff_hot_lowvdd,ss_hot_rclow,ff_cold_rchigh,tt_low_hot,tt_high_cold,sf_cold_rclow,fs_cold_rclow
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_CORNERS := $(CORNERS),tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,tt_room_low,tt_room_high
RC_CORNERS := tt,tt_rc_high,tt_rc_low,tt_cold_rc,tt_hot_rc
RECORDS := records/rosbiq_records.toml
MODEL_RUN := build/model-corners/done
RECORD_FIGURES := build/group-delay/figures.json build/trim-table/figures.json build/linearity/figures.json
# numpy's own threads stay at one, beside the simulations' JOBS
RECORD_PYTHON := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON)

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all filter-tt test pytest signoff layout gds logic plots crossings vcm-window clean \
        mismatch group-delay trim-table tune-sweep linearity model

all: filter-tt

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	test -x /usr/bin/time || { apt-get update -qq && apt-get install -y -qq time; }
	mkdir -p build && touch $@

# The three drawn sections and the op-amp alone, GDS only in build/
layout: $(DRAWN)

# The drawings alone, for a planted layout fault whose extraction must not match
gds: $(GDS)

$(GDS) &: layout/*.py spice/sections.py
	$(LAYOUT_PYTHON) layout/biquad.py build/gds
	$(LAYOUT_PYTHON) layout/decoder.py build/gds

# Each section's extraction with its parallel fingers folded, which the whole filter's benches simulate
$(MERGED) &: $(GDS) spice/merge_fingers.py
	mkdir -p build/merged
	for n in 1 2 3; do \
	    signoff extract signoff/rosbiq_biquad$$n.toml rosbiq_biquad$$n --out build/signoff/extract$$n --to build/extracted; \
	    $(PYTHON) spice/merge_fingers.py build/extracted/rosbiq_biquad$$n.spice build/merged/rosbiq_biquad$$n.spice; \
	done

# The tuning logic as the kit's standard cells, from the flow's routed netlist
logic: $(LOGIC)

build/flow/rosbiq_tune_ctrl.v: rtl/rosbiq_tune_ctrl.sv $(wildcard flow/*)
	$(PYTHON) flow/flow.py --out build/flow

$(LOGIC): build/flow/rosbiq_tune_ctrl.v spice/stdcells.py
	$(PYTHON) spice/stdcells.py $< $@

# Main job: every bench once at tt, with each one's CPU time and peak memory
filter-tt: $(STAMP) $(DRAWN) $(LOGIC)
	@for bench in $(BENCHES); do \
	    echo "== $$bench, tt =="; \
	    /usr/bin/time -f "$$bench: %U s CPU, %M kB peak" \
	        signoff sim signoff/rosbiq.toml $$bench --corner tt --samples 0 --out build/tt/$$bench; \
	done
	@for bench in $(BENCHES); do cat build/tt/$$bench/spec/table.md; echo; done

# The model bench at tt: section fits, the model's own testbench and its agreement
model: $(STAMP) $(DRAWN) $(LOGIC)
	signoff sim signoff/rosbiq.toml model --corner tt --samples 0 --out build/tt/model

# Tests and sign-off. The tests and the four configurations run side by side once the
# layout is built, since the whole filter's configuration alone sets the wall time.
test: $(STAMP) $(DRAWN) $(LOGIC)
	@$(MAKE) --no-print-directory -j 2 pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(DRAWN) $(LOGIC)
	@mkdir -p build; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config =="; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

# Records outside CI, committed with the run that made them
crossings: $(STAMP) $(DRAWN) $(LOGIC)
	$(PYTHON) doc/record.py --commit > build/crossings.commit
	signoff sim crossings/rosbiq_crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 \
	    -j $(JOBS) --out build/crossings | tee build/crossings.log
	$(PYTHON) doc/record.py build/crossings "Crossings" "make crossings" build/crossings.commit > doc/crossings.md

vcm-window: $(STAMP) $(DRAWN) $(LOGIC)
	$(PYTHON) doc/record.py --commit > build/vcm-window.commit
	signoff sim signoff/rosbiq.toml ac function --corner ss_cold --samples 0 \
	    --at vcm_level=0.80,0.90 -j $(JOBS) --out build/vcm-window | tee build/vcm-window.log
	$(PYTHON) doc/record.py build/vcm-window "The vcm window at ss_cold" "make vcm-window" build/vcm-window.commit > doc/vcm-window.md

# Records of long runs. Each run's log ends with signoff sim's exit status, and the page is
# written whatever it was, so that a failure stands in the committed record.
SIM_STATUS = && echo "signoff sim exit 0" || echo "signoff sim exit $$?"

mismatch: $(STAMP) $(DRAWN) $(LOGIC)
	$(PYTHON) doc/record.py --commit > build/mismatch.commit
	{ signoff sim signoff/rosbiq.toml ac --corner tt --samples 30 -j $(JOBS) --out build/mismatch 2>&1 \
	    $(SIM_STATUS); } | tee build/mismatch.log
	$(RECORD_PYTHON) records/mismatch.py build/mismatch doc/mismatch.md --samples 30

# The model bench at the sign-off corners and at tt's ends of supply and temperature, for the
# model records. It reruns only when the model, its bench or the filter change.
$(MODEL_RUN): $(STAMP) $(DRAWN) $(LOGIC) benches/model.py model/rosbiq_filter.sv $(RECORDS) $(wildcard spice/*.spice)
	$(PYTHON) doc/record.py --commit > build/model-corners.commit
	{ signoff sim $(RECORDS) model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/model-corners 2>&1 $(SIM_STATUS); } | tee build/model-corners.log
	tail -n 1 build/model-corners.log | grep -qx "signoff sim exit 0" && touch $@ || true

group-delay: $(STAMP) $(DRAWN) $(LOGIC) $(MODEL_RUN)
	$(PYTHON) doc/record.py --commit > build/group-delay.commit
	{ signoff sim $(RECORDS) group_delay --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/group-delay 2>&1 \
	    $(SIM_STATUS); } | tee build/group-delay.log
	$(RECORD_PYTHON) records/group_delay.py build/group-delay build/model-corners doc/group-delay.md

trim-table: $(STAMP) $(DRAWN) $(LOGIC) $(MODEL_RUN)
	$(PYTHON) doc/record.py --commit > build/trim-table.commit
	{ signoff sim $(RECORDS) rc_product --corner tt,tt_rc_high,tt_rc_low --samples 0 -j $(JOBS) \
	    --out build/trim-table 2>&1 $(SIM_STATUS); } | tee build/trim-table.log
	$(RECORD_PYTHON) records/trim_table.py build/trim-table build/model-corners doc/trim-table.md --jobs $(JOBS)

tune-sweep: $(STAMP) $(DRAWN) $(LOGIC) $(MODEL_RUN) build/trim-table/figures.json
	$(PYTHON) doc/record.py --commit > build/tune-sweep.commit
	{ signoff sim $(RECORDS) rc_product --corner $(RC_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/tune-sweep 2>&1 $(SIM_STATUS); } | tee build/tune-sweep.log
	$(RECORD_PYTHON) records/tune_sweep.py build/tune-sweep build/model-corners build/trim-table/figures.json \
	    doc/tune-sweep.md --jobs $(JOBS)

linearity: $(STAMP) $(DRAWN) $(LOGIC) $(MODEL_RUN)
	$(PYTHON) doc/record.py --commit > build/linearity.commit
	{ signoff sim signoff/rosbiq.toml im3 --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/linearity 2>&1 \
	    $(SIM_STATUS); } | tee build/linearity.log
	$(RECORD_PYTHON) records/linearity.py build/linearity build/model-corners doc/linearity.md

# A plot of a record draws from that record's last run, and runs it first when there is none
$(RECORD_FIGURES):
	$(MAKE) $(word 2,$(subst /, ,$@))

# Datasheet plots: the ac bench's response and passband and the noise density at tt, the records, and the drawn section
plots: $(STAMP) $(DRAWN) $(LOGIC) $(RECORD_FIGURES)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/rosbiq.toml ac --corner tt --samples 0 --out build/tt/ac
	$(PYTHON) doc/plots/response.py build/tt/ac/spec/ac/tt "sections extracted"
	signoff sim signoff/rosbiq.toml noise --corner tt --samples 0 --out build/tt/noise
	$(PYTHON) doc/plots/noise.py build/tt/noise/spec/noise/tt "sections extracted"
	$(PYTHON) doc/plots/group_delay.py build/group-delay/figures.json
	$(PYTHON) doc/plots/trim_table.py build/trim-table/figures.json
	$(PYTHON) doc/plots/linearity.py build/linearity/figures.json
	$(LAYOUT_PYTHON) doc/plots/layout.py doc/plots/layout_filter.png $(filter build/gds/rosbiq_biquad%,$(GDS))

clean:
	rm -rf build
