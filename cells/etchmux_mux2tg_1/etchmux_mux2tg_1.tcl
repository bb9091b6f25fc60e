# etchmux_mux2tg_1: transmission-gate 2:1 mux, X = S ? A1 : A0 (Magic Tcl, drawn from scratch).
# Run by flow/layout.tcl inside Magic with ::outdir set; all coordinates in microns.
#
# Columns, left to right (d = diffusion node, c = gate):
#   d0 SB | c0 S-inverter | d1 VSS/VDD | c1 A0-inverter | d2 A0b | a T0 | d3 y | b T1 | d4 A1b |
#   c4 A1-inverter | d5 VSS/VDD | c5 output inverter | d6 X
# The two transmission gates cross their gates: T0 is nmos(SB)/pmos(S), T1 nmos(S)/pmos(SB). Three nets
# must cross between the rows there (y, S, SB), so:
#   S  runs in GatPoly: from the S-inverter gate over the PMOS row to T0's pmos gate (a), then as a
#      horizontal between the rows to T1's nmos gate (b);
#   SB runs in GatPoly under the NMOS row from the S-inverter's output (d0) to T0's nmos gate (a), then
#      in Metal1 between the rows to T1's pmos gate (b);
#   y  runs in Metal2 from the node between the gates (d3) to the output inverter's gate (c5).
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
set d0 0.47;  set c0 0.81;  set d1 1.065; set c1 1.32;  set d2 1.66
set a  2.00;  set d3 2.255; set b  2.51;  set d4 2.85;  set c4 3.19
set d5 3.445; set c5 3.70;  set d6 4.04

# --- Active -----------------------------------------------------------------------------------
# NMOS row: inverters 0.72..1.44 (W 0.72), transmission gates 0.72..1.20 (W 0.48).
draw::rect ndiff 0.32 0.72 1.70 1.44
draw::rect ndiff 1.50 0.72 3.00 1.20
draw::rect ndiff 2.77 0.72 4.19 1.44
# PMOS row: S and A0/A1 inverters 2.06..3.06 (W 1.00), gates 2.46..3.18 (W 0.72), output 2.06..3.18.
draw::rect pdiff 0.32 2.06 1.81 3.06
draw::rect pdiff 1.50 2.46 3.00 3.18
draw::rect pdiff 2.77 2.06 4.19 3.06
draw::rect pdiff 3.40 2.06 4.19 3.18

# --- GatPoly ----------------------------------------------------------------------------------
set h 0.065 ;# half the gate length
# Inverter gates, each with a contact pad between the rows.
foreach {x top} [list $c1 3.24 $c4 3.24 $c5 3.36] {
    draw::gate $x 0.54 $top
    draw::polypad $x 1.75
}
# S: S-inverter gate, up over the PMOS row, along to a, down as T0's pmos gate, across to b, down as
# T1's nmos gate.
draw::gate $c0 0.54 3.56
draw::polypad $c0 1.75
draw::rect poly [expr {$c0 - $h}] 3.43 [expr {$a + $h}] 3.56
draw::gate $a 1.75 3.56
draw::rect poly [expr {$a - $h}] 1.75 [expr {$b + $h}] 1.88
draw::gate $b 0.54 1.88
# SB: contact under the d0 strap, down the left edge, under the NMOS row to a, up as T0's nmos gate
# to a pad below the S horizontal.
draw::polypad 0.33 1.75
draw::rect poly 0.12 0.22 0.25 1.75
draw::rect poly 0.12 0.22 [expr {$a + $h}] 0.35
draw::gate $a 0.22 1.42
draw::polypad $a 1.42
# T1's pmos gate (SB) with its pad above the S horizontal.
draw::gate $b 2.21 3.36
draw::polypad $b 2.21

# --- Diffusion contacts and Metal1 ------------------------------------------------------------
# d0: SB strap (S-inverter output), joined to the SB poly pad on its left.
draw::strap $d0 {0.79 1.13} {2.13 2.47 2.81} 0.74 3.02
draw::rect m1 0.25 1.62 [expr {$d0 + 0.08}] 1.88
# d1, d5: sources to the rails.
foreach x [list $d1 $d5] {
    draw::strap $x {0.79} {} 0 1.00
    draw::strap $x {} {2.83} 2.78 $H
}
# d2: A0b strap (A0-inverter output, T0 outer side).
draw::strap $d2 {0.86} {2.13 2.47 2.81} 0.81 3.02
# d3: node y, taken up to Metal2 in both rows.
draw::diffcont ndc $d3 {0.86}
draw::rect m1 [expr {$d3 - 0.105}] 0.62 [expr {$d3 + 0.105}] 1.105
draw::diffcont pdc $d3 {2.60 2.94}
draw::rect m1 [expr {$d3 - 0.105}] 2.55 [expr {$d3 + 0.105}] 3.15
# d4: A1b strap (A1-inverter output, T1 outer side).
draw::strap $d4 {0.86} {2.53 2.87} 0.81 3.08
# d6: output X.
draw::strap $d6 {0.79 1.13} {2.13 2.47 2.81} 0.74 3.02
# SB between the rows: from T0's nmos gate pad (a, low) to T1's pmos gate pad (b, high).
draw::rect m1 [expr {$a - 0.08}] 1.29 [expr {$d3 + 0.08}] 1.55
draw::rect m1 [expr {$d3 - 0.08}] 1.29 [expr {$d3 + 0.08}] 2.34
draw::rect m1 [expr {$d3 - 0.08}] 2.08 [expr {$b + 0.08}] 2.34
# Input pins: Metal1 over the gate pads, 0.22-0.27 wide and 1.42 tall so that the router can land Via1
# (0.21 x 0.29 of Metal1) inside them; each keeps 0.18 from the straps and the rail stubs.
set pinS  [list [expr {$c0 - 0.08}] 1.18 0.95 2.60]
set pinA0 [list 1.13 1.18 [expr {$c1 + 0.08}] 2.60]
set pinA1 [list [expr {$c4 - 0.08}] 1.18 3.36 2.60]
foreach r [list $pinS $pinA0 $pinA1] { draw::rect m1 {*}$r }
# Output inverter gate pad, widened to land Via1.
draw::rect m1 [expr {$c5 - 0.155}] 1.50 [expr {$c5 + 0.08}] 2.00

# --- Metal2: node y to the output inverter gate ------------------------------------------------
draw::via1 $d3 0.96
draw::via1 $d3 2.84
draw::via1 [expr {$c5 - 0.05}] 1.75
draw::rect m2 [expr {$d3 - 0.10}] 0.815 [expr {$d3 + 0.10}] 2.985
draw::rect m2 [expr {$d3 - 0.10}] 2.74 [expr {$c5 + 0.05}] 2.94
draw::rect m2 [expr {$c5 - 0.15}] 1.605 [expr {$c5 + 0.05}] 2.94

# --- Pins (port order X A0 A1 S VDD VSS, as in the specification) ------------------------------
draw::pin X   1 output signal [expr {$d6 - 0.08}] 0.74 [expr {$d6 + 0.08}] 3.02
draw::pin A0  2 input  signal {*}$pinA0
draw::pin A1  3 input  signal {*}$pinA1
draw::pin S   4 input  signal {*}$pinS
draw::rail_pin VDD 5 power
draw::rail_pin VSS 6 ground

draw::finish $::outdir
