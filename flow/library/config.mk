# OpenROAD-flow-scripts settings of the library block; QUFLAT is the project's root
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = library_block
export DESIGN_NICKNAME = library
export WORK_HOME = $(QUFLAT)/build/library/work

export VERILOG_FILES = $(QUFLAT)/build/library/library_block.v
export SDC_FILE = $(QUFLAT)/flow/library/constraint.sdc
export ADDITIONAL_LEFS = $(sort $(wildcard $(QUFLAT)/cells/*/*.lef))
export ADDITIONAL_LIBS = $(wildcard $(QUFLAT)/lib/quflat_typ_1p20V_25C.lib $(QUFLAT)/lib/quflat_next_typ_1p20V_25C.lib)
# the platform reads only its own typical Liberty, so ours is added here
export LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(sort $(wildcard $(QUFLAT)/build/gds/*.gds))

# the platform's power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# decap cells break M1.b beside the rails, so the rows are filled with fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the power clocks and discharge nets reach their cells unbuffered
export POST_FLOORPLAN_TCL = $(QUFLAT)/flow/library/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
