# Tool facts measured while building Ixthal (December 2026)

Each line was seen in a run on this project's machine (8 cores; Magic 8.3.629, KLayout 0.30.8,
ngspice 45, OpenROAD 26Q2, OpenSTA 3.1.0, Icarus Verilog 13) while building the first issue. They add to,
or differ from, the shared toolchain notes the project started from; none is a promise about another
version.

## Magic with the kit's tech file
- The GDS style cuts contacts and vias with `squares-grid`: Cont with no border (a 0.16 um `psc`/`nsc`
  square gives one cut where it is drawn), Via1 with a 5 nm border, so a `via1` area must be 0.20 um
  for one 0.19 um cut. A 0.19 um `via1` area writes no cut at all, silently.
- `gds datestamp no` fixes only the creation date of BGNLIB/BGNSTR; the modification date is still the
  time of the run. The synthesiser rewrites it (synth/stamps.tcl), and the `timestamp` line of the .mag.
- `save some/dir/CELL` names the cell after the whole path in the GDS written afterwards; `cd` into the
  folder and `save CELL` instead.
- `lef write -pinonly` makes the pin the label's rectangle and writes the rest of the pin's own net as
  OBS touching it; OpenROAD's detailed router then finds no access point (DRT-0073). Plain `lef write`
  gives each pin its whole net, GatPoly included; Ixthal keeps the Metal1 and Metal2 of it
  (synth/lef.tcl).
- A label drawn over a Via1 on Metal1 is shrunk by Magic to the Metal1 not covered by the via.
- `exit 1` inside a batch script run by `magic -dnull -noconsole` gives exit code 1; `quit -noprompt`
  before it gives 0.

## KLayout decks
- The DRC deck (ihp-sg13g2.drc, get_drc_values) reads sg13g2_tech_mod.json and merges the rule deck's
  sg13g2_tech_default.json over it: the default file wins for every key it holds (378 keys; the mod
  file adds npn_corner).
- The kit's LVS reports "don't match" for a cell with no devices (the kit's own sg13g2_fill_1 too), so
  FILL_1 gets no LVS run.
- The kit's sg13g2_fill_1 fails pSD.k (minimum pSD area) in the maximal deck when checked alone.

## OpenROAD (standalone script)
- The core's lower edge is moved to a whole number of site heights.
- `place_pins -random_seed` is obsolete and skips pin placement entirely.
- `write_spef` after an estimate writes nothing; `estimate_parasitics -global_routing -spef_file` does.
- `write_verilog` writes VDD and VSS ports even without `-include_pwr_gnd`.
