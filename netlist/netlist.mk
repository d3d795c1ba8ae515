# Ixthal netlist stage: make fragment, included by the top Makefile.
# Needs ROOT (the repository root); BUILD defaults to $(ROOT)/build.
#
# The cell lists of every make fragment come from here, and here only from netlist/cells.json:
#   NETLIST_TH_CELLS    the cells with devices, kinds threshold and inverter (gate netlist, CDL, layout,
#                       LEF, LVS)
#   NETLIST_FILL_CELLS  the cells of kind fill (CDL, layout, LEF)
#   NETLIST_CELLS       both, in the order of cells.json
#   NETLIST_CHAR_CELLS  the cells with devices whose entry holds "characterise": true (extraction,
#                       behaviour, drive, Liberty, Verilog with delays)
#   NETLIST_SCHMITT_CELLS the characterised cells with "stage": "schmitt" (the Schmitt-stage gate)
# Adding a function is one entry in cells.json; no make file names a cell. A cells.json that cannot be
# read, an entry of another kind, a "characterise" that is not true or false (or is set on a fill cell),
# or a name make cannot carry stops make with the reason. The lists cannot be set from outside (override).
#
# Targets:
#   netlist        the committed CDL of every cell (cells/<CELL>/<CELL>.cdl) and the gate netlists of
#                  the threshold cells (build/netlist/<CELL>.gnet)
#   netlist-cases  tests/cases/functions/functions.json (40 generated functions, fixed seed)
#   netlist-test   the tcltest files of this stage (tests/unit/netlist.test, tests/unit/rules.test)
#   netlist-clean  removes build/netlist

BUILD ?= $(ROOT)/build
TCLSH ?= tclsh

NETLIST_DIR       := $(ROOT)/netlist
NETLIST_BUILD     := $(BUILD)/netlist
NETLIST_GEN       := $(NETLIST_DIR)/thgen.tcl
NETLIST_JSON      := $(NETLIST_DIR)/cells.json
NETLIST_SRC       := $(NETLIST_GEN) $(NETLIST_DIR)/thfunc.tcl $(NETLIST_DIR)/gnet.tcl \
                     $(NETLIST_JSON) $(NETLIST_DIR)/sizing.json

# One word per cell, "gate:<CELL>" (kinds threshold and inverter) or "fill:<CELL>", then "characterise:<CELL>" per characterised cell, after "OK".
# Python's json reads the file (python3 runs the kit's DRC and LVS too); any failure prints its reason.
NETLIST_SELECT := $(shell python3 -c 'import json,re,sys; \
  c = json.load(open(sys.argv[1]))["cells"]; \
  bad = [n for n, e in c.items() if not re.fullmatch("[A-Za-z][A-Za-z0-9_]*", n) \
         or e.get("kind") not in ("threshold", "inverter", "fill") \
         or type(e.get("characterise", False)) is not bool \
         or (e.get("characterise") is True and e.get("kind") == "fill")]; \
  print("ERROR entries that are not a threshold, inverter or fill cell with a plain name (characterise true or false, not on fill cells): " + " ".join(bad) if bad \
        else " ".join(["OK"] + [("fill:" if e["kind"] == "fill" else "gate:") + n for n, e in c.items()] \
                     + ["characterise:" + n for n, e in c.items() if e.get("characterise") is True] \
                     + ["schmitt:" + n for n, e in c.items() if e.get("characterise") is True and e.get("stage") == "schmitt"]))' \
  $(NETLIST_JSON) 2>&1)
ifneq ($(firstword $(NETLIST_SELECT)),OK)
$(error netlist.mk: no cell list from $(NETLIST_JSON): $(NETLIST_SELECT))
endif
override NETLIST_TH_CELLS   := $(patsubst gate:%,%,$(filter gate:%,$(NETLIST_SELECT)))
override NETLIST_FILL_CELLS := $(patsubst fill:%,%,$(filter fill:%,$(NETLIST_SELECT)))
override NETLIST_CELLS      := $(patsubst gate:%,%,$(patsubst fill:%,%,$(filter gate:% fill:%,$(NETLIST_SELECT))))
override NETLIST_CHAR_CELLS := $(patsubst characterise:%,%,$(filter characterise:%,$(NETLIST_SELECT)))
override NETLIST_SCHMITT_CELLS := $(patsubst schmitt:%,%,$(filter schmitt:%,$(NETLIST_SELECT)))
ifeq ($(NETLIST_TH_CELLS),)
$(error netlist.mk: $(NETLIST_JSON) lists no cell of kind threshold or inverter)
endif

NETLIST_CDL  := $(foreach c,$(NETLIST_CELLS),$(ROOT)/cells/$(c)/$(c).cdl)
NETLIST_GNET := $(foreach c,$(NETLIST_TH_CELLS),$(NETLIST_BUILD)/$(c).gnet)

.PHONY: netlist netlist-cases netlist-test netlist-clean

netlist: $(NETLIST_CDL) $(NETLIST_GNET)

define NETLIST_TH_RULES
$(ROOT)/cells/$(1)/$(1).cdl: $(NETLIST_SRC)
	mkdir -p $(ROOT)/cells/$(1)
	$(TCLSH) $(NETLIST_GEN) -cell $(1) -cells $(NETLIST_JSON) -sizing $(NETLIST_DIR)/sizing.json -cdl $$@
$(NETLIST_BUILD)/$(1).gnet: $(NETLIST_SRC)
	$(TCLSH) $(NETLIST_GEN) -cell $(1) -cells $(NETLIST_JSON) -sizing $(NETLIST_DIR)/sizing.json -gnet $$@
endef

define NETLIST_FILL_RULES
$(ROOT)/cells/$(1)/$(1).cdl: $(NETLIST_SRC)
	mkdir -p $(ROOT)/cells/$(1)
	$(TCLSH) $(NETLIST_GEN) -cell $(1) -cells $(NETLIST_JSON) -sizing $(NETLIST_DIR)/sizing.json -cdl $$@
endef

$(foreach c,$(NETLIST_TH_CELLS),$(eval $(call NETLIST_TH_RULES,$(c))))
$(foreach c,$(NETLIST_FILL_CELLS),$(eval $(call NETLIST_FILL_RULES,$(c))))

netlist-cases:
	$(TCLSH) $(NETLIST_DIR)/gencases.tcl -out $(ROOT)/tests/cases/functions/functions.json

netlist-test:
	$(TCLSH) $(ROOT)/tests/unit/netlist.test
	$(TCLSH) $(ROOT)/tests/unit/rules.test

netlist-clean:
	rm -rf $(NETLIST_BUILD)
