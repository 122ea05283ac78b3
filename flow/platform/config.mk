# the repository holding this platform; the cell lists and the tap distance
# are static, so loading the platform needs neither the project's Python nor
# its environment
HVST_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
export PDK_ROOT ?= /opt/pdk

include $(PLATFORM_DIR)/cells.mk
export HVST_TAP_DISTANCE HVST_CENTRAL

# libraries
export TECH_LEF ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF ?= $(HVST_ROOT)/lef/hvst.lef
export TYP_LIB_FILES ?= $(HVST_ROOT)/lib/hvst_typ_3p30V_25C.lib
export SLOW_LIB_FILES ?= $(HVST_ROOT)/lib/hvst_slow_3p00V_125C.lib
export FAST_LIB_FILES ?= $(HVST_ROOT)/lib/hvst_fast_3p60V_m40C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)

# the GDS is built, not committed: make gds in the repository writes it
export GDS_FILES ?= $(foreach cell,$(HVST_CELLS),$(HVST_ROOT)/build/gds/$(cell).gds)
HVST_MISSING_GDS := $(filter-out $(wildcard $(GDS_FILES)),$(GDS_FILES))
$(if $(HVST_MISSING_GDS),$(error hvst platform: no $(firstword $(HVST_MISSING_GDS)); run make gds in $(HVST_ROOT) first))

# layer RC of the kit's process, by reference to ORFS's ihp-sg13g2 files;
# the cells use the kit's metal stack, so its OpenRCX rules serve the
# extraction of a routed block
export LAYER_PARASITICS_FILE ?= $(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
export RCX_RULES ?= $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

# sign-off views: the cells' schematics, and the kit's own DRC deck under
# the names that ORFS's make drc passes
export CDL_FILE ?= $(PLATFORM_DIR)/hvst.cdl
export KLAYOUT_DRC_FILE ?= $(PLATFORM_DIR)/drc.drc

# cells the flow may insert
export TIEHI_CELL_AND_PORT ?= hvst_tie_1 HI
export TIELO_CELL_AND_PORT ?= hvst_tie_1 LO
export MIN_BUF_CELL_AND_PORTS ?= hvst_buf_1 A X
export ABC_DRIVER_CELL ?= hvst_buf_1
# the load of a gate in synthesis: two inputs of hvst_inv_1 (6.0 fF each in
# the typical Liberty), as ORFS's ihp-sg13g2 takes two of sg13g2_inv_1
export ABC_LOAD_IN_FF ?= 12
export FILL_CELLS ?= hvst_fill_1
export TAP_CELL_NAME ?= hvst_tap_1

# one hvst_tie_1 gives both HI and LO, and repair_tie_fanout would give every
# load its own copy with one output unused, so ties stay as the netlist has them
export SKIP_REPAIR_TIE_FANOUT ?= 1

# the central cells share one function, so the resizer could swap one
# topology for another; it may use none of them
export DONT_USE_CELLS ?= $(HVST_CENTRAL)

# floorplan
export PLACE_SITE ?= hvst_site
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export HVST_STRAP_WIDTH ?= 1.2
export HVST_STRAP_SPACING ?= 1.2
export HVST_STRAP_PITCH ?= 38.4
export HVST_STRAP_OFFSET ?= 9.6
export IO_PLACER_H ?= Metal3
export IO_PLACER_V ?= Metal2

# place and route
export PLACE_DENSITY ?= 0.6
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export ROUTING_LAYER_ADJUSTMENT ?= 0.05

# power analysis
export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

# GDS merge
export KLAYOUT_TECH_FILE ?= $(PLATFORM_DIR)/hvst.lyt
