# OpenROAD-flow-scripts settings of the GF(2^4) multiplier's blocks; QUFLAT is the project's root and
# VERSION one of baseline, spgal, cpo_spgal and sabl
export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = gf16_$(VERSION)
export WORK_HOME = $(QUFLAT)/build/gf16/blocks/$(VERSION)
export SDC_FILE = $(QUFLAT)/flow/gf16/$(if $(filter spgal cpo_spgal,$(VERSION)),adiabatic,$(VERSION)).sdc

ifeq ($(VERSION),baseline)
export DESIGN_NAME = gf16_mul
export VERILOG_FILES = $(QUFLAT)/build/gf16/baseline.v
else
export DESIGN_NAME = gf16_mul_$(VERSION)
export VERILOG_FILES = $(QUFLAT)/build/gf16/dualrail/gf16_mul_$(VERSION).v
export ADDITIONAL_LEFS = $(sort $(wildcard $(QUFLAT)/cells/*/*.lef))
export ADDITIONAL_LIBS = $(wildcard $(QUFLAT)/lib/quflat_typ_1p20V_25C.lib $(QUFLAT)/lib/quflat_next_typ_1p20V_25C.lib)
# the platform reads only its own typical Liberty, so ours is added here
export LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(sort $(wildcard $(QUFLAT)/build/gds/*.gds))
endif

# The smallest die that routes cleanly, the same for every version. The core sits on the site and row
# grid, and the platform's power ring takes 16.5 um around it. Its TopMetal straps need 53.6 um of core
# each way, so 15 rows at least, which leave the baseline 31% of the core and CPO-SPGAL 72%. The ring
# keeps 2.2 um or more from the die's edge, because the pins' Metal3 routes fight its via stacks for
# many detailed route iterations when it comes closer.
export DIE_AREA = 0 0 96 95
export CORE_AREA = 19.68 18.9 77.28 75.6
export PLACE_DENSITY = $(if $(filter cpo_spgal,$(VERSION)),0.8,0.6)

# decap cells break M1.b beside our rails and are in no schematic, so the rows take fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The schematic is the netlist as written, so nothing is buffered, resized or removed, and the clock,
# power-clock and discharge nets reach their pins without a tree.
export DONT_BUFFER_PORTS = 1
export POST_PDN_TCL = $(QUFLAT)/flow/gf16/dont_touch.tcl
export PRE_CTS_TCL = $(QUFLAT)/flow/gf16/clock_nets.tcl

# Nothing moves after the global route's pin access, so the detailed route reuses it. Pin access takes
# most of the flow's time (44 to 152 s of the global route on one thread), and a second pass doubles it.
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1
