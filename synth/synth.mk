# Ixthal synthesiser stage: make fragment, included by the top Makefile.
# Needs ROOT and BUILD. For each cell of cells.json it writes
#   cells/<CELL>/<CELL>.mag and cells/<CELL>/<CELL>.lef (committed views)
#   build/<CELL>/<CELL>.gds and build/<CELL>/<CELL>.plan (build output)
# Targets: synth (all cells), synth-<CELL>.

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
	mkdir -p $(BUILD)/$(1) $(ROOT)/cells/$(1)
	cd $(BUILD)/$(1) && env PDK=ihp-sg13g2 IXTHAL_ROOT=$(ROOT) IXTHAL_CELL=$(1) IXTHAL_GNET=$(2) \
	  IXTHAL_SITES=$$$$(tclsh $(ROOT)/synth/cellinfo.tcl $(ROOT)/netlist/cells.json $(1) sites) \
	  IXTHAL_MAG=$(ROOT)/cells/$(1) IXTHAL_BUILD=$(BUILD)/$(1) \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/synth/synth.tcl > $(BUILD)/$(1)/synth.log 2>&1 \
	  || { tail -n 20 $(BUILD)/$(1)/synth.log; exit 1; }
endef

$(foreach c,$(SYNTH_CELLS_TH),$(eval $(call SYNTH_RULES,$(c),$(NETLIST_BUILD)/$(c).gnet)))
$(foreach c,$(SYNTH_CELLS_FILL),$(eval $(call SYNTH_RULES,$(c),)))

# Gates of this stage: the rule table against the deck; two runs identical; committed .mag current.
.PHONY: rules-check synth-repro
rules-check:
	tclsh $(ROOT)/rules/check.tcl
synth-repro: synth
	@st=0; for c in $(SYNTH_CELLS_TH) $(SYNTH_CELLS_FILL); do tclsh $(ROOT)/synth/repro.tcl $$c || st=1; done; exit $$st
