# The 12-track template: choices and why

The template file is `template/ixthal12t.tcl`; every value there names the rule it follows from (SG13G2
Layout Rules, Rev. 0.4, by section). This page records the choices that are not a single rule.

## Grid
- Cell height 12 Metal1 tracks of 0.42 um (5.04 um); site 0.48 um, one Metal2 track. Columns sit at
  x = k * 0.48 and rows at y = j * 0.42, the kit tech LEF's Metal2 and Metal1 tracks (offset 0), so a
  placer's rows put every cell column on a Metal2 track and every cell row on a Metal1 track.
- Gates and source/drain columns alternate on the columns, so a transistor takes two sites. A denser
  pitch (source/drain shared at the contacted pitch of about 0.51 um) does not keep both gates and
  source/drains on the 0.48 um tracks; TH22 is 16 sites (7.68 um) wide with this choice (`make`; the LEF SIZE, cells/TH22/report.txt names the commit).

## Rings and rails
- ptap1 ring (psd + psc in Magic, p+ Activ with Cont under Metal1, tied to VSS) around the NMOS half;
  ntap1 ring (nsd + nsc, n+ Activ in NWell with Cont under Metal1, tied to VDD) around the PMOS half.
  Magic's own `ptap`/`ntap` types are not used: they write the Substrate marker and nBuLay into GDS.
- The bottom segment of the ptap1 ring lies under the VSS rail and the top segment of the ntap1 ring
  under the VDD rail; rails and those segments are centred on the cell edge, so a row flipped about a
  rail shares them.
- Side segments straddle the cell's left and right edges (half outside the boundary): abutted cells
  share one side segment of the same net. Side segments fully inside the cell were not tried here; a
  measurement on an inverter layout made before this project (the shared toolchain notes) found they
  were clean only with the tie contacts at least 0.09 um from the edge, at the cost of a site.
- A cell too narrow to leave Act.b inside a ring (the one-site fill) gets solid tie blocks instead:
  two side segments 0.48 um apart would leave a hole narrower than Act.b.
- Tie contacts stand on the site grid along horizontal segments and on the track grid along the sides,
  so rows flipped about a shared rail put their contacts on the same spots.
- Rails are Metal1 0.30 um wide (the tie width), which keeps M1.b to a Metal1 wire on rows 1 and 11.

## Device rows
- The closed rings stop GatPoly between the halves; every input crosses in Metal2.
- NMOS gate contacts on row 3, PMOS gate contacts on row 7: a Via1 lands on each. This limits the NMOS
  to 0.56 um wide (pSD.j + pSD.c1 below, Cnt.e above) and the PMOS to 1.40 um.
- Metal1 routing rows: row 5 (between the ring segments) and row 11 (above the PMOS). Row 11 takes no
  Via1: its pad would come within M1.b of the VDD rail; PMOS source/drain stubs join it in Metal1.

## Router
- Metal2 on every inner column and row, Metal1 on terminal stubs and rows 5 and 11. A Via1's Metal2
  pad takes the M2.c1 endcap along x, so two Via1 of different nets never stand on neighbouring columns
  of one row; where two chains of a device row meet with two signal nets, an empty column is left.
- Nets are routed by negotiated congestion (fixed order, no randomness); the effort values are in the
  template (`route_*`).
