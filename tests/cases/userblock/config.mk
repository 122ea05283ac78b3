# a user's design on the hvst platform, as make userblock runs it from a copy
# of this folder outside the repository; HVST_HOME names the repository
HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
$(if $(HVST_HOME),,$(error HVST_HOME is not set; name the hvst repository, whose make gds has run))

export DESIGN_NAME = userblock
export DESIGN_NICKNAME = userblock

export PLATFORM = hvst
export PLATFORM_DIR = $(HVST_HOME)/flow/platform

export SYNTH_NETLIST_FILES = $(HERE)/userblock.v
export SDC_FILE = $(HERE)/userblock.sdc
export POST_SYNTH_TCL = $(PLATFORM_DIR)/dont_touch_central.tcl

# a core of 7 rows by 98 sites (47.04 by 47.04 um) from (13.44, 13.44);
# every edge lies on both the 0.48 um and the 0.42 um tracks
export DIE_AREA = 0 0 73.92 73.92
export CORE_AREA = 13.44 13.44 60.48 60.48

# the block has no clock tree
export SKIP_CTS_REPAIR_TIMING = 1
