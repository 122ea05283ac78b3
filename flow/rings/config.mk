HVST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = rings
export DESIGN_NICKNAME = rings

# the platform is the project's own; PLATFORM must not name ORFS's
# ihp-sg13g2, whose layer map the GDS merge would then take
export PLATFORM = hvst
export PLATFORM_DIR = $(HVST_ROOT)/flow/platform

export SYNTH_NETLIST_FILES = $(HVST_ROOT)/flow/rings/rings.v
export SDC_FILE = $(HVST_ROOT)/flow/rings/rings.sdc
export POST_SYNTH_TCL = $(HVST_ROOT)/flow/rings/dont_touch.tcl

# a core of 22 rows by 313 sites (150.24 by 147.84 um), the plan's size;
# the cells and taps fill 53% of it, and every pin of hvst_gm9_1 keeps an
# access point; the margin of 13.44 um is a whole number of both track pitches
export DIE_AREA = 0 0 177.12 174.72
export CORE_AREA = 13.44 13.44 163.68 161.28
export PLACE_DENSITY = 0.6

# the block has no clock tree
export SKIP_CTS_REPAIR_TIMING = 1
