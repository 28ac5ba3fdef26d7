# teatouchlock build and run targets
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/teatouchlock.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim layout extract layout-png test loop long-wake crossed crossed-supply step ramp scan flow logic plots signoff pending clean

all: setup cosim layout extract

setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

cosim: build/cosim/logic_cosim.so

build/cosim/logic_cosim.so: scripts/build_cosim.sh $(wildcard rtl/*.sv) $(wildcard benches/cosim/*.sv)
	bash scripts/build_cosim.sh build/cosim

# drawn core, one klayout.db script a block, GDS under build/gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := comparator pair finedac

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT_PYTHON) layout/$*.py $@

# Magic's extraction of each drawn block, and the same netlist with its parallel
# fingers merged, which the whole-loop configuration simulates
extract: layout
	for cell in $(DRAWN); do \
	  signoff extract signoff/core.toml $$cell || exit 1; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# layout pictures for doc/, generated from the built GDS
layout-png: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; done

test: setup
	$(VPY) -m pytest -q tests

# whole loop at tt: trim, both cold wakes, lock time and densities
loop: setup cosim extract
	signoff sim $(CONFIG) loop --corner tt

# the 1 ms record at tt (about three hours of one core): the lock row's window
# against the settled word of the same wake and the model's; results in build/long_wake
long-wake: setup cosim extract
	signoff sim benches/long_wake.toml long_wake --corner tt --out build/long_wake

# each block's shortest bench at the crossed corners, outside CI; table in build/crossed/results.md
crossed: setup cosim layout extract
	$(VPY) scripts/crossed.py

# the supply corners alone: split supplies and ss at 1.32 V and -20 C
crossed-supply: setup cosim layout extract
	$(VPY) scripts/crossed.py --supply

# a locked loop's response to a touch (inductance 0.4 % down, 48 kHz up) in the model
step: setup
	mkdir -p build/step
	$(VPY) model/loop_model.py --step 0.4 48 | tee build/step/results.txt

# the reading while a finger ramps the frequency by 48 kHz (density 0.3 to 0.5 at 240 kHz) in the model
ramp: setup
	mkdir -p build/ramp
	$(VPY) model/noise_model.py --ramp-ms 20 50 100 200 | tee build/ramp/results.txt

# the model's lock grid with densities in steps of 0.005, for the rate of wakes that fall back to the search
scan: setup
	mkdir -p build/scan
	$(VPY) model/loop_model.py --densities 161 | tee build/scan/results.txt

# the logic's benches and the OpenROAD flow of the logic, into build/
logic: setup
	$(VPY) benches/logic.py --out build/logic

flow:
	signoff sim $(CONFIG) flow -j 2 --out build/flow

# datasheet plots from signoff runs of steps (three corners), loop and model
# (STEPS_LOGS, WAKE_DIR and MODEL_DIR name them); matplotlib goes into the venv only here
plots: setup
	$(VPY) -m pip install --quiet --disable-pip-version-check matplotlib
	$(VPY) scripts/datasheet_plots.py --steps $(STEPS_LOGS) --wake $(WAKE_DIR) --model $(MODEL_DIR)

signoff: setup cosim extract
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
