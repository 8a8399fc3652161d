# ----------------------------------------------------------------------------
# Makefile  Luatic tables, benches, tests and sign-off
# ----------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -eo pipefail -c

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG ?= signoff/luatic.toml
BENCH  ?= osc
CORNER ?= tt
SAMPLES ?= 0

.PHONY: all venv tables plots layout layout-plot datasheet-plots flow jitter sim osc crossings test signoff pending check clean

all: tables

# project environment
# signoff runs the post scripts as python3 from PATH, so the environment's
# bin folder goes first for every recipe
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# sizing tables
tables: build/sizing/summary.txt

build/sizing/summary.txt: sizing/sweep.py | $(VENV)/installed
	$(PYTHON) sizing/sweep.py --out build/sizing

plots: tables venv
	$(PYTHON) sizing/plot.py --tables build/sizing --out doc/plots

# drawn core
layout: build/layout/luatic_core.gds

build/layout/luatic_core.gds: layout/luatic_core.py | $(VENV)/installed
	$(PYTHON) layout/luatic_core.py $@

# picture of the drawn core for the docs; KLayout's module lives in PYTHON_EXE
layout-plot: build/layout/luatic_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/plots/luatic_core.png

# datasheet curves
# The model bench at each locked corner and the startup bench at tt, then
# the plots from their run folders.
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_RUNS := build/datasheet

datasheet-plots: venv layout
	mkdir -p $(DATASHEET_RUNS)
	status=0; pids=""; \
	for corner in $(DATASHEET_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(DATASHEET_RUNS)/model_$$corner \
	    > $(DATASHEET_RUNS)/model_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff sim $(CONFIG) startup --corner tt --samples 0 --out $(DATASHEET_RUNS)/startup \
	  > $(DATASHEET_RUNS)/startup.log 2>&1 & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(DATASHEET_RUNS)/*.log; exit $$status
	$(PYTHON) -m luatic.plots \
	  --model $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_RUNS)/model_$(corner)/spec/model/$(corner)) \
	  --startup $(DATASHEET_RUNS)/startup/spec/startup/tt --out doc/plots

# test logic through the stock OpenROAD flow, by hand
flow: venv
	$(PYTHON) flow/run.py

# jitter estimate from .noise at each locked corner, outside CI
jitter: venv layout
	mkdir -p build/jitter
	status=0; \
	for corner in $(DATASHEET_CORNERS); do \
	  signoff sim bench/jitter.toml jitter --corner $$corner --samples 0 \
	    --out build/jitter/$$corner | tee build/jitter/$$corner.log || status=1; \
	done; \
	$(PYTHON) -m luatic.jitter plot build/jitter/tt/spec/jitter/tt build/jitter/current_tt.png || status=1; \
	exit $$status

# one bench at one corner
# mismatch samples are left out unless SAMPLES is given
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

osc: venv
	signoff sim $(CONFIG) osc --corner tt --samples 0

# crossing runs, outside CI
# Each block's shortest bench at the corners of bench/crossings.toml, the
# trim search where passives cross transistors, and the shortest half
# period (code 0, res and cap low) against the transfer pulse.
CROSSINGS := slow_cold fast_hot_low slow_rc_low fast_rc_high

crossings: venv
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
	  signoff sim bench/crossings.toml osc vi_loop vi_start ea_loop --corner $$corner \
	    --samples 0 --out build/crossings/$$corner | tee build/crossings/$$corner.log || status=1; \
	done; \
	signoff sim bench/crossings.toml trim --corner slow_rc_low,fast_rc_high \
	  --out build/crossings/trim | tee build/crossings/trim.log || status=1; \
	signoff sim signoff/luatic.toml osc --corner ff_hot --at code=0 --samples 0 \
	  --out build/crossings/code0 | tee build/crossings/code0.log || status=1; \
	exit $$status

# tests and sign-off
test: venv
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, side by side: the small ones finish while
# luatic.toml still runs. Each log records its wall time. With nothing left
# in signoff/pending the runs apply the release bars.
CONFIGS := signoff/core.toml signoff/luatic.toml
RELEASE := $(if $(shell grep -v '^[[:space:]]*\(\#\|$$\)' signoff/pending),,--release)

signoff: venv
	mkdir -p build
	pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); status=0; \
	    signoff run $$config $(RELEASE) > build/signoff-run-$$name.log 2>&1 || status=$$?; \
	    echo "sign-off wall time of $$name: $$(( $$(date +%s) - start )) s" >> build/signoff-run-$$name.log; \
	    exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-run-$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: tables layout test
	status=0; $(MAKE) signoff || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
