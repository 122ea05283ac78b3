PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow

# the cell table of hvst/cells.py, read with the system python before the venv exists
CELLS := $(shell $(PYTHON) -m hvst.cells)
CENTRAL := $(shell $(PYTHON) -m hvst.cells --role central)
ROW := $(shell $(PYTHON) -m hvst.cells --role row)
$(if $(CELLS),,$(error $(PYTHON) -m hvst.cells listed no cells))
$(if $(CENTRAL),,$(error $(PYTHON) -m hvst.cells --role central listed no cells))
$(if $(ROW),,$(error $(PYTHON) -m hvst.cells --role row listed no cells))
PACKAGE := $(wildcard hvst/*.py)
GDS := $(CELLS:%=build/gds/%.gds)

stage = @start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv gds views template density trial test extract count fo4 fo4-check context context-check sizing sizing-summary sizing-check orders orders-check datasheets datasheets-check lib block antennas block-picture study study-check segments segments-check signoff check clean
.DELETE_ON_ERROR:

all: gds build/lef/hvst.lef build/verilog/hvst.v

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(GDS)

build/gds/%.gds: layout/cells/%.py cells/%.spice $(PACKAGE) $(VENV)/.done
	$(PY) -m hvst.layout $* layout/cells/$*.py cells/$*.spice $@

build/lef/hvst.lef: $(GDS) $(CELLS:%=cells/%.spice) $(PACKAGE) $(VENV)/.done
	$(PY) -m hvst.lef $@ $(CELLS)

build/verilog/hvst.v: $(CELLS:%=cells/%.spice) $(wildcard lib/hvst_typ_3p30V_25C.lib) $(PACKAGE) $(VENV)/.done
	$(PY) -m hvst.verilog $@

# copy the rebuilt views over the committed ones; the Verilog delays come
# from the committed typical Liberty, so it is copied first
views: build/lef/hvst.lef
	@if [ -z "$(wildcard build/lib/hvst_*.lib)" ]; then echo "error: no Liberty in build/lib to copy; run make lib first" >&2; exit 1; fi
	@if [ ! -f build/lib/liberty.csv ]; then echo "error: no build/lib/liberty.csv beside the Liberty; run make lib first" >&2; exit 1; fi
	cp build/lef/hvst.lef lef/hvst.lef
	mkdir -p lib && cp build/lib/hvst_*.lib lib/
	cp build/lib/liberty.csv reports/liberty.csv
	$(MAKE) --no-print-directory build/verilog/hvst.v
	cp build/verilog/hvst.v verilog/hvst.v

# Liberty of every cell at the corners of the limits file, from the extracted
# netlists, and build/lib/liberty.csv with the run's commit and each file's hash
lib: extract
	$(PY) -m hvst.characterise --command "make lib"

extract: gds
	signoff extract signoff/hvst.toml $(CENTRAL) $(ROW)

count: extract
	$(PY) -m hvst.count $(CENTRAL) $(ROW)

# FO4 delay and input capacitance of hvst_inv_1 beside the kit's sg13g2_inv_1, each
# on its own extraction, and hvst_inv_1 against its typical Liberty
fo4: gds
	signoff extract signoff/hvst.toml hvst_inv_1 sg13g2_inv_1
	$(PY) -m hvst.fo4 --command "make fo4"

fo4-check: gds
	signoff extract signoff/hvst.toml hvst_inv_1 sg13g2_inv_1
	$(PY) -m hvst.fo4 --out build/fo4/fo4.csv --command "make fo4-check"

# the context row: hvst_nand2_1 at 3.3 V beside the kit's sg13g2_nand2_1 at 1.2 V,
# each on its own extraction, and the rerun against the committed table
context: gds
	signoff extract signoff/hvst.toml hvst_nand2_1 sg13g2_nand2_1
	$(PY) -m hvst.context --command "make context"

context-check: gds
	signoff extract signoff/hvst.toml hvst_nand2_1 sg13g2_nand2_1
	$(PY) -m hvst.context --folder build/context --out build/context/context.csv --compare reports/context.csv \
		--command "make context-check"

template: $(VENV)/.done
	$(PY) -m hvst.template

# area, Activ share and Metal2 tracks of the built cells and of four kit cells
density: gds
	$(PY) -m hvst.density

# the row-height trial, outside CI: every cell at 14, 15 and 16 tracks and the
# cells of TRIAL_REFERENCE at 18, each judged by signoff's drawn checks
TRIAL_REFERENCE ?= 301c0f5
trial: $(VENV)/.done
	$(PY) -m hvst.trial --reference $(TRIAL_REFERENCE) -j 4 14 15 16

# the full sweep of the weak inverters, outside CI
sizing: $(VENV)/.done
	$(PY) -m hvst.sizing sweep --command "make sizing"
	$(PY) -m hvst.sizing summary

sizing-summary: $(VENV)/.done
	$(PY) -m hvst.sizing summary

sizing-check: $(VENV)/.done
	$(PY) -m hvst.sizing check

# every input order of the central cells after extraction, with the supply figures
orders: extract
	$(PY) -m hvst.orders --command "make orders"

orders-check: $(VENV)/.done
	$(PY) -m hvst.orders --out build/orders/orders.csv --command "make orders-check"

# the rings block, placed and routed by ORFS on the project's platform
BLOCK_WORK := $(CURDIR)/build/rings
BLOCK_RESULTS := $(BLOCK_WORK)/results/hvst/rings/base
ORFS := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/rings/config.mk \
	WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(shell nproc) HVST_PYTHON=$(CURDIR)/$(PY)

flow/rings/rings.v: $(CELLS:%=cells/%.spice) $(PACKAGE) $(VENV)/.done
	$(PY) -m hvst.rings write $@

# ORFS does not see a change of the cells' views, so every run starts afresh
block: gds flow/rings/rings.v $(VENV)/.done
	rm -rf $(addprefix $(BLOCK_WORK)/,objects logs reports results)
	$(call stage,$(ORFS) finish && $(PY) -m hvst.rings check $(BLOCK_RESULTS)/6_final.v \
		&& $(MAKE) --no-print-directory antennas,rings block)

# the routed block's antennas, by OpenROAD's check_antennas and by the kit's
# KLayout deck; the old reports are removed first, so a run that writes none fails
BLOCK_ANTENNAS := $(BLOCK_WORK)/antennas
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

antennas: $(VENV)/.done
	rm -rf $(BLOCK_ANTENNAS) && mkdir -p $(BLOCK_ANTENNAS)
	HVST_ANTENNA_ODB=$(BLOCK_RESULTS)/6_final.odb HVST_ANTENNA_REPORT=$(BLOCK_ANTENNAS)/openroad.rpt \
		openroad -no_init -no_splash -exit -log $(BLOCK_ANTENNAS)/openroad.log flow/rings/antennas.tcl > /dev/null
	$(PY) -m hvst.antennas openroad $(BLOCK_ANTENNAS)/openroad.log $(BLOCK_ANTENNAS)/openroad.rpt
	@$(PY) $(ANTENNA_DECK) --path=$(BLOCK_RESULTS)/6_final.gds --topcell=rings --antenna_only \
		--run_dir=$(BLOCK_ANTENNAS)/klayout > $(BLOCK_ANTENNAS)/klayout.log 2>&1; status=$$?; \
		$(PY) -m hvst.antennas klayout $(BLOCK_ANTENNAS)/klayout/6_final_rings_antenna.lyrdb && exit $$status

# a picture of the routed block, drawn from its GDS in the kit's layer colours
block-picture: $(VENV)/.done
	$(PY) -m hvst.picture $(BLOCK_RESULTS)/6_final.gds $(BLOCK_WORK)/rings.png

# datasheets of every cell, with the supply runs and plots of the central cells
datasheets: extract
	$(PY) -m hvst.datasheet

# the committed pages against the generated text, without a run
datasheets-check: $(VENV)/.done
	$(PY) -m hvst.datasheet --check

# the ring study on the routed block: Magic's flat extraction, then each ring
# cut, run and cross-checked, and the comparison table
RINGS_GDS := $(BLOCK_RESULTS)/6_final.gds

build/rings/rings.spice: $(RINGS_GDS) flow/extract_block.tcl $(PACKAGE) $(VENV)/.done
	$(PY) -m hvst.ring_study extract --gds $(RINGS_GDS) --out $@

study: build/rings/rings.spice
	$(PY) -m hvst.ring_study run --plot doc/ring_current.png --command "make study"

study-check: build/rings/rings.spice
	$(PY) -m hvst.ring_study run --out build/rings/ring_table.csv --compare reports/ring_table.csv \
		--command "make study-check"

# the open segments of the block with spread inputs, cut from the same extraction,
# and the rerun against the committed table
segments: build/rings/rings.spice
	$(PY) -m hvst.segments --command "make segments"

segments-check: build/rings/rings.spice
	$(PY) -m hvst.segments --folder build/segments --out build/segments/segments.csv \
		--plot build/segments/segments_supply.png --compare reports/segments.csv --command "make segments-check"

test: $(VENV)/.done
	$(call stage,$(PY) -m pytest -q tests,unit tests)

signoff: all
	$(call stage,signoff run signoff/hvst.toml,signoff run)

check: $(VENV)/.done
	$(call stage,$(MAKE) --no-print-directory all,views of $(words $(CELLS)) cells)
	$(call stage,$(MAKE) --no-print-directory count,extraction and transistor count)
	$(call stage,$(PY) -m hvst.characterise,characterisation)
	$(call stage,$(MAKE) --no-print-directory sizing-check,sizing check)
	$(call stage,$(MAKE) --no-print-directory orders-check,order bench)
	$(call stage,$(MAKE) --no-print-directory fo4-check,FO4 against the typical Liberty)
	$(call stage,$(MAKE) --no-print-directory datasheets-check,datasheets)
	$(call stage,$(MAKE) --no-print-directory context-check,context row)
	$(call stage,$(PY) -m pytest -q tests,unit tests)
	@$(MAKE) --no-print-directory block
	$(call stage,$(MAKE) --no-print-directory study-check,ring study)
	$(call stage,$(MAKE) --no-print-directory segments-check,segments)
	$(call stage,signoff run signoff/hvst.toml,signoff run)

clean:
	rm -rf build
