# etchmux_einv_2: tri-state inverter, drive 2, Z = !A while TE_B = 0, Z floating while TE_B = 1
# (Magic Tcl, drawn from scratch). Run by flow/layout.tcl inside Magic with ::outdir set; all
# coordinates in microns.
#
# Columns, left to right (d = diffusion node, g = gate; NMOS row / PMOS row):
#   dTE te/te | gTEB TE_B inverter | dRailL VSS/VDD | gEN1 enable | dMidE mid_n/mid_p | gEN2 enable |
#   dRailR VSS/VDD || dMidA mid_n/mid_p | gA1 A | dZ Z/Z | gA2 A | dMidA2 mid_n/mid_p
# Two fingers of each output-stack device. The enable group (left of the break ||) has the enable devices
# of both fingers between the rails and the shared node mid (mid_n in the NMOS row, mid_p in the PMOS row,
# two different nets); the A group (right of it) has the A devices of both fingers between mid and the
# shared Z. The enable inverter TE_B -> te shares the left rail column. Only GatPoly and Metal1 are drawn:
#   TE_B (the pin) is the inverter's gate; a GatPoly track over the PMOS row takes it to the pmos halves
#        of gEN1 and gEN2. Its pin is Metal1 on a contact beside gTEB.
#   te   runs in Metal1 from the dTE strap between the rows to a contact on a GatPoly bridge that joins
#        the nmos halves of gEN1 and gEN2 between the rows (each stops short of its pmos half).
#   mid  runs in Metal1 inside each row: mid_n from dMidE over the right rail's VSS contact to dMidA, then
#        low, under Z's NMOS contact, to dMidA2; mid_p from dMidE under the right rail's VDD contacts to
#        dMidA, then high, over Z's PMOS contacts, to dMidA2.
#   A    is gA1 and gA2 joined by a GatPoly bridge between the rows (under Z's Metal1), its contact set
#        right of gA2.
#   Z    is one strap from its NMOS contact to its PMOS contacts, widened between the rows (the pin).
# Device sizes (W in um, L 0.13): enable inverter n 0.42 / p 0.64; output stack n 0.74 / p 1.12 per
# finger of each of the two series devices (n 1.48 / p 2.24 per device).

source [file join $::flowdir draw.tcl]

# Nine sites wide: the width (nine site_width) and the height (row_height) come from the specification
# through draw.tcl.
draw::begin etchmux_einv_2 9
set H $draw::height
draw::rows
draw::psd

# Column x positions (centres); h is half the gate length.
set h 0.065
set dTE 0.44;  set gTEB 0.695; set dRailL 1.12; set gEN1 1.375; set dMidE 1.63; set gEN2 1.885
set dRailR 2.14
set dMidA 2.71; set gA1 2.965; set dZ 3.22; set gA2 3.475; set dMidA2 3.73

# --- Activ --------------------------------------------------------------------------------------
# Two strips per row, broken between dRailR and dMidA. The enable inverter's part (left of `step`) is
# narrow: NMOS 0.59..1.01 (W 0.42), PMOS 2.54..3.18 (W 0.64). The output stack's parts are wide: NMOS
# 0.59..1.33 (W 0.74), PMOS 2.06..3.18 (W 1.12); the wide part starts 0.23 left of gEN1's gate (the
# diffusion overhang of a FET), which leaves room for TE_B's contact pad beside gTEB.
set left  [expr {$dTE - 0.15}]
set step  [expr {$gEN1 - $h - 0.23}]
set enR   [expr {$dRailR + 0.15}]
set aL    [expr {$dMidA - 0.15}]
set aR    [expr {$dMidA2 + 0.15}]
draw::rect ndiff $left 0.59 $step 1.01
draw::rect ndiff $step 0.59 $enR 1.33
draw::rect ndiff $aL 0.59 $aR 1.33
draw::rect pdiff $left 2.54 $step 3.18
draw::rect pdiff $step 2.06 $enR 3.18
draw::rect pdiff $aL 2.06 $aR 3.18

# --- GatPoly ------------------------------------------------------------------------------------
# TE_B: the inverter's gate, bottom to the top track; the track over the PMOS row to the pmos halves of
# gEN1 and gEN2, which run down to 0.18 below the PMOS row.
draw::gate $gTEB 0.41 3.56
draw::rect poly [expr {$gTEB - $h}] 3.43 [expr {$gEN2 + $h}] 3.56
draw::gate $gEN1 1.88 3.56
draw::gate $gEN2 1.88 3.56
# TE_B contact pad, right of gTEB between the rows (0.18 of Metal1 from the dTE strap).
set padTEB_x 0.80; set padTEB_y 1.94
draw::rect poly [expr {$gTEB - $h}] [expr {$padTEB_y - 0.15}] [expr {$padTEB_x + 0.15}] [expr {$padTEB_y + 0.15}]
draw::cut pc $padTEB_x $padTEB_y
# te: the nmos halves of gEN1 and gEN2, up to a bridge between the rows (0.18 of GatPoly below the pmos
# halves), its contact over dMidE.
draw::gate $gEN1 0.41 1.70
draw::gate $gEN2 0.41 1.70
set padTE_y 1.55
draw::rect poly [expr {$gEN1 - $h}] [expr {$padTE_y - 0.15}] [expr {$gEN2 + $h}] [expr {$padTE_y + 0.15}]
draw::cut pc $dMidE $padTE_y
# A: two straight gates joined by a bridge between the rows, its contact pad right of gA2.
draw::gate $gA1 0.41 3.36
draw::gate $gA2 0.41 3.36
set padA_x 3.69; set padA_y 1.70
draw::rect poly [expr {$gA1 - $h}] [expr {$padA_y - 0.15}] [expr {$padA_x + 0.15}] [expr {$padA_y + 0.15}]
draw::cut pc $padA_x $padA_y

# --- Diffusion contacts and Metal1 --------------------------------------------------------------
# dTE: the enable inverter's output te, both rows, and the te wire to the contact on the gEN bridge.
draw::strap $dTE {0.67} {2.61 2.95} 0.62 3.16
draw::rect m1 [expr {$dTE - 0.08}] 1.47 [expr {$dMidE + 0.13}] 1.63
# dRailL, dRailR: sources of the inverter and of the enable devices, to the rails. The VSS contact sits
# low and the VDD contacts high, so that mid's wires pass beside them inside the rows.
foreach x [list $dRailL $dRailR] {
    draw::strap $x {0.67} {} 0 0.88
    draw::strap $x {} {2.61 2.95} 2.56 $H
}
# mid_n: dMidE's contact (high in the NMOS row) over dRailR's VSS strap to dMidA, down dMidA, then low
# under Z's NMOS contact to dMidA2.
draw::diffcont ndc $dMidE {1.06}
draw::rect m1 [expr {$dMidE - 0.13}] 1.06 [expr {$dMidA + 0.13}] 1.22
draw::strap $dMidA {0.67 1.06} {} 0.62 1.22
draw::diffcont ndc $dMidA2 {0.67}
draw::rect m1 [expr {$dMidA - 0.08}] 0.67 [expr {$dMidA2 + 0.13}] 0.83
# mid_p: dMidE's contact (low in the PMOS row) under dRailR's VDD strap to dMidA, up dMidA, then high
# over Z's PMOS contacts to dMidA2.
draw::diffcont pdc $dMidE {2.14}
draw::rect m1 [expr {$dMidE - 0.13}] 2.14 [expr {$dMidA + 0.13}] 2.30
draw::strap $dMidA {} {2.14 2.95} 2.14 3.16
draw::diffcont pdc $dMidA2 {2.95}
draw::rect m1 [expr {$dMidA - 0.08}] 2.95 [expr {$dMidA2 + 0.13}] 3.11
# dZ: Z, one NMOS contact (above mid_n's low wire) and two PMOS contacts (below mid_p's high wire), one
# strap, widened to the left between the rows for the router (over the A bridge, 0.18 from mid's
# Metal1 above and below).
draw::strap $dZ {1.06} {2.14 2.48} 1.01 2.69
set pinZ [list 2.70 1.40 [expr {$dZ + 0.08}] 1.90]
# Input pins: Metal1 over the gate contacts, wide enough for the router to land a Via1 inside
# (Z holds x = 2.88, TE_B x = 0.96 and A x = 3.84, multiples of the site width).
set pinTEB [list 0.70 1.81 1.08 2.30]
set pinA   [list 3.50 1.42 4.05 1.90]
foreach r [list $pinZ $pinTEB $pinA] { draw::rect m1 {*}$r }

# --- Pins (port order Z A TE_B VDD VSS, as in the specification) --------------------------------
draw::pin Z    1 output signal {*}$pinZ
draw::pin A    2 input  signal {*}$pinA
draw::pin TE_B 3 input  signal {*}$pinTEB
draw::rail_pin VDD 4 power
draw::rail_pin VSS 5 ground

draw::finish $::outdir
