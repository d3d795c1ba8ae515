# Ixthal 12-track template for IHP SG13G2.
#
# Read by synth/template.tcl in a child interpreter that offers one command, `rule NAME`, which
# returns a value of the kit's KLayout DRC rule table (rules/rules.tcl). Every value here is either a
# choice of the template (stated as such) or follows from rules named in its comment. All lengths in
# um. "Layout Rules" below means the document "SG13G2 Layout Rules (Rev. 0.4)".
#
# Coordinates: x from the cell's left edge, y from the cell's bottom edge. Pins sit on the routing
# tracks of the kit's tech LEF: x = k * site (Metal2 tracks, pitch 0.48, offset 0), y = j * track
# (Metal1 tracks, pitch 0.42, offset 0). The synthesiser's own wiring runs on rows y = j * track and
# on columns at the devices' source/drain and gate positions and the pin tracks.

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
# Tie contacts stand on the site grid along the segments under the rails (x = k * site, so that
# rows flipped about a shared rail put their contacts on the same spots) and on the track grid along
# the side segments (y = j * track).
# Metal1 over a tie contact: Cont width with no side enclosure and the M1.c1 endcap along the
# segment (Layout Rules 5.16, M1.c = 0, M1.c1).
set ring_m1_w   [rule Cnt_a]                                       ;# 0.16
# The inner segments (the ptap1 ring's top, the ntap1 ring's bottom) carry Cont, and Metal1 over
# it, only at their ends (the corners with the side segments) and where the latch-up rules ask for
# one: no point of a tie's Activ may lie farther than LU.d (NWell tie) or LU.d1 (substrate tie) from
# a Cont (Layout Rules 7.2.2; the rule table holds LU_d for both). Metal1 over Activ without Cont
# does not connect, so the rest of each inner segment is free for Metal1 wiring.
set ring_cnt_gap_max [expr {2 * [rule LU_d]}]                      ;# 12.0 between Cont along a segment
# Rails: Metal1 centred on the cell's bottom (VSS) and top (VDD) edges, as wide as the tie segment
# under them, so that Metal1 on row 1 and row 11 keeps M1.b (Layout Rules 5.16) to the rail.
set rail_w      $tie_w                                              ;# 0.30
# Ring side segments straddle the cell's left and right edges (half outside the boundary): abutted
# cells then share one side segment of the same net, and a cell's own devices stay clear of its
# neighbour's. (Side segments fully inside the cell were not tried here: see docs/template.md.)
set side_straddle 1

# ---- device rows -------------------------------------------------------------------------------
# The Via1 cut (Layout Rules 5.19, V1.a), used below for the Via1 landing pad on a gate's row.
set v1           [rule V1_a]
# NMOS: Activ aligned at its top edge (towards the middle of the cell), so that the generator's top
# gate contacts stand in one line. Bottom limit: pSD.j (pSD to NFET gate) plus pSD.c1 (pSD
# enclosure of the substrate tie) above the tie under the VSS rail (Layout Rules 5.10).
set nact_lo      [expr {$tie_w / 2.0 + [rule pSD_j] + [rule pSD_c1]}]                    ;# 0.48
# Choice: the widest NMOS one finger takes is the kit's sg13g2_inv_1 NMOS (0.74 um); a wider
# device is drawn in fingers.
set wn_max       0.74
set nact_hi      [expr {$nact_lo + $wn_max}]                                             ;# 1.22
# The generator's gate contact: Cnt.e (Cont on GatPoly to Activ) above the Activ; its GatPoly head
# is the Cont plus Cnt.d on each side (Layout Rules 5.14).
set gate_head    [expr {[rule Cnt_a] + 2 * [rule Cnt_d]}]                                ;# 0.30
set ngate_y      [expr {$nact_hi + [rule Cnt_e] + [rule Cnt_a] / 2.0}]                   ;# 1.44
# ptap1 ring top segment: its Activ keeps Gat.d (GatPoly to Activ, Layout Rules 5.8) from the gate heads.
set nring_y      [expr {$ngate_y + $gate_head / 2.0 + [rule Gat_d] + $tie_w / 2.0}]     ;# 1.81
# NWell edge between the halves: NW.f (NWell to substrate tie) above the ptap1 segment (Layout Rules 5.1).
set nwell_lo     [expr {$nring_y + $tie_w / 2.0 + [rule NW_f]}]                          ;# 2.20
# ntap1 ring bottom segment: NW.e (NWell enclosure of an NWell tie) above the NWell edge.
set pring_y      [expr {$nwell_lo + [rule NW_e] + $tie_w / 2.0}]                         ;# 2.59
# Each gate contact's Metal1 runs as a strap to the routing row next to it towards the middle of
# the cell (nrow 4, prow 7). Choice: the strap is 0.30 um wide, wide enough for a Via1 landing pad
# (m1_pad_x below) and narrow enough that two straps at the contacted device pitch (0.51 um for
# L 0.13) keep M1.b (Layout Rules 5.16) between them.
set gate_strap_w 0.30
set pgate_row    7
# PMOS gate contacts: the GatPoly head keeps Gat.d from the ntap1 segment's Activ; and the gate's
# strap, from the Via1 pad on pgate_row to the top of the contact's Metal1, reaches M1.d (minimum
# Metal1 area) by itself, so that a Via1 may land on a PMOS gate directly. (An NMOS gate's strap up
# to its row is long enough already.)
set pgate_y      [expr {max($pring_y + $tie_w / 2.0 + [rule Gat_d] + $gate_head / 2.0,
                            $pgate_row * $track - $v1 / 2.0 - [rule V1_c]
                            + ceil([rule M1_d] / $gate_strap_w / [rule grid]) * [rule grid]
                            - [rule Cnt_a] / 2.0)}]                                     ;# 3.055
# PMOS: Activ aligned at its bottom edge, Cnt.e below the gate contact; top edge keeps pSD.i (pSD
# enclosure of the PFET gate) plus pSD.d1 (pSD to N+Activ in NWell) from the tie under the VDD rail.
set pact_lo      [expr {$pgate_y + [rule Cnt_a] / 2.0 + [rule Cnt_e]}]                   ;# 3.275
set pact_hi      [expr {$height - $tie_w / 2.0 - [rule pSD_i] - [rule pSD_d1]}]          ;# 4.56
set wp_max       [expr {$pact_hi - $pact_lo}]                                            ;# 1.285
# NWell top: NW.e above the ntap1 segment under the VDD rail (outside the cell, shared by a row
# flipped about the VDD rail). Sides: NW.e beyond the straddling side segments.
set nwell_hi     [expr {$height + $tie_w / 2.0 + [rule NW_e]}]                           ;# 5.43
set nwell_side   [expr {$tie_w / 2.0 + [rule NW_e]}]                                     ;# 0.39 beyond each edge
# Device Activ to a ring side segment's Activ: Act.b, and the implant edge between them: pSD.c1 +
# pSD.d for the NMOS (pSD of the substrate tie to N+Activ), pSD.c + pSD.d1 for the PMOS (pSD of the
# device to the NWell tie's N+Activ) (Layout Rules 5.5 and 5.10).
set ring_gap     [expr {max([rule Act_b], [rule pSD_c1] + [rule pSD_d], [rule pSD_c] + [rule pSD_d1])}]   ;# 0.21

# ---- routing geometry --------------------------------------------------------------------------
# Rows y = j * track, j = 1 .. tracks - 1. Columns: every source/drain and gate position of the
# devices (the contacted pitch, Layout Rules 5.8 and 5.14: L + 2 Cnt.f + Cnt.a per device) and every
# pin track x = k * site.
# Metal1 wire width and the Via1 landing pad: Via1 plus V1.c on two sides and the V1.c1 endcap on the
# other two (Layout Rules 5.19); the endcap runs along x.
set m1_w         [rule M1_a]
# The area painted as Magic's via1 type: the cut plus the border that the kit's Magic GDS style
# keeps around each generated cut (squares-grid with a 5 nm border, equal to M2.c).
set v1_area      [expr {$v1 + 2 * [rule Mn_c]}]                     ;# 0.20
set m1_pad_x     [expr {$v1 + 2 * [rule V1_c1]}]                   ;# 0.29
set m1_pad_y     [expr {$v1 + 2 * [rule V1_c]}]                    ;# 0.21
# Metal2 wire width and pad: Mn.a; Via1 plus M2.c on two sides and the M2.c1 endcap on the other two
# (the kit's maximal deck names them M2.c and M2.c1; the rule table has M2.c as Mn_c).
set m2_w         [rule Mn_a]
set m2_pad_x     [expr {$v1 + 2 * [rule V1_c1]}]                   ;# 0.29
set m2_pad_y     [expr {$v1 + 2 * [rule Mn_c]}]                    ;# 0.20
# Two grid nodes of different nets on one row must be at least a pad plus the layer's spacing
# apart (M1.b, Mn.b); rows are a track apart, which keeps a pad plus the spacing in y.
set m1_sep       [expr {$m1_pad_x + [rule M1_b]}]                  ;# 0.47
set m2_sep       [expr {$m2_pad_x + [rule Mn_b]}]                  ;# 0.50
# Metal2 keeps half of Mn.b from the cell's left and right edges, so that abutted cells keep Mn.b
# between their Metal2; Metal2 stays off rows 0 and 12 (the rails, shared with the next row).
set m2_edge      [expr {[rule Mn_b] / 2.0}]

# ---- router effort -----------------------------------------------------------------------------
# Choices of the template, not dimensions. Costs per um of wire on each layer and direction, and
# per Via1 (in um of wire); negotiated-congestion passes; how many placements are tried at one
# width, and how many times the cell is widened by one empty device slot before the synthesiser
# gives up with an error. All are counts: no limit is in seconds.
set route_cost_m1_h   1.0
set route_cost_m1_v   1.5
set route_cost_m2_h   2.0
set route_cost_m2_v   1.0
set route_cost_via    0.8
set route_passes      80
# A routing attempt stops early once its count of contested nodes has not gone down for this many
# passes in a row.
set route_stall       20
set route_pres_first  0.5
set route_pres_growth 1.6
set place_tries       6
set widen_steps       8
# After each round, the placements that came nearest to routing (fewest contested nodes) are the
# ones widened for the next round.
set place_keep_widen  3
# A placement that failed is widened by one empty slot for every place_contested_per_slot nodes its
# routing left contested, at most place_widen_max slots at a time.
set place_contested_per_slot 15
set place_widen_max   2
# How many chain sets per device row, orders of one chain set, and orders kept per row before the
# two rows are paired (counts).
set place_covers       6
set place_arrangements 384
set place_keep_row     6
# Widening: a slot cut inside a chain at a signal node (which the router must then join across the
# slot) counts as this many columns farther than one cut at a supply node.
set place_split_signal 3

# ---- pins --------------------------------------------------------------------------------------
# Signal pins: a Metal2 pad of the net centred on a track crossing (column k, row j), as large as the
# Metal2 of the kit tech LEF's Via2_XX (Vn.a with Vn.c1 on two sides and 0.01 um on the other two, as
# that LEF draws it: 0.29 x 0.21), so a router's Via2 from the Metal3 track above lands inside it; the
# cell keeps other nets' Metal2 a pad plus Mn.b away along the row, and a track above and below. The
# pin is the net's Metal1 and this pad.
set pin_w        [expr {[rule Vn_a] + 2 * [rule Vn_c1]}]      ;# 0.29
set pin_h        $m1_pad_y                                     ;# 0.21
