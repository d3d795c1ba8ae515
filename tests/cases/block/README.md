# Block test inputs (hand-written for tests/unit/block.test)

- `good.trace`: a two-cycle testbench trace of the four-request-line block (TH22 the only characterised cell) that keeps every rule of `::ixthal::block::sim_check`.
- `rise_after_three.trace`: done rises after only three inputs rose (d still 0).
- `fall_early.trace`: done falls after three inputs fell (b still 1).
- `rise_same_time.trace`: done rises in the same picosecond as the last input (not after it).
- `sta_ok.txt`: a log of block/sta.tcl with four arcs at corner tt.
- `sta_error.txt`: the same with an OpenSTA error line.
- `sta_noend.txt`: the same without its `STA end` line (run cut short).
- `th22_hyst.v`, `th22_and.v`, `th22_or.v`: TH22 stand-in models for the simulation gate: with hysteresis
  (a C-element), without hysteresis (AND: done falls early), and an OR (done rises early).
- `th22.lib.in`: a small TH22 Liberty with a statetable; `@NAME@`, `@K@` are replaced per corner by the test.
- `cells.lef`: LEF text with the template SITE given only by the one-site fill cell.
