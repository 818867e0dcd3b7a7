# quflat: cells, views and sign-off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
# the central cells are built and judged first; the cells that follow have Liberty files of their own
CENTRAL := spgal_and2 cpo_spgal_and2 sabl_and2 sabl_xor2 saff
NEXT := spgal_xor2 cpo_spgal_xor2 dr_buf sabl_xor3
CELLS := $(CENTRAL) $(NEXT)
LIBRARIES := quflat quflat_next
CORNERS := typ_1p20V_25C slow_1p08V_125C
# the configuration that the library block and the extraction follow
CONFIG ?= signoff/quflat.toml
# the checks of the first stage: every check of the central cells but the study, the goals and the faults
CENTRAL_CHECKS := lock,drc,abutment,lvs,pex,lef,original,routed,logic,liberty,arcs,rebuilt
# the kit's cells that the cell study runs as the plain-CMOS reference
KIT_CELLS := sg13g2_and2_1 sg13g2_nand2_1 sg13g2_xor2_1
# the multiplier's versions, each routed as a block of its own; the four flows share the cores
VERSIONS := baseline spgal cpo_spgal sabl
BLOCK_CORES ?= $(shell echo $$(( $$(nproc) / 4 > 1 ? $$(nproc) / 4 : 1 )))

.PHONY: all cells extract lib block route views signoff central next study mismatch datasheets gf16 blocks demonstrator rails block-study study-all profile test clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

cells: $(STAMP)
	$(PY) -m quflat cells

extract: cells
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS) --out build/signoff/kit

lib: extract
	$(PY) -m quflat characterise

# copy rebuilt LEF, Liberty and Verilog over the committed views after a change
views: lib
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	for library in $(LIBRARIES); do for corner in $(CORNERS); do cp build/lib/$${library}_$$corner.lib lib/; done; done

# the library block, placed and routed by OpenROAD-flow-scripts with the ihp-sg13g2 platform
block: cells route

# the block of the cells that CONFIG lists, from the cells already built
route: $(STAMP)
	$(PY) -m quflat block --config $(CONFIG)
	rm -rf build/library/work
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/library/config.mk QUFLAT=$(CURDIR) \
		NUM_CORES=$$(nproc) > build/library/flow.log 2>&1 || (tail -30 build/library/flow.log; exit 1)
	@echo "library block routed, log in build/library/flow.log"

signoff: lib block
	signoff run signoff/quflat.toml
	$(PY) -m quflat study table

# CI's first stage: the central cells alone, characterised, routed in a block of their own and judged.
# The block takes the committed views and the new GDS, so it is routed while the cells are characterised.
central: $(STAMP)
	rm -rf build
	$(PY) -m quflat cells $(CENTRAL)
	$(MAKE) route CONFIG=signoff/central.toml & routing=$$!; \
	signoff extract signoff/central.toml && \
	signoff extract signoff/central.toml $(KIT_CELLS) --out build/signoff/kit && \
	$(PY) -m quflat characterise $(CENTRAL); characterised=$$?; \
	wait $$routing; routed=$$?; [ $$characterised -eq 0 ] && [ $$routed -eq 0 ]
	signoff run signoff/central.toml --only $(CENTRAL_CHECKS)

# CI's second stage: the cells that follow, characterised while the library block of every cell is routed
next: $(STAMP)
	$(PY) -m quflat cells $(NEXT)
	$(MAKE) route CONFIG=signoff/quflat.toml & routing=$$!; \
	signoff extract signoff/quflat.toml $(NEXT) && \
	$(PY) -m quflat characterise $(NEXT); characterised=$$?; \
	wait $$routing; routed=$$?; [ $$characterised -eq 0 ] && [ $$routed -eq 0 ]

# the cell study on its own, every cell at both corners (signoff runs it as benches)
study: extract
	$(PY) -m quflat study cells

# NSD_E over 30 mismatch samples of each central dual-rail cell (CI runs 8)
mismatch: extract
	for cell in spgal_and2 cpo_spgal_and2 sabl_and2 sabl_xor2; do \
		signoff sim signoff/quflat.toml mismatch_$$cell --samples 30 || exit 1; done

# study results and supply current plots from the last signoff run of a clean tree, then the datasheets
datasheets: $(STAMP)
	$(PY) -m quflat datasheet results
	$(PY) -m quflat datasheet plots
	$(PY) -m quflat datasheet

# the GF(2^4) multiplier mapped onto sg13g2_stdcell and rewritten into each dual-rail style, every
# netlist against the model for all 256 operand pairs
gf16: $(STAMP)
	$(PY) -m quflat gf16 baseline
	$(PY) -m quflat gf16 check
	$(PY) -m quflat gf16 schematic
	$(PY) -m quflat gf16 dualrail

# the four versions placed and routed side by side (flow/gf16), from the netlists of make gf16 and the
# GDS of make cells; each flow's log and wall time go into build/gf16/blocks/VERSION
blocks: $(STAMP)
	$(MAKE) -j$(words $(VERSIONS)) $(addprefix block-,$(VERSIONS))
	$(PY) -m quflat gf16 blocks

# OpenROAD-flow-scripts' own Makefile is not safe in parallel, so each flow runs its stages with -j1
block-%:
	rm -rf build/gf16/blocks/$*
	mkdir -p build/gf16/blocks/$*
	/usr/bin/time -f %e -o build/gf16/blocks/$*/flow_seconds $(MAKE) -j1 -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/gf16/config.mk QUFLAT=$(CURDIR) VERSION=$* NUM_CORES=$(BLOCK_CORES) \
		generate_abstract > build/gf16/blocks/$*/flow.log 2>&1 || (tail -30 build/gf16/blocks/$*/flow.log; exit 1)
	@echo "$* routed in $$(tail -n 1 build/gf16/blocks/$*/flow_seconds) s, log in build/gf16/blocks/$*/flow.log"

# the multiplier's netlists, our cells' GDS, the four blocks and their sign-off: DRC and LVS against the schematics
demonstrator: gf16 cells blocks
	signoff run signoff/gf16.toml
	$(MAKE) rails

# both rails' wiring of every pair of the extracted dual-rail blocks, worst first
rails: $(STAMP)
	signoff extract signoff/gf16.toml
	$(PY) -m quflat gf16 rails

# the block study, every version at both corners on the extracted blocks: judged by signoff over the 64
# transitions of the fixed seed (signoff/gf16_study.toml, not run by CI), or outside signoff over all 256
# operand pairs
block-study: $(STAMP)
	signoff extract signoff/gf16.toml
	signoff run signoff/gf16_study.toml

study-all: $(STAMP)
	signoff extract signoff/gf16.toml
	$(PY) -m quflat blocks all

# wall and processor time of the last CI run's steps, signoff checks, benches and characterisation tasks
profile: $(STAMP)
	$(PY) -m quflat profile

test: $(STAMP)
	$(PY) -m pytest -q

clean:
	rm -rf build
