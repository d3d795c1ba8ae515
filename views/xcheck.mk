# Ixthal Liberty cross-check of pin capacitance and leakage (make fragment; the including Makefile
# sets ROOT and BUILD).
#
#   liberty-xcheck  every input's rise/fall capacitance, their ranges and `capacitance`, every
#                   leakage_power `when` state and cell_leakage_power of TH22 in $(LIB_DIR) against
#                   independent ngspice benches on the extracted netlist (views/liberty_xcheck.tcl);
#                   run folders build/char/xcheck/w0..w2, every figure in build/char/xcheck/report.txt
ROOT  ?= .
BUILD ?= $(ROOT)/build
TCLSH ?= tclsh

CHAR_NETLIST_TH22 ?= $(BUILD)/TH22/ext/TH22.pex.spice
CHAR_BUILD        ?= $(BUILD)/char
LIB_DIR           ?= $(ROOT)/lib

.PHONY: liberty-xcheck

liberty-xcheck:
	$(TCLSH) $(ROOT)/views/liberty_check.tcl xcheck -lib $(LIB_DIR) -netlist $(CHAR_NETLIST_TH22) -out $(CHAR_BUILD)
