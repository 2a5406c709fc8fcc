# ----------------------------------------------------------------------------
# Makefile  simulation, tests and sign-off of the boost biquad
# ----------------------------------------------------------------------------
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

CONFIG  ?= signoff/boost_biquad.toml
BENCH   ?= ac
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# Every script, and every bench that signoff starts with python3, runs from
# this environment, so the system's Python is never changed.
VENV     := build/venv
VENV_OK  := $(VENV)/.installed
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: venv test sim signoff clean

venv: $(VENV_OK)

$(VENV_OK): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# unit tests of the measurement code, the model and the benches; the trim's
# tests simulate the drawn core as extracted, so the layout comes first
test: $(VENV_OK) layout
	python3 -m pytest -q tests

# one bench at one corner, while designing
sim: $(VENV_OK)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff: $(VENV_OK)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
.PHONY: blocks crossings

# every block alone at the five corners and six tune currents
blocks: $(VENV_OK)
	python3 benches/blocks/run.py

# the crossings of the ranges, run once outside CI
crossings: $(VENV_OK)
	python3 benches/blocks/run.py --crossings

# ----------------------------------------------------------------------------
# layout of the drawn core
# ----------------------------------------------------------------------------
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3
CORE_NETLIST := build/extracted/ota34_core.selft.spice

.PHONY: layout layout_png

# GDS, then Magic's netlist with selft=0 on every npn13G2, which
# signoff/ota34_core.toml simulates. A layout that fails LVS leaves no netlist.
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/ota34_core.py
	rm -f $(CORE_NETLIST)
	signoff extract signoff/ota34_core.toml ota34_core -D netlist= --out build/signoff/ota34_core_extract \
	  && sed 's/ npn13g2 .*/& selft=0/' build/extracted/ota34_core.spice > $(CORE_NETLIST) \
	  || echo "layout: ota34_core does not match its schematic, so $(CORE_NETLIST) is not written"

# picture for the documents
layout_png:
	$(PYTHON_EXE) layout/ota34_core_png.py

# ----------------------------------------------------------------------------
# datasheet plots
# ----------------------------------------------------------------------------
PLOTS   := build/plots
CORNERS := tt slow_cold slow_hot fast_cold fast_hot

.PHONY: plots

# Nominal psrr at every corner, three runs at once; the other plots read the
# last 'make signoff'. signoff sim is no sign-off and its status is not the
# figures', so plots.py fails on any figure that a run did not leave.
plots: $(VENV_OK)
	rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	for corner in $(CORNERS); do echo $$corner; done | \
	  xargs -P 3 -I CORNER sh -c 'signoff sim $(CONFIG) psrr --corner CORNER --samples 0 \
	    --out $(PLOTS)/psrr_CORNER > $(PLOTS)/psrr_CORNER.log 2>&1; true'
	python3 doc/plots.py --runs $(PLOTS) --out doc

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Each writes build/records/SWEEP/CORNER/SWEEP.txt; a failed point is
# written there too and fails the target.
.PHONY: f0_temp thd_sweep eye_codes

# f0 from -20 to 85 C with itune held at its 27 C trim
f0_temp: $(VENV_OK) layout
	python3 benches/records/records.py f0_temp --corner $(CORNER)

# THD at code 7 against amplitude at 50 MHz and against frequency at full scale
thd_sweep: $(VENV_OK) layout
	python3 benches/records/records.py thd --corner $(CORNER)

# the model's eye opening at every code
eye_codes: $(VENV_OK) layout
	python3 benches/records/records.py eye --corner $(CORNER)
