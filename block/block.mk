# Ixthal block stage (issue item 6h): make fragment, included by the top Makefile.
# Needs ROOT (the repository root); BUILD defaults to $(ROOT)/build.
# Inputs: cells/<CELL>/<CELL>.lef, .cdl, .v; $(BUILD)/<CELL>/<CELL>.gds; lib/<corner lib>.lib; spec/numbers.json.
# No variable here picks other inputs, limits or tools: a test that needs them runs a copy of the repository.
# Targets:
#   block        place and route (OpenROAD, block/pnr.tcl) and merge (KLayout, block/merge.py) into
#                $(BUILD)/block/<top>.def .odb .gds _routed.v _routed_pg.v _<rc>.spef; each stage first deletes its
#                old outputs and everything made from them, and ends with a stamp: pnr.done / merge.done, or
#                pnr.failed / merge.failed holding the stage's error (block/block.tcl)
#   block-drc    GATE block-drc <top>: the kit's DRC (deep, main + maximal decks, no density) on the merged GDS
#   block-lvs    GATE block-lvs <top>: the kit's LVS (deep) of the merged GDS against the routed netlist's CDL
#   block-sta    GATE block-sta <corner>: OpenSTA at each corner, worst input-to-output arc
#   block-sim    GATE block-sim <top>: Icarus, routed netlist with the cell models, DATA/NULL cycles (testbench
#                written by block/design.tcl)
#   block-gates  rebuild (pnr, then merge) and run the four gates above in that order
#   block-test   tests/unit/block.test and tests/unit/block_design.test
#   block-clean  removes $(BUILD)/block
# A failed or unfinished place-and-route or merge is a FAIL: every gate that reads it (drc, lvs: both stages;
# sta, sim, xcheck: place-and-route) prints FAIL "cannot run: place-and-route failed: <error>" (or "merge
# failed: ..."), also when make stopped at the stage (the gate targets run their gate after a failed build).
# Every gate exits non-zero unless all its GATE lines are PASS.

BUILD ?= $(ROOT)/build
TCLSH ?= tclsh

BLOCK_DIR   := $(ROOT)/block
BLOCK_BUILD := $(BUILD)/block
BLOCK_TCL   := $(TCLSH) $(BLOCK_DIR)/block.tcl
# where the block takes its inputs: this repository's cells and libraries, the GDS the synthesiser wrote
override BLOCK_CELLS := $(ROOT)/cells
override BLOCK_GDS   := $(BUILD)
override BLOCK_LIB   := $(ROOT)/lib
override BLOCK_OPTS  := -build $(BUILD) -out $(BLOCK_BUILD) -cells $(BLOCK_CELLS) -gds $(BLOCK_GDS) -lib $(BLOCK_LIB)
# The cells the block reads: every characterised cell of netlist/cells.json (block/design.tcl writes the block's
# netlist with at least one instance of each) and the fill cells (the gaps are filled with FILL_1, block/block.tcl).
override BLOCK_CELLNAMES := $(NETLIST_CHAR_CELLS) $(NETLIST_FILL_CELLS)
BLOCK_SRC   := $(BLOCK_DIR)/design.tcl $(ROOT)/netlist/cells.json $(BLOCK_DIR)/pnr.tcl $(BLOCK_DIR)/lefinfo.tcl $(BLOCK_DIR)/merge.py \
               $(BLOCK_DIR)/block.tcl $(BLOCK_DIR)/blocklib.tcl $(ROOT)/spec/numbers.json
BLOCK_LEFS  := $(foreach c,$(BLOCK_CELLNAMES),$(BLOCK_CELLS)/$(c)/$(c).lef)
BLOCK_GDSS  := $(foreach c,$(BLOCK_CELLNAMES),$(BLOCK_GDS)/$(c)/$(c).gds)
BLOCK_LIBS  := $(wildcard $(BLOCK_LIB)/*.lib)

.PHONY: block block-drc block-lvs block-sta block-sim block-gates block-test block-clean

# stamps, written by block/block.tcl when the stage finished (the outputs carry the top module's name,
# numbers.json block.name)
block: $(BLOCK_BUILD)/merge.done

$(BLOCK_BUILD)/pnr.done: $(BLOCK_SRC) $(BLOCK_LEFS) $(BLOCK_LIBS)
	$(BLOCK_TCL) pnr $(BLOCK_OPTS)

$(BLOCK_BUILD)/merge.done: $(BLOCK_BUILD)/pnr.done $(BLOCK_GDSS)
	$(BLOCK_TCL) merge $(BLOCK_OPTS)

# Each gate runs after the build whether or not the build succeeded: the gate reads the stages' stamps and
# prints FAIL with the stage's error.
block_build = $(MAKE) --no-print-directory $(1) || echo "BLOCK build of $(notdir $(1)) failed; the gate reads its stamp"

block-drc:
	@$(call block_build,block)
	$(BLOCK_TCL) drc $(BLOCK_OPTS)

block-lvs:
	@$(call block_build,block)
	$(BLOCK_TCL) lvs $(BLOCK_OPTS)

block-sta:
	@$(call block_build,$(BLOCK_BUILD)/pnr.done)
	$(BLOCK_TCL) sta $(BLOCK_OPTS)

block-sim:
	@$(call block_build,$(BLOCK_BUILD)/pnr.done)
	$(BLOCK_TCL) sim $(BLOCK_OPTS)

block-gates:
	$(BLOCK_TCL) all $(BLOCK_OPTS)

block-test:
	$(TCLSH) $(ROOT)/tests/unit/block.test
	$(TCLSH) $(ROOT)/tests/unit/block_design.test

block-clean:
	rm -rf $(BLOCK_BUILD)

# block-xcheck       GATE block-xcheck <corner>: the STA gate's worst arc against ngspice on the routed tree (the
#                    extracted cells, the SPEF's R and C, the SDC's input transition through a tuned inverter driver
#                    and its output load), per corner; block/xcheck.tcl, report in $(BLOCK_BUILD)/xcheck/report.txt.
#                    Reads $(XCHECK_PEX)/<CELL>/ext/<CELL>.pex.spice of each cell the block uses (make pex-<CELL>,
#                    part of `make all`).
# block-xcheck-test  tests/unit/block_xcheck.test
override XCHECK_PEX := $(BUILD)
.PHONY: block-xcheck block-xcheck-test
block-xcheck:
	@$(call block_build,$(BLOCK_BUILD)/pnr.done)
	$(TCLSH) $(BLOCK_DIR)/xcheck.tcl -build $(BUILD) -out $(BLOCK_BUILD) -lib $(BLOCK_LIB) -pex $(XCHECK_PEX)

block-xcheck-test:
	$(TCLSH) $(ROOT)/tests/unit/block_xcheck.test
