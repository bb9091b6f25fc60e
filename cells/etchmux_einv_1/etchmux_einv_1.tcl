# etchmux_einv_1: tri-state inverter, drive 1, Z = !A while TE_B = 0, Z floating while TE_B = 1
# (Magic Tcl, drawn from scratch). Run by flow/layout.tcl inside Magic with ::outdir set; all
# coordinates in microns.
#
# Columns, left to right (d = diffusion node, g = gate; NMOS row / PMOS row):
#   dTE te/te | gTEB TE_B inverter | dRail VSS/VDD | gEN enable: nmos te, pmos TE_B | (mid_n/mid_p, no
#   contact) | gA A | dZ Z/Z
# The enable inverter TE_B -> te shares the rail column with the output stack, whose enable devices sit
# at the rails and whose A devices sit at Z (the README says why). Only GatPoly and Metal1 are drawn:
#   TE_B (the pin) is the inverter's gate; a GatPoly track over the PMOS row takes it to gEN's pmos
#        gate, so gEN's pmos half is TE_B's poly. Its pin is Metal1 on a contact beside gTEB.
#   te   (the inverter's output) runs in Metal1 from the dTE strap between the rows to a contact on
#        gEN's nmos half, which stops short of the pmos half (GatPoly split between the rows).
#   A    is one straight gate, its contact between the rows set right of the column.
#   Z    leaves its two diffusion contacts sideways, in each row, to a Metal1 bar at the right (the pin);
#        the A pin sits between the rows inside that C-shape, clear of Z's metal.
# Device sizes (W in um, L 0.13): enable inverter n 0.42 / p 0.64; output stack n 0.74 / p 1.12 for each
# of the two series devices.

source [file join $::flowdir draw.tcl]

# Six sites wide: the width (six site_width) and the height (row_height) come from the specification
# through draw.tcl.
draw::begin etchmux_einv_1 6
set H $draw::height
draw::rows
draw::psd

# Column x positions (centres); h is half the gate length.
set h 0.065
set dTE 0.44; set gTEB 0.695; set dRail 1.12; set gEN 1.375; set gA 1.685; set dZ 1.94

# --- Activ --------------------------------------------------------------------------------------
# One strip per row. The enable inverter's part (left of `step`) is narrow: NMOS 0.59..1.01 (W 0.42),
# PMOS 2.54..3.18 (W 0.64). The output stack's part is wide: NMOS 0.59..1.33 (W 0.74), PMOS
# 2.06..3.18 (W 1.12); it starts 0.23 left of gEN's gate (the diffusion overhang of a FET), which
# leaves room for TE_B's contact pad beside gTEB.
set left  [expr {$dTE - 0.15}]
set right [expr {$dZ + 0.15}]
set step  [expr {$gEN - $h - 0.23}]
draw::rect ndiff $left 0.59 $step 1.01
draw::rect ndiff $step 0.59 $right 1.33
draw::rect pdiff $left 2.54 $step 3.18
draw::rect pdiff $step 2.06 $right 3.18

# --- GatPoly ------------------------------------------------------------------------------------
# TE_B: the inverter's gate, bottom to the top track; the track over the PMOS row to gEN's pmos half,
# which runs down to 0.18 below the PMOS row.
draw::gate $gTEB 0.41 3.56
draw::rect poly [expr {$gTEB - $h}] 3.43 [expr {$gEN + $h}] 3.56
draw::gate $gEN 1.88 3.56
# TE_B contact pad, right of gTEB between the rows (0.18 of Metal1 from the dTE strap).
set padTEB_x 0.80; set padTEB_y 1.94
draw::rect poly [expr {$gTEB - $h}] [expr {$padTEB_y - 0.15}] [expr {$padTEB_x + 0.15}] [expr {$padTEB_y + 0.15}]
draw::cut pc $padTEB_x $padTEB_y
# te: gEN's nmos half, up to a pad set left of the column, between the rows (0.18 of GatPoly below
# the pmos half).
draw::gate $gEN 0.41 1.70
set padTE_x 1.29; set padTE_y 1.55
draw::polypad $padTE_x $padTE_y
# A: one straight gate; its pad set right of the column, 0.18 from the te pad and from gEN's pmos half.
draw::gate $gA 0.41 3.36
set padA_x 1.77; set padA_y 1.70
draw::rect poly [expr {$gA - $h}] [expr {$padA_y - 0.15}] [expr {$padA_x + 0.15}] [expr {$padA_y + 0.15}]
draw::cut pc $padA_x $padA_y

# --- Diffusion contacts and Metal1 --------------------------------------------------------------
# dTE: the enable inverter's output te, both rows, and the te wire to gEN's nmos pad.
draw::strap $dTE {0.67} {2.61 2.95} 0.62 3.16
draw::rect m1 [expr {$dTE - 0.08}] 1.47 [expr {$padTE_x + 0.08}] 1.63
# dRail: sources of the inverter and of the enable devices, to the rails.
draw::strap $dRail {0.67} {} 0 0.88
draw::strap $dRail {} {2.61 2.95} 2.56 $H
# dZ: Z's contacts in each row, each joined sideways to the Z bar at the right.
draw::strap $dZ {0.67 1.01} {} 0.62 1.22
draw::strap $dZ {} {2.14 2.48 2.82} 2.09 3.03
set barZ [list 2.28 0.62 2.64 3.03]
draw::rect m1 [expr {$dZ - 0.08}] 0.62 [lindex $barZ 2] 1.22
draw::rect m1 [expr {$dZ - 0.08}] 2.09 [lindex $barZ 2] 3.03
draw::rect m1 {*}$barZ
# Input pins: Metal1 over the gate contacts, wide enough for the router to land a Via1 inside
# (TE_B holds x = 0.96, A holds x = 1.92, Z holds x = 2.40: multiples of the site width).
set pinTEB [list 0.70 1.81 1.08 2.30]
set pinA   [list 1.62 1.42 2.10 1.90]
foreach r [list $pinTEB $pinA] { draw::rect m1 {*}$r }

# --- Pins (port order Z A TE_B VDD VSS, as in the specification) --------------------------------
draw::pin Z    1 output signal {*}$barZ
draw::pin A    2 input  signal {*}$pinA
draw::pin TE_B 3 input  signal {*}$pinTEB
draw::rail_pin VDD 4 power
draw::rail_pin VSS 5 ground

draw::finish $::outdir
