# ============================================================================
# Makefile   Build, views, tests and sign-off of Figlio
# ============================================================================

KIT     ?= sky130
VENV    := .venv
PACKAGES = numpy scipy jinja2 klayout matplotlib pytest

# The tool runs from this tree, so a planted fault in a copy runs patched code.
PY := $(or $(wildcard $(VENV)/bin/python),$(PYTHON_EXE),python3)
RUN := PYTHONPATH=src $(PY) -m figlio

.PHONY: ldo venv gmid cells views layout size test test-primitives signoff clean

ldo: venv gmid views signoff

# The package is installed too, so that .venv/bin/figlio works; every build
# still runs the tool through $(RUN), from this tree.
venv:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	$(VENV)/bin/pip install --quiet --no-deps -e .

gmid:
	$(RUN) gmid --kit $(KIT) --corner all

cells:
	$(RUN) cells --kit $(KIT) --spec signoff/cells_$(KIT).limits.toml

views:
	$(RUN) views --kit $(KIT)

layout:
	$(RUN) layout --kit $(KIT)

# reads spec/values.csv of the latest signoff run or sim for its ratios
size:
	$(RUN) size --kit $(KIT)

test:
	PYTHONPATH=src $(PY) -m pytest -q tests

test-primitives:
	PYTHONPATH=src $(PY) -m pytest -q tests/test_primitives.py

signoff:
	signoff run signoff/cells_$(KIT).toml
	signoff run signoff/ldo_$(KIT).toml

clean:
	rm -rf build spec
