# etchmux_mux2aoi_1: AOI-style static 2:1 mux, X = S ? A1 : A0 (Magic Tcl, drawn from scratch).
# Run by flow/layout.tcl inside Magic with ::outdir set; all coordinates in microns.
#
# Circuit: S-inverter S -> SB; AOI22 y = !(A0*SB + A1*S); output inverter y -> X.
# Columns, left to right (c = diffusion column, s = gate slot; NMOS row / PMOS row):
#   c0 SB/SB | s0 S-inverter | c1 VSS/VDD | s1 S/SB | c2 nb/m | s2 A1/S | c3 y/y | s3 SB/A1 |
#   c4 na/m | s4 A0/A0 | c5 VSS/VDD | s5 output inverter | c6 X/X
# One Activ strip per row, no break: the NMOS pull-down is VSS|S|nb|A1|y|SB|na|A0|VSS (each series pair
# with its select device or A0 at the rail end, as the README says why) and the PMOS pull-up is
# VDD|SB|m|S|y|A1|m|A0|VDD (the pair A0/SB in parallel from VDD to m, the pair S/A1 in parallel from m
# to y). The two rows have the same y column (c3) but different gates in slots s1-s3, so:
#   S  is the S-inverter gate (s0); a GatPoly strap between the rows takes it to the NMOS gate in s1,
#      and a GatPoly strap above the PMOS row to the PMOS gate in s2;
#   A1 is the NMOS gate in s2, jogging in GatPoly between the rows to the PMOS gate in s3;
#   SB leaves the S-inverter output (c0) in Metal1 to the PMOS gate in s1 (pad between the rows), and
#      in GatPoly down the left edge and under the NMOS row to the NMOS gate in s3;
#   m  joins the PMOS columns c2 and c4 in Metal1 above the PMOS row;
#   y  runs in Metal1 from the y column (c3) between the rows to the output inverter's gate pad.
# Only GatPoly and Metal1 inside the cell: no Metal2, no Via1.
# Device sizes (W in um, L 0.13): S-inverter n 0.42 / p 0.72; AOI22 n 0.48 / p 0.72; output inverter
# n 0.72 / p 1.12.

source [file join $::flowdir draw.tcl]

# Nine sites wide: the width (nine site_width) and the height (row_height) come from the
# specification through draw.tcl.
draw::begin etchmux_mux2aoi_1 9
set H $draw::height
draw::rows
draw::psd

# Column and gate x positions (centres).
set c0 0.47;  set s0 0.725; set c1 0.98;  set s1 1.235; set c2 1.49;  set s2 1.745
set c3 2.00;  set s3 2.255; set c4 2.51;  set s4 2.765; set c5 3.02;  set s5 3.385; set c6 3.64
set h 0.065 ;# half the gate length

# --- Activ --------------------------------------------------------------------------------------
# NMOS row up to y 1.20: S-inverter W 0.42 (from 0.78), AOI22 W 0.48 (from 0.72), output inverter
# W 0.72 (from 0.72, to 1.44).
draw::rect ndiff 0.32 0.78 0.86 1.20
draw::rect ndiff 0.86 0.72 $c5 1.20
draw::rect ndiff $c5 0.72 3.79 1.44
# PMOS row from y 2.06: S-inverter and AOI22 W 0.72 (to 2.78), output inverter W 1.12 (to 3.18).
draw::rect pdiff 0.32 2.06 $c5 2.78
draw::rect pdiff $c5 2.06 3.79 3.18

# --- GatPoly ------------------------------------------------------------------------------------
# S: the S-inverter gate, over the PMOS row to the PMOS gate of s2, and between the rows to the NMOS
# gate of s1.
draw::gate $s0 0.54 3.27
draw::rect poly [expr {$s0 - $h}] 3.14 [expr {$s2 + $h}] 3.27
draw::gate $s2 1.88 3.27
draw::rect poly [expr {$s0 - $h}] 1.38 [expr {$s1 + $h}] 1.51
draw::gate $s1 0.54 1.51
# S contact pad on the S-inverter gate, left of the strap.
set padS_x 0.81; set padS_y 1.42
draw::rect poly [expr {$padS_x - 0.15}] [expr {$padS_y - 0.15}] [expr {$padS_x + 0.15}] [expr {$padS_y + 0.15}]
draw::rect pc [expr {$padS_x - 0.08}] [expr {$padS_y - 0.08}] [expr {$padS_x + 0.08}] [expr {$padS_y + 0.08}]
# SB, PMOS gate of s1 with its pad between the rows.
draw::gate $s1 1.84 2.96
set padSB1_x 1.28
draw::rect poly [expr {$padSB1_x - 0.15}] 1.69 [expr {$padSB1_x + 0.15}] 1.99
draw::rect pc [expr {$padSB1_x - 0.08}] 1.76 [expr {$padSB1_x + 0.08}] 1.92
# A1: NMOS gate of s2, a jog to s3 between the rows, the PMOS gate of s3.
draw::gate $s2 0.54 1.69
draw::rect poly [expr {$s2 - $h}] 1.56 [expr {$s3 + $h}] 1.69
draw::gate $s3 1.56 2.96
set padA1_x 2.34; set pad_y 1.72
draw::rect poly [expr {$padA1_x - 0.15}] [expr {$pad_y - 0.15}] [expr {$padA1_x + 0.15}] [expr {$pad_y + 0.15}]
draw::rect pc [expr {$padA1_x - 0.08}] [expr {$pad_y - 0.08}] [expr {$padA1_x + 0.08}] [expr {$pad_y + 0.08}]
# SB, NMOS gate of s3: down under the NMOS row, along it to the left edge, up to a pad beside c0.
draw::gate $s3 0.22 1.38
draw::rect poly 0.12 0.22 [expr {$s3 + $h}] 0.35
draw::rect poly 0.12 0.22 0.25 1.80
set padSB_x 0.33; set padSB_y 1.80
draw::rect poly [expr {$padSB_x - 0.15}] [expr {$padSB_y - 0.15}] [expr {$padSB_x + 0.15}] [expr {$padSB_y + 0.15}]
draw::rect pc [expr {$padSB_x - 0.08}] [expr {$padSB_y - 0.08}] [expr {$padSB_x + 0.08}] [expr {$padSB_y + 0.08}]
# A0: one straight gate.
draw::gate $s4 0.54 2.96
set padA0_x 2.82
draw::rect poly [expr {$padA0_x - 0.15}] [expr {$pad_y - 0.15}] [expr {$padA0_x + 0.15}] [expr {$pad_y + 0.15}]
draw::rect pc [expr {$padA0_x - 0.08}] [expr {$pad_y - 0.08}] [expr {$padA0_x + 0.08}] [expr {$pad_y + 0.08}]
# Output inverter: one straight gate, pad left of it.
draw::gate $s5 0.54 3.36
set padO_x 3.30
draw::rect poly [expr {$padO_x - 0.15}] [expr {$pad_y - 0.15}] [expr {$padO_x + 0.15}] [expr {$pad_y + 0.15}]
draw::rect pc [expr {$padO_x - 0.08}] [expr {$pad_y - 0.08}] [expr {$padO_x + 0.08}] [expr {$pad_y + 0.08}]

# --- Diffusion contacts and Metal1 --------------------------------------------------------------
# PMOS contacts at 2.20 and 2.54 in the AOI22 part (their Metal1 starts at 2.15, clear of the
# Metal1 between the rows).
set pcont {2.20 2.54}
# c0: SB, the S-inverter output; joined to the left SB pad and to the SB pad of s1.
draw::strap $c0 {0.85} $pcont 0.80 2.75
draw::rect m1 [expr {$padSB_x - 0.13}] 1.72 $c0 1.88
draw::rect m1 $c0 1.76 [expr {$padSB1_x + 0.13}] 1.92
# c1, c5: sources to the rails.
draw::strap $c1 {0.85} {} 0 1.06
draw::strap $c5 {0.79} {} 0 1.00
foreach x [list $c1 $c5] { draw::strap $x {} $pcont 2.15 $H }
# c2, c4: node m, joined above the PMOS row.
foreach x [list $c2 $c4] { draw::strap $x {} $pcont 2.15 3.09 }
draw::rect m1 [expr {$c2 - 0.08}] 2.93 [expr {$c4 + 0.08}] 3.09
# c3: node y, and from it between the rows to the output inverter's gate pad.
draw::strap $c3 {0.79} $pcont 0.74 2.75
draw::rect m1 $c3 1.20 [expr {$padO_x + 0.08}] 1.36
draw::rect m1 [expr {$padO_x - 0.08}] 1.20 [expr {$padO_x + 0.08}] 1.85
# c6: output X, widened to the right between the rows for the router.
draw::strap $c6 {0.79 1.13} {2.13 2.47 2.81} 0.74 3.02
draw::rect m1 [expr {$c6 - 0.08}] 1.10 3.94 2.60
# Input pins: Metal1 over their pads, 0.30 wide or more and 0.34 tall or more, each holding a
# multiple of 0.48 in x (the tech LEF's Metal2 pitch) and wide enough for a Via1 landing.
set pinS  [list 0.73 1.24 1.23 1.58]
set pinA1 [list 2.26 1.54 2.56 1.90]
set pinA0 [list 2.74 1.54 3.04 1.90]
foreach r [list $pinS $pinA1 $pinA0] { draw::rect m1 {*}$r }

# --- Pins (port order X A0 A1 S VDD VSS, as in the specification) ------------------------------
draw::pin X   1 output signal [expr {$c6 - 0.08}] 1.10 3.94 2.60
draw::pin A0  2 input  signal {*}$pinA0
draw::pin A1  3 input  signal {*}$pinA1
draw::pin S   4 input  signal {*}$pinS
draw::rail_pin VDD 5 power
draw::rail_pin VSS 6 ground

draw::finish $::outdir
