# Ixthal synthesiser stage: make fragment, included by the top Makefile.
# Needs ROOT and BUILD. For each cell of cells.json the synthesiser writes
#   build/<CELL>/<CELL>.mag, <CELL>.lef, <CELL>.gds and <CELL>.plan (build output);
# `synth-install` copies the .mag and .lef over the committed views in cells/<CELL>/ (part of
# `make all`, so that `make` leaves the views to commit). Checks compare the regenerated views in
# build/ with the committed ones as they were before the run (build/committed/, `make snapshot`).
# Targets: synth (all cells), synth-<CELL>, synth-install, snapshot.

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SYNTH_SRC := $(wildcard $(ROOT)/synth/*.tcl) $(ROOT)/template/ixthal12t.tcl $(ROOT)/rules/rules.tcl
SYNTH_CELLS_TH   ?= $(NETLIST_TH_CELLS)
SYNTH_CELLS_FILL ?= $(NETLIST_FILL_CELLS)

.PHONY: synth $(foreach c,$(SYNTH_CELLS_TH) $(SYNTH_CELLS_FILL),synth-$(c))

synth: $(foreach c,$(SYNTH_CELLS_TH) $(SYNTH_CELLS_FILL),$(BUILD)/$(c)/$(c).gds)

# IXTHAL_SITES for a fill cell comes from cells.json (sites)
define SYNTH_RULES
synth-$(1): $(BUILD)/$(1)/$(1).gds
$(BUILD)/$(1)/$(1).gds: $(SYNTH_SRC) $(2)
	mkdir -p $(BUILD)/$(1)
	cd $(BUILD)/$(1) && env PDK=ihp-sg13g2 IXTHAL_ROOT=$(ROOT) IXTHAL_CELL=$(1) IXTHAL_GNET=$(2) \
	  IXTHAL_SITES=$$$$(tclsh $(ROOT)/synth/cellinfo.tcl $(ROOT)/netlist/cells.json $(1) sites) \
	  IXTHAL_MAG=$(BUILD)/$(1) IXTHAL_BUILD=$(BUILD)/$(1) \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/synth/synth.tcl > $(BUILD)/$(1)/synth.log 2>&1 \
	  || { tail -n 20 $(BUILD)/$(1)/synth.log; exit 1; }
endef

$(foreach c,$(SYNTH_CELLS_TH),$(eval $(call SYNTH_RULES,$(c),$(NETLIST_BUILD)/$(c).gnet)))
$(foreach c,$(SYNTH_CELLS_FILL),$(eval $(call SYNTH_RULES,$(c),)))

.PHONY: synth-install snapshot
synth-install: synth
	@for c in $(SYNTH_CELLS_TH) $(SYNTH_CELLS_FILL); do \
	  mkdir -p $(ROOT)/cells/$$c && cp $(BUILD)/$$c/$$c.mag $(BUILD)/$$c/$$c.lef $(ROOT)/cells/$$c/; done

# The committed views as they are now, for the committed-equals-regenerated checks.
snapshot:
	rm -rf $(BUILD)/committed && mkdir -p $(BUILD)/committed
	cp -r $(ROOT)/cells $(BUILD)/committed/cells
	if [ -d $(ROOT)/lib ]; then cp -r $(ROOT)/lib $(BUILD)/committed/lib; fi

# Gates of this stage: the rule table against the deck; two runs identical; committed .mag current.
.PHONY: rules-check synth-repro
rules-check:
	tclsh $(ROOT)/rules/check.tcl
synth-repro: synth
	@st=0; for c in $(SYNTH_CELLS_TH) $(SYNTH_CELLS_FILL); do tclsh $(ROOT)/synth/repro.tcl $$c || st=1; done; exit $$st
