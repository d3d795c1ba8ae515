# Ixthal sign-off gates: make fragment, included by the top Makefile.
# Needs ROOT (the repository root) and the cell lists of netlist/netlist.mk (from netlist/cells.json);
# BUILD defaults to $(ROOT)/build.
# Targets (each prints GATE lines and fails when one of them is FAIL):
#   drc-<CELL>      the kit's KLayout DRC (main + maximal decks, deep, no density) on <CELL>'s GDS
#   lvs-<CELL>      (threshold cells) the kit's KLayout LVS (deep, strict ports) of <CELL>'s GDS against
#                   its CDL, and the CDL's .SUBCKT port order against the .mag's port order
#   array           the abutment array (instances of the cells' GDS) and the kit's DRC on it
#   dc-<CELL>       (fill cells) the DC test of a cell without logic: Magic's extraction of <CELL>'s
#                   layout has no device and exactly the nets VDD and VSS, not shorted (signoff/dc.tcl)
#   xor             KLayout XOR of Activ, GatPoly, Metal1 of every cell against every kit cell
#   lefcheck        the LEF check of every cell (lefcheck-<CELL> for one)
#   signoff         all of the above; signoff-test: tests/unit/signoff.test
#   signoff-clean   removes $(BUILD)/signoff
# Inputs per cell: the synthesiser's output $(BUILD)/<CELL>/<CELL>.{gds,mag,lef} (the .mag gives the
# layout's port order, the .lef the array's cell size), the CDL cells/<CELL>/<CELL>.cdl, and the committed
# LEF as it was before the run, $(SIGNOFF_LEF_COMMITTED_DIR)/<CELL>/<CELL>.lef (`make snapshot`), which the
# LEF check reads and compares with the regenerated $(BUILD)/<CELL>/<CELL>.lef.
# Run folders: $(BUILD)/signoff/<gate>/<CELL>/ (each holds report.txt).

BUILD ?= $(ROOT)/build
TCLSH ?= tclsh
PYTHON_EXE ?= python3
export PYTHON_EXE

SIGNOFF_DIR       := $(ROOT)/signoff
SIGNOFF_BUILD     := $(BUILD)/signoff
# Every cell of cells.json; LVS on the threshold cells: the kit's deck extracts no circuit from a cell
# without devices and reports a mismatch for it (the kit's own sg13g2_fill_1 included), so fills are
# not in the LVS list; they get the DC test (dc-<CELL>).
override SIGNOFF_CELLS     := $(NETLIST_CELLS)
override SIGNOFF_LVS_CELLS := $(NETLIST_TH_CELLS)
# Cells without logic get the specification's DC test instead (S14.DC_TEST).
override SIGNOFF_DC_CELLS  := $(NETLIST_FILL_CELLS)
SIGNOFF_TEMPLATE  := $(ROOT)/template/ixthal12t.tcl
# The array's middle row (orientation N unless /FN): every cell in the order of cells.json, then the
# first threshold cell mirrored (FN); array.py adds the row flipped about each rail.
override SIGNOFF_ARRAY_CELLS := $(SIGNOFF_CELLS)
override SIGNOFF_ARRAY_ROW   := $(SIGNOFF_CELLS) $(firstword $(NETLIST_TH_CELLS))/FN
# The committed views as they were before the run (synth.mk: snapshot).
SIGNOFF_LEF_COMMITTED_DIR := $(BUILD)/committed/cells

signoff_gds = $(BUILD)/$(1)/$(1).gds
signoff_built = $(BUILD)/$(1)/$(1).$(2)
signoff_cell = $(ROOT)/cells/$(1)/$(1).$(2)

.PHONY: signoff signoff-drc signoff-lvs signoff-dc array xor lefcheck signoff-test signoff-clean \
        $(foreach c,$(SIGNOFF_CELLS),drc-$(c) lvs-$(c) lefcheck-$(c)) $(foreach c,$(SIGNOFF_DC_CELLS),dc-$(c))

signoff: signoff-drc signoff-lvs signoff-dc array xor lefcheck

signoff-drc: $(foreach c,$(SIGNOFF_CELLS),drc-$(c))
signoff-lvs: $(foreach c,$(SIGNOFF_LVS_CELLS),lvs-$(c))
signoff-dc: $(foreach c,$(SIGNOFF_DC_CELLS),dc-$(c))

define SIGNOFF_CELL_RULES
drc-$(1):
	$(TCLSH) $(SIGNOFF_DIR)/drc.tcl run -subject $(1) -gds $(call signoff_gds,$(1)) -top $(1) \
	    -rundir $(SIGNOFF_BUILD)/drc/$(1)

lvs-$(1):
	$(TCLSH) $(SIGNOFF_DIR)/lvs.tcl run -subject $(1) -gds $(call signoff_gds,$(1)) \
	    -cdl $(call signoff_cell,$(1),cdl) -mag $(call signoff_built,$(1),mag) -top $(1) \
	    -rundir $(SIGNOFF_BUILD)/lvs/$(1)

lefcheck-$(1):
	$(TCLSH) $(SIGNOFF_DIR)/lefcheck.tcl -cell $(1) -lef $(SIGNOFF_LEF_COMMITTED_DIR)/$(1)/$(1).lef \
	    -regen $(call signoff_built,$(1),lef) -gds $(call signoff_gds,$(1)) \
	    -template $(SIGNOFF_TEMPLATE) -rundir $(SIGNOFF_BUILD)/lef/$(1)
endef
$(foreach c,$(SIGNOFF_CELLS),$(eval $(call SIGNOFF_CELL_RULES,$(c))))

define SIGNOFF_DC_RULE
dc-$(1):
	$(TCLSH) $(SIGNOFF_DIR)/dc.tcl $(1) -mag $(call signoff_built,$(1),mag) -out $(SIGNOFF_BUILD)/dc/$(1)
endef
$(foreach c,$(SIGNOFF_DC_CELLS),$(eval $(call SIGNOFF_DC_RULE,$(c))))

array:
	$(TCLSH) $(SIGNOFF_DIR)/drc.tcl array -subject array -rundir $(SIGNOFF_BUILD)/array \
	    -cells "$(foreach c,$(SIGNOFF_ARRAY_CELLS),$(c) $(call signoff_gds,$(c)) $(call signoff_built,$(c),lef))" \
	    -row "$(SIGNOFF_ARRAY_ROW)" -template $(SIGNOFF_TEMPLATE)

xor:
	$(PYTHON_EXE) $(SIGNOFF_DIR)/xor.py $(foreach c,$(SIGNOFF_CELLS),$(c)=$(call signoff_gds,$(c)))

# Every cell is checked even when an earlier one fails; the target fails if any did.
lefcheck:
	@st=0; for c in $(SIGNOFF_CELLS); do $(MAKE) -s lefcheck-$$c || st=1; done; exit $$st

signoff-test:
	$(TCLSH) $(ROOT)/tests/unit/signoff.test

signoff-clean:
	rm -rf $(SIGNOFF_BUILD)
