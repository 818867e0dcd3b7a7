# quflat: cells, views and sign-off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CELLS := spgal_and2 sabl_and2

.PHONY: all cells views signoff test clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

cells: $(STAMP)
	$(PY) -m quflat cells

# copy rebuilt LEF over the committed views after a layout change
views: cells
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

signoff: cells
	signoff run signoff/quflat.toml

test: $(STAMP)
	$(PY) -m pytest -q

clean:
	rm -rf build
