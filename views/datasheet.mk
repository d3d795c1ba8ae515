# Ixthal datasheet pages (make fragment; the including Makefile sets ROOT and BUILD and includes
# netlist/netlist.mk and char/char.mk first).
#
#   datasheet        for each characterised cell ("characterise": true in netlist/cells.json): the
#                    layout picture build/<CELL>/<CELL>.png (KLayout in batch, views/datasheet_png.py,
#                    from build/<CELL>/<CELL>.gds) and the page cells/<CELL>/<CELL>.datasheet.md
#                    (views/datasheet.tcl, from lib/ after `liberty` wrote it, and the kit's Liberty)
#   datasheet-views  the same without running the Liberty stage first (from lib/ as it is)
#   datasheet-check  gate `datasheet` per characterised cell (signoff/datasheet_check.tcl): the committed
#                    page as it was before the run (build/committed/, make snapshot) against the committed
#                    Liberty files and the kit's, the page against a regeneration from lib/, the picture
#                    against the GDS; prints GATE datasheet <CELL> PASS|FAIL, every cell even after a FAIL.
ROOT  ?= .
BUILD ?= $(ROOT)/build
TCLSH ?= tclsh

override DATASHEET_CELLS := $(NETLIST_CHAR_CELLS)
DATASHEET_LYP  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
DATASHEET_PNG_WIDTH := $(shell python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["datasheet"]["png_width_px"])' $(ROOT)/spec/numbers.json 2>&1)

.PHONY: datasheet datasheet-views datasheet-check

datasheet: liberty
	+$(MAKE) --no-print-directory datasheet-views

# The pictures and pages from lib/ as it is (what `datasheet` runs after the Liberty stage).
datasheet-views: $(foreach c,$(DATASHEET_CELLS),$(BUILD)/$(c)/$(c).png)
	@st=0; for c in $(DATASHEET_CELLS); do \
	    $(TCLSH) $(ROOT)/views/datasheet.tcl -cell $$c -lib $(LIB_DIR) -out $(ROOT)/cells/$$c/$$c.datasheet.md || st=1; done; \
	exit $$st

define DATASHEET_PNG_RULE
$(BUILD)/$(1)/$(1).png: $(BUILD)/$(1)/$(1).gds $(ROOT)/views/datasheet_png.py $(ROOT)/spec/numbers.json
	rm -f $$@
	klayout -b -r $(ROOT)/views/datasheet_png.py -rd gds=$(BUILD)/$(1)/$(1).gds -rd cell=$(1) \
	    -rd lyp=$(DATASHEET_LYP) -rd width=$(DATASHEET_PNG_WIDTH) -rd png=$$@
endef
$(foreach c,$(DATASHEET_CELLS),$(eval $(call DATASHEET_PNG_RULE,$(c))))

datasheet-check:
	@st=0; for c in $(DATASHEET_CELLS); do \
	    $(TCLSH) $(ROOT)/signoff/datasheet_check.tcl -cell $$c -page $(BUILD)/committed/cells/$$c/$$c.datasheet.md \
	        -lib $(BUILD)/committed/lib -regenlib $(LIB_DIR) -png $(BUILD)/$$c/$$c.png -gds $(BUILD)/$$c/$$c.gds \
	        -out $(BUILD)/datasheet/$$c || st=1; done; \
	exit $$st
