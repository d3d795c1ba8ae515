# The gates tests/run.tcl runs, in order: {name command}. Each command prints GATE lines.
# Cell gates first (the central cell, then the fill and the abutment array), then the block.
set cell_gates {
    {rules       "make -s rules-check"}
    {repro       "make -s synth-repro"}
    {drc-TH22    "make -s drc-TH22"}
    {drc-FILL_1  "make -s drc-FILL_1"}
    {array       "make -s array"}
    {lvs-TH22    "make -s lvs-TH22"}
    {xor         "make -s xor"}
    {lef         "make -s lefcheck"}
    {behaviour   "make -s drive behaviour"}
    {verilog     "make -s verilog"}
    {liberty     "make -s liberty-gates"}
    {liberty-xcheck "make -s liberty-xcheck"}
    {anchor      "make -s anchor"}
}
set block_gates {
    {block       "make -s block-gates; make -s block-xcheck"}
}
