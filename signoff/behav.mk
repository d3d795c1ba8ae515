# Ixthal extraction, behaviour, drive and Verilog (issue items 6c and 6g): make fragment, included by
# the top Makefile. Needs ROOT (the repository root); BUILD defaults to $(ROOT)/build.
# Inputs: the regenerated layout $(BUILD)/<CELL>/<CELL>.mag (synthesiser output), cells/<CELL>/<CELL>.cdl,
#         netlist/cells.json, spec/numbers.json,
#         lib/<corners.<verilog.corner>.lib>.lib (for the Verilog delays).
# Targets:
#   pex-<CELL>     Magic extraction with parasitic capacitance -> $(BUILD)/<CELL>/ext/<CELL>.pex.spice
#                  (GATE pex <CELL>)
#   behaviour      ngspice on the extracted TH22 at each corner and the same stimulus through the Verilog
#                  model in Icarus (GATE behaviour TH22/<corner>, GATE behaviour-verilog TH22)
#   drive          switch-level drive check of the extracted TH22 (GATE drive TH22)
#   verilog-views  writes cells/TH22/TH22.v (delays from the Liberty file) and cells/FILL_1/FILL_1.v
#   verilog        verilog-views, then the Verilog gate (GATE verilog TH22, GATE verilog-delay TH22,
#                  GATE verilog FILL_1)
#   behav-test     tests/unit/behaviour.test and tests/unit/verilog.test
#   behav-clean    removes the build folders of these steps
# Every gate exits non-zero unless all its GATE lines are PASS.

BUILD ?= $(ROOT)/build
TCLSH ?= tclsh

BEHAV_CELL       ?= TH22
BEHAV_FILL_CELLS ?= FILL_1
BEHAV_SIGNOFF    := $(ROOT)/signoff
BEHAV_LIB        ?= $(ROOT)/lib/ixthal_tt_1p20V_27C.lib
BEHAV_LIBSRC     := $(BEHAV_SIGNOFF)/behav_lib.tcl

.PHONY: behaviour drive verilog verilog-views behav-test behav-clean

# pex-<CELL>: extracted from the layout the synthesiser wrote (build output), again whenever the
# layout or the CDL is newer than the extraction; the gates that read it run it no second time.
BEHAV_PEX_CELLS ?= $(BEHAV_CELL)
.PHONY: $(foreach c,$(BEHAV_PEX_CELLS),pex-$(c))
define BEHAV_PEX_RULE
pex-$(1): $(BUILD)/$(1)/ext/$(1).pex.spice
$(BUILD)/$(1)/ext/$(1).pex.spice: $(BUILD)/$(1)/$(1).gds $(ROOT)/cells/$(1)/$(1).cdl
	$(TCLSH) $(BEHAV_SIGNOFF)/pex.tcl $(1) -mag $(BUILD)/$(1)/$(1).mag -out $(BUILD)/$(1)/ext
endef
$(foreach c,$(BEHAV_PEX_CELLS),$(eval $(call BEHAV_PEX_RULE,$(c))))

behaviour: pex-$(BEHAV_CELL) $(ROOT)/cells/$(BEHAV_CELL)/$(BEHAV_CELL).v
	$(TCLSH) $(BEHAV_SIGNOFF)/behav.tcl $(BEHAV_CELL) -pex $(BUILD)/$(BEHAV_CELL)/ext/$(BEHAV_CELL).pex.spice \
	    -run $(BUILD)/$(BEHAV_CELL)/behav

drive: pex-$(BEHAV_CELL)
	$(TCLSH) $(BEHAV_SIGNOFF)/drive.tcl $(BEHAV_CELL) -pex $(BUILD)/$(BEHAV_CELL)/ext/$(BEHAV_CELL).pex.spice

$(ROOT)/cells/$(BEHAV_CELL)/$(BEHAV_CELL).v: $(ROOT)/views/verilog.tcl $(ROOT)/netlist/cells.json \
        $(ROOT)/spec/numbers.json $(BEHAV_LIB)
	$(TCLSH) $(ROOT)/views/verilog.tcl $(BEHAV_CELL) -lib $(BEHAV_LIB) -out $@

define BEHAV_FILL_RULE
$(ROOT)/cells/$(1)/$(1).v: $(ROOT)/views/verilog.tcl $(ROOT)/netlist/cells.json
	$(TCLSH) $(ROOT)/views/verilog.tcl $(1) -out $$@
endef
$(foreach c,$(BEHAV_FILL_CELLS),$(eval $(call BEHAV_FILL_RULE,$(c))))

verilog-views: $(ROOT)/cells/$(BEHAV_CELL)/$(BEHAV_CELL).v $(foreach c,$(BEHAV_FILL_CELLS),$(ROOT)/cells/$(c)/$(c).v)

verilog: verilog-views
	$(TCLSH) $(BEHAV_SIGNOFF)/behav_verilog.tcl $(BEHAV_CELL) -lib $(BEHAV_LIB) -run $(BUILD)/$(BEHAV_CELL)/verilog
	$(foreach c,$(BEHAV_FILL_CELLS),$(TCLSH) $(BEHAV_SIGNOFF)/behav_verilog.tcl $(c) -run $(BUILD)/$(c)/verilog &&) true

behav-test:
	$(TCLSH) $(ROOT)/tests/unit/behaviour.test
	$(TCLSH) $(ROOT)/tests/unit/verilog.test

behav-clean:
	rm -rf $(BUILD)/$(BEHAV_CELL)/ext $(BUILD)/$(BEHAV_CELL)/behav $(BUILD)/$(BEHAV_CELL)/verilog \
	    $(foreach c,$(BEHAV_FILL_CELLS),$(BUILD)/$(c)/verilog) $(BUILD)/tests/behaviour $(BUILD)/tests/verilog
