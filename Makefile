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

.PHONY: all rtl sar-test sim test

all: rtl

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

test: rtl $(VENV)/ready
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
