# Ixthal: how the parts fit

Data flows one way. Each folder is one stage; a stage reads only what the stages before it write.

    spec/ ─► rules/, template/ ─► netlist/ ─► synth/ ─► views/, char/ ─► signoff/ ─► block/
                                                         cells/<CELL>/ and lib/ hold the committed outputs

| folder | what it holds | language |
|---|---|---|
| spec/ | SPEC.md (the specification in the project's words, stable IDs), numbers.json (every number a check reads), unmet.tsv (the unmet list) | text, JSON |
| rules/ | rules.tcl: reads the kit's KLayout DRC rule values (tcllib json) | Tcl |
| template/ | the cell template (track, site, rails, rings, implant edges), read by synth | Tcl |
| netlist/ | cells.json (each cell's threshold function and sizing); thgen.tcl: threshold function to gate netlist (.gnet) and CDL | Tcl |
| synth/ | the Magic synthesiser: order.tcl (diffusion chains), place.tcl (fingers, chain placement, widening), route.tcl (grid router), shapes.tcl (rings, straps, wires, own checks), plan.tcl (attempts), devgeom.tcl (generator geometry), magic_draw.tcl (kit device generators, Magic DRC of each plan, .mag, GDS), lef.tcl (LEF for a router) | Magic Tcl |
| char/ | ngspice benches and the characteriser; the inv_1 anchor | Tcl, SPICE |
| views/ | Liberty, Verilog and datasheet writers | Tcl |
| signoff/ | DRC, LVS, extraction, drive check, LEF check, XOR: wrappers and verdict parsers | Tcl, KLayout Python |
| block/ | the completion-tree block: Verilog netlist, OpenROAD script, KLayout merge, block checks | Tcl, Python |
| cells/<CELL>/ | committed per-cell views: .mag, .lef, .cdl, .v, report.txt | |
| lib/ | committed Liberty files, one per corner, all cells | Liberty |
| tests/ | run.tcl (the runner CI calls), gates.tcl, case.tcl and cases.mk (the generated cases), unit/ (tcltest files), cases/ (inputs the project writes), fixtures/ (files taken from elsewhere), faults/ (planted-bug patches) | Tcl |

## Conventions every stage keeps
- Build output goes under `build/` only (git-ignored). One run folder per worker: `build/<CELL>/<stage>/` or, for a
  fault copy, the copy's own `build/`.
- Every script sets `PDK=ihp-sg13g2` itself and finds the kit through `$PDK_ROOT` (never a literal path).
  Python for the kit's run_drc.py and run_lvs.py is `$PYTHON_EXE` (python3 when unset).
- Numbers a check compares against (corners, limits, tolerances, table indices) are read from `spec/numbers.json`
  (tcllib json); no check carries its own copy.
- A gate prints one line per verdict: `GATE <gate> <subject> PASS|FAIL <figure>` and exits 0 only when every verdict it
  printed is PASS. A missing tool, file, report section, an unparsed line, a crash or a time-out is a FAIL with the
  reason as the figure, never a PASS.
- ngspice: a copy of the kit's `.spiceinit` beside each deck with `set num_threads=1` added; one run folder per worker.
- Magic batch: `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc script.tcl`.

## The gate netlist (.gnet), written by netlist/thgen.tcl, read by synth/ and signoff/
A Tcl-list text file, one record per line, `#` starts a comment line:

    cell TH22
    function 2 {1 1}          ;# threshold m, weights w1..wn
    inputs A B
    output Z
    internal X                ;# the node that drives the output stage (Z = not X)
    supplies VDD VSS
    device MP0 pmos d X g A s n1 b VDD w 1.12 l 0.13 network go_null

`network` is one of go_null, hold_null (PMOS), go_data, hold_data (NMOS), fb_p, fb_n (the feedback pair, gate Z),
out_p, out_n (the output inverter). Internal nodes other than X are named n1, n2 ... in a fixed order.
The `function` record holds the weights as built: a weight above the threshold is taken as the threshold
(the same function), and a comment line names the weights as given.

Static form: when every weight (once clamped) equals the threshold (TH12, TH13, TH14; also m 2, weights 2 2),
every input alone reaches the threshold and the gate has nothing to hold. The file then holds only go_data
(NMOS, every input in parallel from X to VSS), go_null (PMOS, every input in series from X to VDD) and
out_p/out_n: no hold_null, hold_data, fb_p or fb_n records (TH12: 6 devices). The records and their format
are the same; a reader tells the form by the networks present, and a comment line says "Static form".

## The CDL, written by netlist/thgen.tcl from the equation (never from layout)
`cells/<CELL>/<CELL>.cdl`, kit form: `.SUBCKT TH22 A B Z VDD VSS`, then
`MN0 Z X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1`. Port order: inputs, output, VDD, VSS.
The layout's port order (Magic port indices) is the same.
