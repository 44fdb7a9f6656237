# gravel build and sign-off

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG ?= signoff/bandgap.toml
LUT := build/lut/manifest.json
LUT_SOURCES := $(wildcard gravel/lut/*.py) gravel/spice.py gravel/kit.py gravel/card.py
STUDY := build/studies/bandgap_model/results.json
STUDY_SOURCES := $(wildcard gravel/bandgap/*.py) gravel/templates/core_bench.sp.j2 \
	gravel/templates/bandgap_model.rst.j2 specs/bandgap.toml signoff/pending

.PHONY: all venv lut study study-doc emit views gds layout test signoff extracted clean

# Delete a target whose recipe fails, so that a failed study leaves no results.json behind.
.DELETE_ON_ERROR:

all: signoff

# virtual environment with the pinned packages
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# gm/ID tables, NPN, resistor and mismatch sweeps
$(LUT): $(LUT_SOURCES) $(VENV)/.installed
	$(PY) -m gravel lut build --devices nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt,ss,ff,sf,fs --temps -40,27,125

lut: $(LUT)

# sympy bandgap model against the core study bench
$(STUDY): $(STUDY_SOURCES) $(LUT)
	$(PY) -m gravel study bandgap-model --out build/studies/bandgap_model \
		--doc build/studies/bandgap_model/bandgap_model.rst

study: $(STUDY)

# rewrite the committed study page
study-doc: $(LUT)
	$(PY) -m gravel study bandgap-model --out build/studies/bandgap_model --doc doc/bandgap_model.rst

# netlist and benches from the design point, into build/emit/
emit: venv
	$(PY) -m gravel emit bandgap --netlist --benches --out build/emit

# rewrite the committed cells/ and benches/ copies
views: venv
	$(PY) -m gravel emit bandgap --netlist --benches

# cell layouts alone, and with the layout check
gds: venv
	$(PY) -m gravel draw bandgap

layout: venv
	$(PY) -m gravel layout bandgap

test: layout emit lut study
	$(PY) -m pytest -q

# the whole sign-off run, then the open items
signoff: layout emit
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# every bench at tt on the renamed, flattened copy of the cell, against the last sign-off run
extracted: venv
	$(PY) -m pytest -q -s -m extracted tests/test_bandgap_extracted.py

clean:
	rm -rf build
