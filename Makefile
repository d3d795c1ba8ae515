# Ixthal: `make` regenerates every built cell and view; `make test` runs every gate and test.
ROOT  := $(abspath .)
BUILD ?= $(ROOT)/build
export PDK := ihp-sg13g2

.PHONY: all test clean
default: all

include netlist/netlist.mk
include synth/synth.mk
include signoff/signoff.mk
include signoff/behav.mk
include block/block.mk
include char/char.mk
include views/xcheck.mk

# In order: netlists and CDL, layouts and LEF (installed into cells/), extraction, Liberty from the
# extracted netlist (into lib/), Verilog with the Liberty's delays.
all:
	$(MAKE) netlist
	$(MAKE) synth-install
	$(MAKE) pex-TH22
	$(MAKE) liberty
	$(MAKE) verilog-views

test:
	tclsh tests/run.tcl

# Liberty gates on the libraries `make` just wrote, against the committed ones (make snapshot).
.PHONY: liberty-gates
liberty-gates:
	$(TCLSH) $(ROOT)/views/liberty_check.tcl all -committed $(BUILD)/committed/lib -regen $(ROOT)/lib \
	    -netlist $(CHAR_NETLIST_TH22) -out $(CHAR_BUILD)/check

# The per-cell reports of the last `make test`, copied beside the cells (committed as short text).
.PHONY: reports
reports:
	@test -d $(BUILD)/reports || { echo "no reports: run make test first"; exit 1; }
	for f in $(BUILD)/reports/*.txt; do c=$$(basename $$f .txt); cp $$f $(ROOT)/cells/$$c/report.txt; done

clean:
	rm -rf $(BUILD)
