# etchmux_mux2ci_1: clocked-inverter 2:1 mux, X = S ? A1 : A0 (Magic Tcl, drawn from scratch).
# Run by flow/layout.tcl inside Magic with ::outdir set; all coordinates in microns.
#
# Columns, left to right (d = diffusion node, g = gate):
#   dX X | gY output inverter | dra VSS/VDD | gA0 | (a0 stack node) | g1 select of clocked inverter 0 |
#   dy y | g4 select of clocked inverter 1 | (a1 stack node) | gA1 | drb VSS/VDD | gS S-inverter | dsb SB
# Each clocked inverter has its data device at the rail and its select device at y. The select columns
# are split between the rows: g1 is pmos S over nmos SB, g4 pmos SB over nmos S. Only GatPoly and
# Metal1 are used:
#   S  is all GatPoly: the S-inverter gate, a track over the PMOS row to g1's pmos gate, and a track
#      under the NMOS row to g4's nmos gate;
#   SB runs in GatPoly between the rows from g1's nmos gate to g4's pmos gate (under y's Metal1), and
#      in Metal1 from a contact on g4 to the S-inverter's output;
#   y  runs in Metal1 from its two diffusion contacts down the y column, then between the rows to a
#      contact on the output inverter's gate.
# Device sizes (W in um, L 0.13): clocked inverters and S inverter n 0.42 / p 0.60; output inverter
# n 0.72 / p 1.12.

source [file join $::flowdir draw.tcl]

# Eight sites wide: the width (eight site_width) and the height (row_height) come from the
# specification through draw.tcl.
draw::begin etchmux_mux2ci_1 8
set H $draw::height
draw::rows
draw::psd

# Column x positions (centres).
set h 0.065 ;# half the gate length
set dX 0.48;  set gY 0.735; set dra 0.99;  set gA0 1.345; set g1 1.655; set dy 1.91
set g4 2.25;  set gA1 2.65; set drb 2.955; set gS 3.26;   set dsb 3.515

# --- Active -----------------------------------------------------------------------------------
# One strip per row: NMOS 0.72..1.14 (W 0.42), PMOS 2.46..3.06 (W 0.60); the output inverter's part,
# reaching 0.23 past its gate (the diffusion overhang of a FET, Act.c) into the shared rail node dra,
# is taller: NMOS 0.72..1.44 (W 0.72), PMOS 2.06..3.18 (W 1.12). gA0 stands far enough right of dra
# for its contact to keep 0.14 from that taller part (Cnt.e).
set left  [expr {$dX - 0.15}]
set right [expr {$dsb + 0.15}]
set step  [expr {$gY + $h + 0.23}]
draw::rect ndiff $left 0.72 $right 1.14
draw::rect ndiff $left 0.72 $step 1.44
draw::rect pdiff $left 2.46 $right 3.06
draw::rect pdiff $left 2.06 $step 3.18

# --- GatPoly ----------------------------------------------------------------------------------
# Output inverter gate (y), its contact between the rows set right of the column, away from X.
draw::gate $gY 0.54 3.36
draw::polypad [expr {$gY + 0.115}] 1.75
# A0: both data devices of clocked inverter 0; contact above the y wire, set left, away from g1.
draw::gate $gA0 0.54 3.24
draw::polypad [expr {$gA0 - 0.085}] 2.24
# A1: both data devices of clocked inverter 1; contact below the SB wire.
draw::gate $gA1 0.54 3.24
draw::polypad $gA1 1.50
# S: S-inverter gate from the bottom track to the top track; contact set left, away from SB's strap.
draw::gate $gS 0.22 3.56
draw::polypad [expr {$gS - 0.085}] 1.50
# S, top track: over the PMOS row to g1's pmos gate.
draw::rect poly [expr {$g1 - $h}] 3.43 [expr {$gS + $h}] 3.56
draw::gate $g1 2.28 3.56
# S, bottom track: under the NMOS row to g4's nmos gate.
draw::rect poly [expr {$g4 - $h}] 0.22 [expr {$gS + $h}] 0.35
draw::gate $g4 0.22 1.32
# SB: g1's nmos gate up between the rows, across under y to g4, up as g4's pmos gate; contact on g4.
draw::gate $g1 0.54 1.70
draw::rect poly [expr {$g1 - $h}] 1.55 [expr {$g4 + $h}] 1.70
draw::gate $g4 1.55 3.24
draw::polypad $g4 2.18

# --- Diffusion contacts and Metal1 ------------------------------------------------------------
# dX: output X, a strap 0.27 wide (the pin).
draw::strap $dX {0.79 1.13} {2.13 2.47 2.81} 0.74 3.02
draw::rect m1 0.32 0.74 [expr {$dX + 0.11}] 3.02
# dra, drb: sources to the rails.
foreach x [list $dra $drb] {
    draw::strap $x {0.85} {} 0 1.06
    draw::strap $x {} {2.68} 2.63 $H
}
# dy: node y, both rows, then between the rows to the output inverter's gate contact.
draw::strap $dy {0.85} {2.68} 0.80 2.89
draw::rect m1 [expr {$gY + 0.035}] 1.67 [expr {$dy + 0.08}] 1.83
# dsb: SB (S-inverter output), both rows, and the SB wire from g4's contact.
draw::strap $dsb {0.85} {2.68} 0.80 2.89
draw::rect m1 [expr {$g4 - 0.08}] 2.10 [expr {$dsb + 0.08}] 2.26
# Input pins: Metal1 over the gate contacts, wide enough for the router to land Via1 inside.
set pinA0 [list 1.16 2.01 1.65 2.45]
set pinA1 [list 2.29 1.24 2.78 1.87]
set pinS  [list 2.96 1.24 [expr {$dsb - 0.26}] 1.92]
foreach r [list $pinA0 $pinA1 $pinS] { draw::rect m1 {*}$r }

# --- Pins (port order X A0 A1 S VDD VSS, as in the specification) ------------------------------
draw::pin X   1 output signal 0.32 0.74 [expr {$dX + 0.11}] 3.02
draw::pin A0  2 input  signal {*}$pinA0
draw::pin A1  3 input  signal {*}$pinA1
draw::pin S   4 input  signal {*}$pinS
draw::rail_pin VDD 5 power
draw::rail_pin VSS 6 ground

draw::finish $::outdir
