# etchmux_mux2tg_1: transmission-gate 2:1 mux, X = S ? A1 : A0 (Magic Tcl, drawn from scratch).
# Run by flow/layout.tcl inside Magic with ::outdir set; all coordinates in microns.
#
# Columns, left to right (d = diffusion node, g = gate):
#   dX X | gY output inverter | dra VSS/VDD | gA0 A0-inverter | da0 A0b | g0 T0 | dy y | g1 T1 |
#   da1 A1b | gA1 A1-inverter | drb VSS/VDD | gS S-inverter | dsb SB
# The two transmission gates cross their gates: T0 (g0) is nmos SB / pmos S, T1 (g1) nmos S / pmos SB.
# y, S and SB cross between the rows there, and the A0b and A1b straps (da0, da1) close that part of
# the channel on both sides. Only GatPoly and Metal1 are used:
#   S  is all GatPoly: the S-inverter gate, a track over the PMOS row to g0's pmos gate, and a track
#      under the NMOS row to g1's nmos gate;
#   SB runs in GatPoly between the rows from g0's nmos gate to g1's pmos gate (under y's Metal1), then
#      in Metal1 from a contact on g1 up over T1's pmos gate, along a track over the PMOS row (there is
#      no VDD strap between g1 and gA1), down over the A1-inverter's pmos gate and between the rows to
#      the S-inverter's output;
#   y  runs in Metal1 down its column, along a track under the NMOS row (no VSS strap between dy and
#      gA0), up over the A0-inverter's nmos gate and between the rows to a contact on the output
#      inverter's gate.
# Device sizes (W in um, L 0.13): inverters on S, A0, A1: n 0.72 / p 1.00; T0, T1: n 0.48 / p 0.72;
# output inverter: n 0.72 / p 1.12.

source [file join $::flowdir draw.tcl]

# Nine sites wide: the width (nine site_width) and the height (row_height) come from the
# specification through draw.tcl.
draw::begin etchmux_mux2tg_1 9
set H $draw::height
draw::rows
draw::psd

# Column x positions (centres).
set h 0.065 ;# half the gate length
set dX  0.42;  set gY  0.675; set dra 0.93;  set gA0 1.27;  set da0 1.61;  set g0 1.865
set dy  2.12;  set g1  2.46;  set da1 2.80;  set gA1 3.14;  set drb 3.48;  set gS  3.765
set dsb 4.02

# --- Active -----------------------------------------------------------------------------------
# NMOS: inverters 0.72..1.44 (W 0.72), transmission gates 0.72..1.20 (W 0.48). PMOS: output inverter
# 2.06..3.18 (W 1.12), A0-inverter 2.18..3.18 (W 1.00), transmission gates 2.35..3.07 (W 0.72),
# A1- and S-inverter 2.07..3.07 (W 1.00). Where the S track passes over the PMOS row (g0 to gS) the
# gates end 0.18 under it, so the PMOS there stops at 3.07. Each step in height stays 0.23 from the
# gates on both sides of it (Act.c).
set left  [expr {$dX - 0.15}]
set right [expr {$dsb + 0.15}]
set stepL [expr {$da0 - 0.04}]
set stepY [expr {$gY + $h + 0.23}]
draw::rect ndiff $left  0.72 $stepL 1.44
draw::rect ndiff $stepL 0.72 $da1   1.20
draw::rect ndiff $da1   0.72 $right 1.44
draw::rect pdiff $left  2.06 $stepY 3.18
draw::rect pdiff $stepY 2.18 $stepL 3.18
draw::rect pdiff $stepL 2.35 $da1   3.07
draw::rect pdiff $da1   2.07 $right 3.07

# --- GatPoly ----------------------------------------------------------------------------------
# Output inverter (y): contact between the rows, set right of the column, away from the X strap.
draw::gate $gY 0.54 3.36
draw::polypad [expr {$gY + 0.115}] 1.66
# A0-inverter: contact high between the rows, over y's Metal1.
draw::gate $gA0 0.54 3.36
draw::polypad $gA0 1.96
# A1-inverter: contact low between the rows, under SB's Metal1.
draw::gate $gA1 0.54 3.25
draw::polypad $gA1 1.66
# S: S-inverter gate from the bottom track to the top track; contact low, set left, away from SB.
draw::gate $gS 0.22 3.56
draw::polypad [expr {$gS - 0.085}] 1.66
# S, top track: over the PMOS row to g0's pmos gate.
draw::rect poly [expr {$g0 - $h}] 3.43 [expr {$gS + $h}] 3.56
draw::gate $g0 2.17 3.56
# S, bottom track: under the NMOS row to g1's nmos gate.
draw::rect poly [expr {$g1 - $h}] 0.22 [expr {$gS + $h}] 0.35
draw::gate $g1 0.22 1.38
# SB: g0's nmos gate up between the rows, across under y to g1, up as g1's pmos gate; contact on g1.
draw::gate $g0 0.54 1.69
draw::rect poly [expr {$g0 - $h}] 1.56 [expr {$g1 + $h}] 1.69
draw::gate $g1 1.56 3.25
draw::polypad $g1 1.80

# --- Diffusion contacts and Metal1 ------------------------------------------------------------
# dX: output X, a strap 0.27 wide (the pin).
draw::strap $dX {0.79 1.13} {2.13 2.47 2.81} 0.74 3.02
draw::rect m1 [expr {$dX - 0.16}] 0.74 [expr {$dX + 0.11}] 3.02
# dra, drb: sources to the rails (one contact in the NMOS row, so that the wires between the rows
# pass above it).
foreach x [list $dra $drb] {
    draw::strap $x {0.79} {} 0 1.00
    draw::strap $x {} {2.40 2.74} 2.35 $H
}
# da0, da1: A0b and A1b, each a strap from the NMOS row to the PMOS row.
draw::strap $da0 {0.86} {2.45 2.79} 0.81 3.00
draw::strap $da1 {0.86} {2.45 2.79} 0.81 3.00
# dy: node y, its strap down to the track under the NMOS row, along to gA0, up over the
# A0-inverter's nmos gate and between the rows to the output inverter's gate contact. The track keeps
# 0.22 from the VSS rail, a wide Metal1 it runs beside for 1 um (M1.e).
draw::strap $dy {0.86} {2.45 2.79} 0.44 3.00
draw::rect m1 [expr {$gA0 - 0.08}] 0.44 [expr {$dy + 0.08}] 0.60
draw::rect m1 [expr {$gA0 - 0.08}] 0.44 [expr {$gA0 + 0.08}] 1.56
draw::rect m1 [expr {$gY + 0.035}] 1.40 [expr {$gA0 + 0.08}] 1.56
# dsb: SB (S-inverter output), both rows.
draw::strap $dsb {0.79 1.13} {2.14 2.48 2.82} 0.74 3.03
# SB from g1's contact: up over T1's pmos gate, the track over the PMOS row to gA1, down over the
# A1-inverter's pmos gate, and between the rows to the dsb strap.
draw::rect m1 [expr {$g1 - 0.08}] 1.67 [expr {$g1 + 0.08}] 3.36
draw::rect m1 [expr {$g1 - 0.08}] 3.20 [expr {$gA1 + 0.08}] 3.36
draw::rect m1 [expr {$gA1 - 0.08}] 1.97 [expr {$gA1 + 0.08}] 3.36
draw::rect m1 [expr {$gA1 - 0.08}] 1.97 [expr {$dsb + 0.08}] 2.13
# Input pins: Metal1 over the gate contacts, at least 0.26 across so that the router can land a
# Via1 (0.21 x 0.29 of Metal1) inside them.
set pinA0 [list 1.05 1.76 [expr {$gA0 + 0.08}] 2.14]
set pinA1 [list [expr {$gA1 - 0.08}] 1.30 [expr {$gA1 + 0.18}] 1.79]
set pinS  [list [expr {$gS - 0.265}] 1.30 [expr {$gS - 0.005}] 1.79]
foreach r [list $pinA0 $pinA1 $pinS] { draw::rect m1 {*}$r }

# --- Pins (port order X A0 A1 S VDD VSS, as in the specification) ------------------------------
draw::pin X   1 output signal [expr {$dX - 0.16}] 0.74 [expr {$dX + 0.11}] 3.02
draw::pin A0  2 input  signal {*}$pinA0
draw::pin A1  3 input  signal {*}$pinA1
draw::pin S   4 input  signal {*}$pinS
draw::rail_pin VDD 5 power
draw::rail_pin VSS 6 ground

draw::finish $::outdir
