# The 12-track template: choices and why

The template file is `template/ixthal12t.tcl`; every value there names the rule it follows from (SG13G2
Layout Rules, Rev. 0.4, by section) or says that it is a choice. This page records the choices that are
not a single rule. Figures below are values of the template file as the rule table gives them (read by
`tclsh` with `rules/rules.tcl` and `synth/template.tcl`); cell widths name the run that made them.

## Grid
- Cell height 12 Metal1 tracks of 0.42 um (5.04 um); site 0.48 um, one Metal2 track. Pins stand on
  the kit tech LEF's tracks: x = k * 0.48 (Metal2), y = j * 0.42 (Metal1).
- Devices stand at the contacted pitch the rules allow, L + 2 Cnt.f + Cnt.a (0.51 um for L 0.13), not
  on the 0.48 um site grid: the synthesiser's columns are the devices' source/drain and gate positions
  (every 0.255 um) and the pin tracks. Neighbours in a chain share one source/drain and one contact
  column (the generator's two contact columns are drawn on the same spot, and Magic cuts the Cont of
  the merged area). A chain break costs one empty gate slot (Act.b between the two diffusions).
- The first and last source/drain sit half the ring's side segment, the ring gap (Act.b, and the
  implant edges pSD.c1 + pSD.d / pSD.c + pSD.d1) and Cnt.c plus half a Cont from the cell edge.

## Rings and rails
- ptap1 ring (psd + psc in Magic, p+ Activ with Cont under Metal1, tied to VSS) around the NMOS half;
  ntap1 ring (nsd + nsc, n+ Activ in NWell with Cont under Metal1, tied to VDD) around the PMOS half.
  Magic's own `ptap`/`ntap` types are not used: they write the Substrate marker and nBuLay into GDS.
- The bottom segment of the ptap1 ring lies under the VSS rail and the top segment of the ntap1 ring
  under the VDD rail, with Cont on the site grid; rails and those segments are centred on the cell
  edge, so a row flipped about a rail shares them. Rails run half their width past the side edges.
- Side segments straddle the cell's left and right edges (half outside the boundary): abutted cells
  share one side segment of the same net. Side segments fully inside the cell were not tried here; a
  measurement on an inverter layout made before this project (the shared toolchain notes) found they
  were clean only with the tie contacts at least 0.09 um from the edge, at the cost of a site.
- The inner segments (the ptap1 ring's top, the ntap1 ring's bottom) carry Cont, and Metal1 over it,
  only at the corners, and, in a cell wider than 2 x LU.d (12 um), at as few more places on the site
  grid as keep every stretch of tie Activ within LU.d of a Cont (Layout Rules 7.2.2; placed clear of
  the gate straps). Metal1 over Activ without Cont does not connect, so the rest of the inner segments
  is free for wiring: signals between the NMOS and PMOS halves cross the rings on Metal1 or Metal2.
- A cell too narrow to leave Act.b inside a ring (the one-site fill) gets solid tie blocks instead:
  two side segments 0.48 um apart would leave a hole narrower than Act.b.

## Device rows
- The closed rings stop GatPoly between the halves; every input crosses on metal.
- NMOS Activ is aligned at its top edge (towards the middle of the cell) and PMOS Activ at its bottom
  edge, so the generator's gate contacts (top for NMOS, bottom for PMOS) stand in one line per row.
  The widest NMOS one finger takes is 0.74 um (a choice: the kit's sg13g2_inv_1 NMOS); PMOS up to
  1.285 um. A wider device is drawn in nf fingers through the generator (the smallest nf whose finger
  width lies on the 5 nm grid).
- Neighbours in a chain must be equally wide. The generator aligns each device at its gate-contact
  side, so a narrower device's GatPoly end cap would stand beside a wider device's shared diffusion:
  0.04 um against Gat.d 0.07 (kit DRC of TH22 with a 0.50 um and a 0.74 um NMOS, while building
  issue 5). So the default sizing (netlist/sizing.json) makes every NMOS 0.74 um and every PMOS 1.12
  um; in this template a device's width does not change the cell's width.
- Gate contacts: each gate's Metal1 runs as a strap 0.30 um wide to the routing row next to it
  (row 4 for NMOS, row 7 for PMOS). The PMOS gate contact is placed so that its strap reaches M1.d by
  itself, so a Via1 may land on it directly; this sets the PMOS Activ's bottom at 3.275 um.
- Source/drain contacts join the grid on the rows inside their band whose Via1 pad keeps M1.b from the
  gate straps: NMOS row 2, PMOS rows 9 and 10.

## Router
- Rows y = j * 0.42; columns at every device position and pin track; Metal1 and Metal2 both run both
  ways. Spacing is kept by construction: a node whose wire or Via1 pad would come within M1.b/Mn.b of
  another net's fixed Metal1 is not usable by that net; two nodes of one row closer than a Via1 pad
  plus the layer's spacing cannot carry different nets; Via1 cuts of any nets keep V1.b; Metal2 keeps
  half of Mn.b from the side edges. Nets are routed by negotiated congestion (fixed order, no
  randomness); the planner then grows any group below M1.d or Mn.d, bridges same-net gaps, and checks
  its own shapes (spacing between nets, minimum area) before Magic draws anything.
- When routing fails at one width, the best placements are widened by one empty device slot where the
  routing was contested (a chain split at a supply node first) and tried again; the counts are in the
  template (`place_tries`, `widen_steps`, `place_keep_widen`, `route_passes`, `route_stall`). No limit
  is in seconds.
