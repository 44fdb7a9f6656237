# gravel build and sign-off

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG ?= signoff/bandgap.toml

.PHONY: all venv gds layout test signoff clean

all: signoff

# virtual environment with the pinned packages
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# cell layouts alone, and with the layout check
gds: venv
	$(PY) -m gravel draw bandgap

layout: venv
	$(PY) -m gravel layout bandgap

test: layout
	$(PY) -m pytest -q

# the whole sign-off run, then the open items
signoff: layout
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
