# ==========================================================================
# Makefile  build and test targets
# ==========================================================================

BUILD   := build
SAR     := rtl/sar_cal.sv rtl/sar_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
VENV    := $(BUILD)/venv

# The benches' post scripts call python3, so the virtual environment goes
# first on the path of every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl layout sar-test sim test crossings

all: rtl layout

# ------------------------------------------------------------
# ---- Python environment ----
# ------------------------------------------------------------

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------
# ---- d_cosim library ----
# ------------------------------------------------------------

# vlnggen names its library after the first argument that ends in .v and
# would otherwise write ".so", so the wrapper is copied under that name.
# ngspice exits 0 even when vlnggen fails, so the library is tested for.
rtl: $(BUILD)/sar_cosim.so

$(BUILD)/sar_cosim.so: $(SAR)
	mkdir -p $(BUILD)
	rm -rf $(BUILD)/sar_cosim_obj_dir $@
	cp rtl/sar_cosim.sv $(BUILD)/sar_cosim.v
	cd $(BUILD) && ngspice vlnggen -- --top-module sar_cosim sar_cosim.v $(CURDIR)/rtl/sar_cal.sv
	test -f $@

# ------------------------------------------------------------
# ---- Core layout ----
# ------------------------------------------------------------

# The layout script needs the klayout module, which the interpreter of the
# PDK tools has (PYTHON_EXE), not the virtual environment.
LAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout: $(BUILD)/gds/core.gds

$(BUILD)/gds/core.gds: layout/core.py layout/devices.tcl
	$(LAYOUT_PYTHON) layout/core.py

doc/core_layout.png: $(BUILD)/gds/core.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py

# ------------------------------------------------------------
# ---- Logic bench ----
# ------------------------------------------------------------

sar-test: $(SAR) rtl/tb_sar_cal.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/tb_sar_cal.vvp rtl/sar_cal.sv rtl/tb_sar_cal.sv
	vvp -n $(BUILD)/tb_sar_cal.vvp

# ------------------------------------------------------------
# ---- Calibration and sign-off ----
# ------------------------------------------------------------

sim: rtl $(VENV)/ready
	signoff sim signoff/aldquad.toml cal --corner tt

test: rtl layout $(VENV)/ready
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ------------------------------------------------------------
# ---- Crossings (outside CI) ----
# ------------------------------------------------------------

# Each block's shortest bench, and the calibration for the code margin, at
# the corners of benches/crossings.toml. signoff sim exits non-zero when a
# row misses or a run fails; that is recorded in the run's file and the
# others go on. The summary is build/crossings/summary.txt.
CROSSING_CORNERS := cold_low_rc hot_high_rc fast_high_rc slow_low_rc
CROSSING_BENCHES := xloop ddcc_range ddcc_transfer startup trim comparator cal
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(bench).$(corner).txt))

crossings: rtl $(VENV)/ready
	rm -rf $(BUILD)/crossings
	$(MAKE) -j4 $(CROSSING_RUNS)
	cat $(CROSSING_RUNS) > $(BUILD)/crossings/summary.txt

$(BUILD)/crossings/%.txt:
	mkdir -p $(BUILD)/crossings
	signoff sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) \
	    --out $(BUILD)/crossings/$* > $@.log 2>&1 || echo "signoff sim exited with $$?" >> $@.log
	grep -E "^[a-z_]+ [a-z_]+: |^row |exited with|rror" $@.log > $@ || echo "$* printed no figure" > $@
