# Ixthal netlist stage: make fragment, included by the top Makefile.
# Needs ROOT (the repository root); BUILD defaults to $(ROOT)/build.
# Targets:
#   netlist        the committed CDL of every netlist cell (cells/<CELL>/<CELL>.cdl) and the
#                  gate netlists of the threshold cells (build/netlist/<CELL>.gnet)
#   netlist-cases  tests/cases/functions/functions.json (40 generated functions, fixed seed)
#   netlist-test   the tcltest files of this stage (tests/unit/netlist.test, tests/unit/rules.test)
#   netlist-clean  removes build/netlist

BUILD ?= $(ROOT)/build
TCLSH ?= tclsh

NETLIST_DIR       := $(ROOT)/netlist
NETLIST_BUILD     := $(BUILD)/netlist
NETLIST_GEN       := $(NETLIST_DIR)/thgen.tcl
NETLIST_SRC       := $(NETLIST_GEN) $(NETLIST_DIR)/thfunc.tcl $(NETLIST_DIR)/gnet.tcl \
                     $(NETLIST_DIR)/cells.json $(NETLIST_DIR)/sizing.json
# cells of kind threshold (gate netlist and CDL) and of kind fill (CDL only), as in cells.json
NETLIST_TH_CELLS   ?= TH22
NETLIST_FILL_CELLS ?= FILL_1

NETLIST_CDL  := $(foreach c,$(NETLIST_TH_CELLS) $(NETLIST_FILL_CELLS),$(ROOT)/cells/$(c)/$(c).cdl)
NETLIST_GNET := $(foreach c,$(NETLIST_TH_CELLS),$(NETLIST_BUILD)/$(c).gnet)

.PHONY: netlist netlist-cases netlist-test netlist-clean

netlist: $(NETLIST_CDL) $(NETLIST_GNET)

define NETLIST_TH_RULES
$(ROOT)/cells/$(1)/$(1).cdl: $(NETLIST_SRC)
	$(TCLSH) $(NETLIST_GEN) -cell $(1) -cells $(NETLIST_DIR)/cells.json -sizing $(NETLIST_DIR)/sizing.json -cdl $$@
$(NETLIST_BUILD)/$(1).gnet: $(NETLIST_SRC)
	$(TCLSH) $(NETLIST_GEN) -cell $(1) -cells $(NETLIST_DIR)/cells.json -sizing $(NETLIST_DIR)/sizing.json -gnet $$@
endef

define NETLIST_FILL_RULES
$(ROOT)/cells/$(1)/$(1).cdl: $(NETLIST_SRC)
	$(TCLSH) $(NETLIST_GEN) -cell $(1) -cells $(NETLIST_DIR)/cells.json -sizing $(NETLIST_DIR)/sizing.json -cdl $$@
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
