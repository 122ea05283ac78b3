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

# a core of 24 rows by 345 sites (165.60 by 161.28 um): the central cells
# fill 40% of it, taps and row cells about 6% more, which leaves Metal2 over
# hvst_gm9_1 to the router; the margin of 13.44 um is two rows, which the
# floorplan requires, and a whole number of both track pitches
export DIE_AREA = 0 0 192.48 188.16
export CORE_AREA = 13.44 13.44 179.04 174.72
export PLACE_DENSITY = 0.6

# the block has no clock tree
export SKIP_CTS_REPAIR_TIMING = 1
