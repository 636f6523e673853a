PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := primitives opamp lpf

.PHONY: setup cells tables test unit checks signoff $(addprefix signoff-,$(CONFIGS)) clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e .
	touch $@

cells: setup
	$(PY) -m porvane.build cells/primitives.toml
	$(PY) -m porvane.amplifier.opamp cells/opamp.toml build/spice

# Rebuilt only when missing or when its fingerprint differs from the generator's and the kit's
tables: setup
	$(PY) -m porvane.amplifier.gmid build build/gmid/gmid.csv

unit: tables
	$(PY) -m pytest -q

checks: cells
	$(PY) -m porvane.checks rings build/gds
	$(PY) -m porvane.checks dummies build/gds
	$(PY) -m porvane.checks centroids build/gds
	$(PY) -m porvane.checks orientation build/gds
	$(PY) -m porvane.checks shields build/gds

# Each configuration runs whole; make -j3 runs the three side by side
$(addprefix signoff-,$(CONFIGS)): signoff-%: cells
	signoff run signoff/$*.toml

signoff: $(addprefix signoff-,$(CONFIGS))

test: unit checks
	$(MAKE) -k -j3 signoff

clean:
	rm -rf build
