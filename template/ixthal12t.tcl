# Ixthal 12-track template for IHP SG13G2.
#
# Read by synth/template.tcl in a child interpreter that offers one command, `rule NAME`, which
# returns a value of the kit's KLayout DRC rule table (rules/rules.tcl). Every value here is either a
# choice of the template (stated as such) or follows from rules named in its comment. All lengths in
# um. "Layout Rules" below means the document "SG13G2 Layout Rules (Rev. 0.4)".
#
# Coordinates: x from the cell's left edge, y from the cell's bottom edge. Routing tracks are
# numbered: column k sits at x = k * site (Metal2 tracks of the kit's tech LEF: pitch 0.48, offset 0),
# row j at y = j * track (Metal1 tracks of the kit's tech LEF: pitch 0.42, offset 0).

# ---- template choices --------------------------------------------------------------------------
set name        ixthal12t
set site_name   IxthalSite12T     ;# the template's own SITE (LEF), distinct from the kit's CoreSite
set tracks      12                ;# choice: 12 Metal1 tracks per row
set track       0.42              ;# kit tech LEF Metal1 PITCH
set site        0.48              ;# kit tech LEF Metal2 PITCH; one site is one Metal2 track wide
set height      [expr {$tracks * $track}]   ;# 5.04
set track_x0    0                 ;# kit tech LEF Metal2 OFFSET: Metal2 tracks at x = k * site
set track_y0    0                 ;# kit tech LEF Metal1 OFFSET: Metal1 tracks at y = j * track

# ---- ties, rings and rails ---------------------------------------------------------------------
# A tie segment (ptap1 in the substrate, ntap1 in NWell) is one row of Cont in Activ:
# width = Cont width + 2 x Activ enclosure of Cont (Layout Rules 5.14, Cnt.a and Cnt.c).
set tie_w       [expr {[rule Cnt_a] + 2 * [rule Cnt_c]}]          ;# 0.30
# Tie contacts stand on the site grid along horizontal segments (x = k * site, so that rows flipped
# about a shared rail put their contacts on the same spots) and on the track grid along the side
# segments (y = j * track).
# Metal1 over a tie segment: Cont width with no side enclosure (Layout Rules 5.16, M1.c = 0); the
# segment is continuous along the ring, which gives the endcap of M1.c1 along its length.
set ring_m1_w   [rule Cnt_a]                                       ;# 0.16
# Rails: Metal1 centred on the cell's bottom (VSS) and top (VDD) edges, as wide as the tie segment
# under them, so that Metal1 on row 1 and row 11 keeps M1.b (Layout Rules 5.16) to the rail.
set rail_w      $tie_w                                              ;# 0.30
# Ring side segments straddle the cell's left and right edges (half outside the boundary): abutted
# cells then share one side segment of the same net, and a cell's own devices stay clear of its
# neighbour's. (Side segments fully inside the cell were not tried here: see docs/template.md.)
set side_straddle 1

# Rows of the ring segments between the NMOS and PMOS halves (track numbers).
set row_nring_top 4                ;# ptap1 ring top segment, centred on row 4 (y 1.68)
set row_pring_bot 6                ;# ntap1 ring bottom segment, centred on row 6 (y 2.52)
# NWell edge between the halves: at least NW.f (substrate tie to NWell) above the ptap1 segment and
# at least NW.e (NWell enclosure of an NWell tie) below the ntap1 segment (Layout Rules 5.1).
set nwell_lo_min [expr {$row_nring_top * $track + $tie_w / 2.0 + [rule NW_f]}]
set nwell_lo_max [expr {$row_pring_bot * $track - $tie_w / 2.0 - [rule NW_e]}]
set nwell_lo     [expr {($nwell_lo_min + $nwell_lo_max) / 2.0}]   ;# 2.10
# NWell top: NW.e above the ntap1 segment under the VDD rail (outside the cell, shared by a row
# flipped about the VDD rail). Sides: NW.e beyond the straddling side segments.
set nwell_hi     [expr {$height + $tie_w / 2.0 + [rule NW_e]}]      ;# 5.43
set nwell_side   [expr {$tie_w / 2.0 + [rule NW_e]}]                ;# 0.39 beyond each edge

# ---- device rows -------------------------------------------------------------------------------
# Gate contacts sit on a routing row so that a Via1 lands on them: NMOS on row 3, PMOS on row 7.
set row_ngate 3
set row_pgate 7
# Source/drain Via1 rows: NMOS row 2, PMOS rows 8, 9, 10.
set rows_nsd {2}
set rows_psd {8 9 10}
# Metal1 routing rows (free horizontal Metal1): row 5 between the rings, row 11 above the PMOS.
set rows_m1 {5 11}
# NMOS Activ: its bottom edge keeps pSD.j (pSD to NFET gate) plus pSD.c1 (pSD enclosure of the
# substrate tie) from the tie under the VSS rail (Layout Rules 5.10). Its top edge keeps Cnt.e
# (Cont on GatPoly to Activ) below the gate contact (Layout Rules 5.14).
set nact_lo      [expr {$tie_w / 2.0 + [rule pSD_j] + [rule pSD_c1]}]                    ;# 0.48
set nact_hi      [expr {$row_ngate * $track - [rule Cnt_a] / 2.0 - [rule Cnt_e]}]         ;# 1.04
# PMOS Activ: bottom edge Cnt.e above the gate contact; top edge keeps pSD.i (pSD enclosure of the
# PFET gate) plus pSD.d1 (pSD to N+Activ in NWell) from the tie under the VDD rail.
set pact_lo      [expr {$row_pgate * $track + [rule Cnt_a] / 2.0 + [rule Cnt_e]}]         ;# 3.16
set pact_hi      [expr {$height - $tie_w / 2.0 - [rule pSD_i] - [rule pSD_d1]}]           ;# 4.56
# Widest devices the rows take (a sizing file asking for more is refused).
set wn_max       [expr {$nact_hi - $nact_lo}]
set wp_max       [expr {$pact_hi - $pact_lo}]

# ---- routing geometry --------------------------------------------------------------------------
# Metal1 wire width on the routing rows, and the Via1 landing pad: Via1 plus V1.c on two sides and
# the V1.c1 endcap on the other two (Layout Rules 5.19); the endcap runs along x.
set m1_w         [rule M1_a]
set v1           [rule V1_a]
# The area painted as Magic's via1 type: the cut plus the border that the kit's Magic GDS style
# keeps around each generated cut (squares-grid with a 5 nm border, equal to M2.c).
set v1_area      [expr {$v1 + 2 * [rule Mn_c]}]                     ;# 0.20
set m1_pad_x     [expr {$v1 + 2 * [rule V1_c1]}]                   ;# 0.29
set m1_pad_y     [expr {$v1 + 2 * [rule V1_c]}]                    ;# 0.21
# Metal2 wire width and pad: Mn.a; Via1 plus M2.c on two sides and the M2.c1 endcap on the other two
# (the kit's maximal deck names them M2.c and M2.c1; the rule table has M2.c as Mn_c). The endcap
# runs along x, so two Via1 of different nets never sit on neighbouring columns of one row.
set m2_w         [rule Mn_a]
set m2_pad_x     [expr {$v1 + 2 * [rule V1_c1]}]                   ;# 0.29
set m2_pad_y     [expr {$v1 + 2 * [rule Mn_c]}]                    ;# 0.20
# A source/drain terminal's Metal1 reaches from its contacts to its column (x = k * site).

# ---- router effort -----------------------------------------------------------------------------
# Choices of the template, not dimensions: the cost of a Via1 against one grid step, the number of
# negotiated-congestion passes, and how many net orders are tried per placement.
set route_via_cost 3
set route_passes   40
set route_orders   4
# Negotiated congestion: the cost of sharing a node starts at route_pres_first and is multiplied
# by route_pres_growth after each pass that left a node shared.
set route_pres_first  0.5
set route_pres_growth 1.6

# ---- pins --------------------------------------------------------------------------------------
# Signal pins: a Metal1 rectangle of the net, centred on a track crossing (column k, row j), the size
# of a Via1 landing pad, so a router's Via1 on the Metal2 track above lands on it.
set pin_w        $m1_pad_x
set pin_h        $m1_pad_y
