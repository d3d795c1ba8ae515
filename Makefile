# Ixthal: `make` regenerates every built cell and view; `make test` runs every gate and test.
ROOT  := $(abspath .)
BUILD ?= $(ROOT)/build
export PDK := ihp-sg13g2

.PHONY: all test clean
all:

include netlist/netlist.mk
include synth/synth.mk
include signoff/signoff.mk
include signoff/behav.mk
include block/block.mk

all: netlist synth-install

test:
	tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)
