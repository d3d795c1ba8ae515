# Ixthal characteriser, Liberty view and characteriser anchor (make fragment).
# The including Makefile sets ROOT (the repository) and BUILD (the build folder).
#
#   liberty        characterise TH22 at the corners of spec/numbers.json and write lib/*.lib
#   anchor         gate 6f: the characteriser on the kit's sg13g2_inv_1 against the kit's Liberty
#   liberty-check  gate 6e: regenerate and compare with the committed lib/*.lib, re-simulate one arc
#                  with an independent bench, and read every library with OpenSTA
#   liberty-resim  the re-simulation part alone, on $(LIB_DIR) (the 'Liberty delay halved' fault)
#   liberty-sta    the OpenSTA part alone, on $(LIB_DIR)
#
# TH22 is characterised from its extracted netlist with parasitic capacitance. CHAR_NETLIST_TH22
# names another netlist explicitly (for example cells/TH22/TH22.cdl while no extraction exists);
# the Liberty header records which one was used.
ROOT  ?= .
BUILD ?= $(ROOT)/build
TCLSH ?= tclsh

CHAR_NETLIST_TH22 ?= $(BUILD)/TH22/ext/TH22.pex.spice
CHAR_BUILD        ?= $(BUILD)/char
LIB_DIR           ?= $(ROOT)/lib
# Where the committed libraries are read by liberty-check (a pristine copy when lib/ was rebuilt).
LIB_COMMITTED     ?= $(LIB_DIR)

.PHONY: liberty anchor liberty-check liberty-resim liberty-sta

liberty:
	@test -f $(CHAR_NETLIST_TH22) || { echo "char: no netlist $(CHAR_NETLIST_TH22) for TH22"; exit 1; }
	$(TCLSH) $(ROOT)/char/characterise.tcl -cell TH22 -netlist $(CHAR_NETLIST_TH22) -out $(CHAR_BUILD)/TH22
	$(TCLSH) $(ROOT)/views/liberty.tcl -results $(CHAR_BUILD) -out $(LIB_DIR)

anchor:
	$(TCLSH) $(ROOT)/char/anchor.tcl -out $(CHAR_BUILD)/anchor

liberty-check:
	$(TCLSH) $(ROOT)/views/liberty_check.tcl full -committed $(LIB_COMMITTED) -netlist $(CHAR_NETLIST_TH22) \
	    -work $(CHAR_BUILD)/regen -regen $(CHAR_BUILD)/regen/lib -out $(CHAR_BUILD)/check

liberty-resim:
	$(TCLSH) $(ROOT)/views/liberty_check.tcl resim -lib $(LIB_DIR) -netlist $(CHAR_NETLIST_TH22) -out $(CHAR_BUILD)/check

liberty-sta:
	$(TCLSH) $(ROOT)/views/liberty_check.tcl sta -lib $(LIB_DIR) -out $(CHAR_BUILD)/check
