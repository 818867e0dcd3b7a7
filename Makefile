# quflat: cells, views and sign-off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CELLS := spgal_and2 cpo_spgal_and2 sabl_and2 sabl_xor2 saff
TIMED := spgal_and2 cpo_spgal_and2 sabl_and2 sabl_xor2 saff
CORNERS := typ_1p20V_25C slow_1p08V_125C
# the kit's cells that the cell study runs as the plain-CMOS reference
KIT_CELLS := sg13g2_and2_1 sg13g2_nand2_1 sg13g2_xor2_1

.PHONY: all cells extract lib block views signoff study mismatch test clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

cells: $(STAMP)
	$(PY) -m quflat cells

extract: cells
	signoff extract signoff/quflat.toml
	signoff extract signoff/quflat.toml $(KIT_CELLS) --out build/signoff/kit

lib: extract
	$(PY) -m quflat characterise

# copy rebuilt LEF, Liberty and Verilog over the committed views after a change
views: lib
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(TIMED); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	for corner in $(CORNERS); do cp build/lib/quflat_$$corner.lib lib/; done

# the library block, placed and routed by OpenROAD-flow-scripts with the ihp-sg13g2 platform
block: cells
	$(PY) -m quflat block
	rm -rf build/library/work
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/library/config.mk QUFLAT=$(CURDIR) \
		NUM_CORES=$$(nproc) > build/library/flow.log 2>&1 || (tail -30 build/library/flow.log; exit 1)
	@echo "library block routed, log in build/library/flow.log"

signoff: lib block
	signoff run signoff/quflat.toml
	$(PY) -m quflat study table

# the cell study on its own, every cell at both corners (signoff runs it as benches)
study: extract
	$(PY) -m quflat study cells

# NSD_E over 30 mismatch samples of each central dual-rail cell (CI runs 8)
mismatch: extract
	for cell in spgal_and2 cpo_spgal_and2 sabl_and2 sabl_xor2; do \
		signoff sim signoff/quflat.toml mismatch_$$cell --samples 30 || exit 1; done

test: $(STAMP)
	$(PY) -m pytest -q

clean:
	rm -rf build
