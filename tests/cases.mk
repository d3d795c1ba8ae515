# Ixthal generated test functions (specification S12): make fragment, included by the top Makefile
# after netlist/netlist.mk and synth/synth.mk. Needs ROOT and BUILD.
#
# Each function of tests/cases/functions/functions.json (written by `make netlist-cases`) is a case,
# built only under $(BUILD)/cases/<ID>/ (build output; nothing of a case is committed):
#   <ID>.gnet, <ID>.cdl   netlist/thgen.tcl from the function (-m, -weights, -inputs, -output, -name,
#                         sizing entry from netlist/sizing.json): the CDL from the equation
#   <ID>.mag/.lef/.gds    the synthesiser, as for a cell (synth/synth.mk SYNTH_RECIPE: IXTHAL_CELL=<ID>,
#                         IXTHAL_GNET, IXTHAL_MAG and IXTHAL_BUILD = the case folder), timed into
#                         synth.seconds
#   drc/, lvs/            the kit's DRC and LVS run folders (tests/case.tcl)
# Targets:
#   case-synth-<ID>  the netlist and the layout of one case
#   case-<ID>        one case through tests/case.tcl: synthesis, then the kit's DRC (main and maximal
#                    decks, deep, --no_density) and LVS against the CDL; prints
#                    GATE case-drc <ID> PASS|FAIL ... and GATE case-lvs <ID> PASS|FAIL ...
#   cases            every case (make -j N -O cases runs them side by side)
# The case list is read only when one of these targets is asked for; a functions.json that cannot be
# read, or an entry make cannot carry, stops make with the reason.

CASES_JSON  := $(ROOT)/tests/cases/functions/functions.json
CASES_BUILD := $(BUILD)/cases
CASES_NETLIST_SRC := $(NETLIST_GEN) $(NETLIST_DIR)/thfunc.tcl $(NETLIST_DIR)/gnet.tcl $(NETLIST_DIR)/sizing.json

ifneq ($(filter case-% cases,$(MAKECMDGOALS)),)
# One word per case, "<id>:<m>:<w1,w2..>:<in1,in2..>:<output>:<sizing entry>", after "OK".
CASES_SELECT := $(shell python3 -c 'import json,re,sys; \
  f = json.load(open(sys.argv[1]))["functions"]; \
  name = lambda s: isinstance(s, str) and re.fullmatch("[A-Za-z][A-Za-z0-9_]*", s) is not None; \
  bad = [str(e.get("id")) for e in f if not (name(e.get("id")) and type(e.get("m")) is int \
         and isinstance(e.get("weights"), list) and all(type(w) is int for w in e["weights"]) \
         and isinstance(e.get("inputs"), list) and all(name(i) for i in e["inputs"]) \
         and name(e.get("output")) and name(e.get("sizing")))]; \
  print("ERROR entries that make cannot carry: " + " ".join(bad) if bad else " ".join(["OK"] + [":".join( \
        [e["id"], str(e["m"]), ",".join(map(str, e["weights"])), ",".join(e["inputs"]), e["output"], e["sizing"]]) \
        for e in f]))' $(CASES_JSON) 2>&1)
ifneq ($(firstword $(CASES_SELECT)),OK)
$(error tests/cases.mk: no case list from $(CASES_JSON): $(CASES_SELECT))
endif
override CASES_LIST := $(wordlist 2,$(words $(CASES_SELECT)),$(CASES_SELECT))
override CASES      := $(foreach w,$(CASES_LIST),$(firstword $(subst :, ,$(w))))
cases_comma := ,
cases_field = $(subst $(cases_comma), ,$(word $(2),$(subst :, ,$(1))))

# $(1) id, $(2) m, $(3) weights, $(4) inputs, $(5) output, $(6) sizing entry
define CASES_RULES
$(CASES_BUILD)/$(1)/$(1).gnet $(CASES_BUILD)/$(1)/$(1).cdl &: $(CASES_NETLIST_SRC) $(CASES_JSON)
	mkdir -p $(CASES_BUILD)/$(1)
	$(TCLSH) $(NETLIST_GEN) -m $(2) -weights "$(3)" -inputs "$(4)" -output $(5) -name $(1) \
	    -sizing $(NETLIST_DIR)/sizing.json -entry $(6) \
	    -gnet $(CASES_BUILD)/$(1)/$(1).gnet -cdl $(CASES_BUILD)/$(1)/$(1).cdl
$(CASES_BUILD)/$(1)/$(1).gds: $(CASES_BUILD)/$(1)/$(1).gnet $(SYNTH_SRC)
$(call SYNTH_RECIPE,$(1),$(CASES_BUILD)/$(1)/$(1).gnet,$(CASES_BUILD)/$(1),)
case-synth-$(1): $(CASES_BUILD)/$(1)/$(1).gds $(CASES_BUILD)/$(1)/$(1).cdl
case-$(1):
	@$(TCLSH) $(ROOT)/tests/case.tcl $(1)
endef
$(foreach w,$(CASES_LIST),$(eval $(call CASES_RULES,$(call cases_field,$(w),1),$(call cases_field,$(w),2),$(call cases_field,$(w),3),$(call cases_field,$(w),4),$(call cases_field,$(w),5),$(call cases_field,$(w),6))))

.PHONY: cases $(foreach c,$(CASES),case-$(c) case-synth-$(c))
cases: $(foreach c,$(CASES),case-$(c))
endif
