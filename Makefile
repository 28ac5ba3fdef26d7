# teatouchlock build and run targets
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/teatouchlock.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim test loop signoff pending clean

all: setup cosim

setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

cosim: build/cosim/logic_cosim.so

build/cosim/logic_cosim.so: scripts/build_cosim.sh $(wildcard rtl/*.sv) $(wildcard benches/cosim/*.sv)
	bash scripts/build_cosim.sh build/cosim

test: setup
	$(VPY) -m pytest -q tests

# whole loop at tt: trim, both cold wakes, lock time and densities
loop: setup cosim
	signoff sim $(CONFIG) loop --corner tt

signoff: setup cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
