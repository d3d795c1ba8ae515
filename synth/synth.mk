# Ixthal synthesiser stage: make fragment, included by the top Makefile.
# Needs ROOT and BUILD, and the cell lists of netlist/netlist.mk (from netlist/cells.json). For each
# cell the synthesiser writes
#   build/<CELL>/<CELL>.mag, <CELL>.lef, <CELL>.gds and <CELL>.plan (build output);
# the make rule removes the cell's old outputs first (and the cell's extraction, made from them), times the
# Magic run and writes its wall time in seconds to build/<CELL>/synth.seconds (also when the run fails), and
# the Magic log to build/<CELL>/synth.log. A failed run leaves its first error line in build/<CELL>/synth.failed:
# the gates that read the missing GDS, .mag or .lef name it (signoff/stage.tcl).
# `synth-install` copies the .mag and .lef over the committed views in cells/<CELL>/ (part of
# `make all`, so that `make` leaves the views to commit). Checks compare the regenerated views in
# build/ with the committed ones as they were before the run (build/committed/, `make snapshot`).
# Targets: synth (all cells), synth-<CELL>, synth-install, install-<CELL>, snapshot, rules-check,
#          synth-repro (all cells), synth-repro-<CELL>.

MAGIC := magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SYNTH_SRC := $(wildcard $(ROOT)/synth/*.tcl) $(ROOT)/template/ixthal12t.tcl $(ROOT)/rules/rules.tcl
override SYNTH_CELLS := $(NETLIST_CELLS)

# The synthesiser on one cell, timed: $(1) cell, $(2) gate netlist (empty for a fill cell), $(3) output
# folder (IXTHAL_MAG and IXTHAL_BUILD), $(4) IXTHAL_SITES (a shell word; empty for a threshold cell).
# For use inside an eval'd rule: the shell's dollars are written $$$$. Writes $(3)/synth.seconds
# (wall time of the Magic run, seconds with three decimals) whatever the outcome; fails with the
# tail of $(3)/synth.log when Magic fails.
define SYNTH_RECIPE
	mkdir -p $(3)
	cd $(3) && rm -f $(1).gds $(1).mag $(1).lef $(1).plan synth.seconds synth.log synth.failed \
	  ext/$(1).pex.spice ext/pex.failed && \
	  t0=$$$$(date +%s%N) && \
	  { env PDK=ihp-sg13g2 IXTHAL_ROOT=$(ROOT) IXTHAL_CELL=$(1) IXTHAL_GNET=$(2) \
	    IXTHAL_SITES=$(4) \
	    IXTHAL_MAG=$(3) IXTHAL_BUILD=$(3) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/synth/synth.tcl > $(3)/synth.log 2>&1; rc=$$$$?; } ; \
	  ms=$$$$(( ($$$$(date +%s%N) - t0) / 1000000 )); \
	  printf '%d.%03d\n' $$$$((ms / 1000)) $$$$((ms % 1000)) > $(3)/synth.seconds; \
	  if [ $$$$rc -ne 0 ]; then tail -n 20 $(3)/synth.log; \
	    { grep -m1 -i 'error' $(3)/synth.log || tail -n 1 $(3)/synth.log || echo "magic exit $$$$rc"; } \
	      | tr -d '\r' > $(3)/synth.failed; exit 1; fi
endef

.PHONY: synth synth-install snapshot $(foreach c,$(SYNTH_CELLS),synth-$(c) install-$(c) synth-repro-$(c))

synth: $(foreach c,$(SYNTH_CELLS),$(BUILD)/$(c)/$(c).gds)

# IXTHAL_SITES for a fill cell comes from cells.json (sites); $(2): the gate netlist, or empty
define SYNTH_RULES
synth-$(1): $(BUILD)/$(1)/$(1).gds
$(BUILD)/$(1)/$(1).gds: $(SYNTH_SRC) $(if $(2),$(2),$(NETLIST_JSON))
$(call SYNTH_RECIPE,$(1),$(2),$(BUILD)/$(1),$$$$(tclsh $(ROOT)/synth/cellinfo.tcl $(ROOT)/netlist/cells.json $(1) sites))

install-$(1): $(BUILD)/$(1)/$(1).gds
	mkdir -p $(ROOT)/cells/$(1) && cp $(BUILD)/$(1)/$(1).mag $(BUILD)/$(1)/$(1).lef $(ROOT)/cells/$(1)/

# The gate checks what the build made: a cell whose synthesis failed is a FAIL here, not a second run.
synth-repro-$(1):
	@test -f $(BUILD)/$(1)/$(1).gds || { \
	  echo "GATE repro $(1) FAIL no first synthesis output $(BUILD)/$(1)/$(1).gds (see $(BUILD)/$(1)/synth.log)"; \
	  echo "GATE mag $(1) FAIL no regenerated .mag (synthesis failed or did not run)"; exit 1; }
	tclsh $(ROOT)/synth/repro.tcl $(1)
endef

$(foreach c,$(NETLIST_TH_CELLS),$(eval $(call SYNTH_RULES,$(c),$(NETLIST_BUILD)/$(c).gnet)))
$(foreach c,$(NETLIST_FILL_CELLS),$(eval $(call SYNTH_RULES,$(c),)))

synth-install: $(foreach c,$(SYNTH_CELLS),install-$(c))

# The committed views as they are now, for the committed-equals-regenerated checks; the Liberty
# stage's stamp goes, so the regeneration gate judges only libraries written after the snapshot.
snapshot:
	rm -rf $(BUILD)/committed && mkdir -p $(BUILD)/committed
	rm -f $(BUILD)/char/liberty.done
	cp -r $(ROOT)/cells $(BUILD)/committed/cells
	if [ -d $(ROOT)/lib ]; then cp -r $(ROOT)/lib $(BUILD)/committed/lib; fi

# Gates of this stage: the rule table against the deck; two runs identical; committed .mag current.
# Every cell is checked even when an earlier one fails; synth-repro fails if any did.
.PHONY: rules-check synth-repro
rules-check:
	tclsh $(ROOT)/rules/check.tcl
synth-repro:
	@st=0; for c in $(SYNTH_CELLS); do $(MAKE) -s synth-repro-$$c || st=1; done; exit $$st
