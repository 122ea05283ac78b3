# project root and the values read from the package
HVST_ROOT := $(abspath $(PLATFORM_DIR)/../..)
HVST_PYTHON ?= $(HVST_ROOT)/build/venv/bin/python
export PDK_ROOT ?= /opt/pdk

HVST_CELLS := $(shell cd $(HVST_ROOT) && $(HVST_PYTHON) -m hvst.cells)
$(if $(HVST_CELLS),,$(error $(HVST_PYTHON) -m hvst.cells listed no cells))
HVST_TAP_DISTANCE := $(shell cd $(HVST_ROOT) && $(HVST_PYTHON) -m hvst.platform tap-distance)
$(if $(HVST_TAP_DISTANCE),,$(error $(HVST_PYTHON) -m hvst.platform gave no tap distance))
export HVST_TAP_DISTANCE

# libraries
export TECH_LEF ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF ?= $(HVST_ROOT)/lef/hvst.lef
export TYP_LIB_FILES ?= $(HVST_ROOT)/lib/hvst_typ_3p30V_25C.lib
export SLOW_LIB_FILES ?= $(HVST_ROOT)/lib/hvst_slow_3p00V_125C.lib
export FAST_LIB_FILES ?= $(HVST_ROOT)/lib/hvst_fast_3p60V_m40C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES ?= $(foreach cell,$(HVST_CELLS),$(HVST_ROOT)/build/gds/$(cell).gds)

# layer RC of the kit's process, by reference to ORFS's ihp-sg13g2 files
export LAYER_PARASITICS_FILE ?= $(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl

# cells the flow may insert
export TIEHI_CELL_AND_PORT ?= hvst_tie_1 HI
export TIELO_CELL_AND_PORT ?= hvst_tie_1 LO
export MIN_BUF_CELL_AND_PORTS ?= hvst_buf_1 A X
export ABC_DRIVER_CELL ?= hvst_buf_1
export FILL_CELLS ?= hvst_fill_1
export TAP_CELL_NAME ?= hvst_tap_1

# the central cells share one function, so the resizer could swap one
# topology for another; it may use none of them
HVST_CENTRAL := $(shell cd $(HVST_ROOT) && $(HVST_PYTHON) -m hvst.cells --role central)
$(if $(HVST_CENTRAL),,$(error $(HVST_PYTHON) -m hvst.cells --role central listed no cells))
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
