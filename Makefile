# Ixthal: `make` regenerates every cell of netlist/cells.json and every view; `make test` runs every
# gate and test. No make file names a cell: the lists come from netlist/cells.json (netlist/netlist.mk).
ROOT  := $(abspath .)
BUILD ?= $(ROOT)/build
export PDK := ihp-sg13g2
# the Tcl interpreter every step runs (fixed: not taken from the environment)
override TCLSH := tclsh
# `make` runs its steps side by side on every core of the machine
NPROC := $(shell nproc)

.PHONY: all regenerate verilog-regen test clean
.DELETE_ON_ERROR:
default: all

include netlist/netlist.mk
include synth/synth.mk
include signoff/signoff.mk
include signoff/behav.mk
include block/block.mk
include char/char.mk
include signoff/liberty.mk
include signoff/power.mk
include views/datasheet.mk
include tests/cases.mk

# One make run on $(NPROC) jobs, going on past a cell that fails (-k) so that every other cell is still
# regenerated; the exit code is non-zero when anything failed. Output is grouped per step (-O).
all:
	+$(MAKE) -j$(NPROC) -k -Otarget --no-print-directory regenerate

# What `all` makes, as a graph: the netlists and CDL of every cell; each cell's layout and LEF
# (synthesised side by side, installed into cells/); the extraction of each characterised cell; the
# Liberty from the extracted netlists (into lib/); then the Verilog models with the Liberty's delays and
# the datasheet pages with their layout pictures (views/datasheet.mk).
regenerate: netlist synth-install $(foreach c,$(NETLIST_CHAR_CELLS),pex-$(c)) liberty verilog-regen datasheet

# The Verilog models read the library that `liberty` just wrote.
verilog-regen: liberty
	+$(MAKE) verilog-views

test:
	tclsh tests/run.tcl

# Liberty gates on the libraries `make` just wrote, against the committed ones (make snapshot): every
# figure regenerated (regen; a FAIL when the Liberty stage did not write them in this run: its stamp
# $(CHAR_BUILD)/liberty.done, deleted by `make snapshot`, is missing), every input arc of each characterised cell re-simulated (resim) and OpenSTA (sta),
# on the committed libraries as they were before the run.
.PHONY: liberty-gates
liberty-gates: char-cells-json
	@st=0; \
	$(TCLSH) $(ROOT)/signoff/liberty_check.tcl regen -committed $(BUILD)/committed/lib -regen $(ROOT)/lib \
	    -written $(CHAR_BUILD)/liberty.done -out $(CHAR_BUILD)/check || st=1; \
	$(call char_resim,$(BUILD)/committed/lib) \
	$(TCLSH) $(ROOT)/signoff/liberty_check.tcl sta -lib $(BUILD)/committed/lib -out $(CHAR_BUILD)/check || st=1; \
	exit $$st

# The per-cell reports of the last `make test`, copied beside the cells (committed as short text).
.PHONY: reports
reports:
	@test -d $(BUILD)/reports || { echo "no reports: run make test first"; exit 1; }
	for f in $(BUILD)/reports/*.txt; do c=$$(basename $$f .txt); cp $$f $(ROOT)/cells/$$c/report.txt; done

clean:
	rm -rf $(BUILD)
