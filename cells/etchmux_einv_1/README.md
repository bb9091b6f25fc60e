# etchmux_einv_1: tri-state inverter, drive 1

Z = !A while TE_B = 0; Z floating (high impedance) while TE_B = 1. Ports in the order
`Z A TE_B VDD VSS`, the pins and enable sense of the kit's sg13g2_einvn_2 (the kit has no drive-1
tri-state cell; this one fills that gap).

## Circuit (etchmux_einv_1.sch)

An enable inverter makes te from TE_B; the output stage is a clocked inverter: a PMOS stack and an NMOS
stack in series between the rails and Z. Six devices, all sg13_lv_nmos / sg13_lv_pmos at L = 0.13 um:

| stage | devices | gates | W n / p (um) |
|---|---|---|---|
| enable inverter TE_B -> te | N0/P0 | TE_B | 0.42 / 0.64 |
| enable devices, at the rails (VSS - N1 - mid_n, VDD - P1 - mid_p), on when TE_B = 0 | N1/P1 | n te, p TE_B | 0.74 / 1.12 |
| A devices, at Z (mid_n - N2 - Z, mid_p - P2 - Z) | N2/P2 | A | 0.74 / 1.12 |

TE_B = 1 turns N1 (gate te = 0) and P1 (gate TE_B = 1) off and Z floats; TE_B = 0 turns both on and
the A devices drive Z = !A.

## Sizing and stacking, and the input states they aim at

A tri-state driver on a scan-out line or a test bus spends its standby time disabled: one driver of the
bus is enabled and every other one holds its output off while the bus holds Z at 0 or at 1. The choices
aim at those four disabled states first (TE_B = 1, A = 0 or 1, Z held at 0 or 1), then at the two
enabled ones:

- **Stack order: enable devices at the rails, A devices at Z**, as in the kit's sg13g2_einvn_2. Both
  orders have the same devices off in each state (in every disabled state one stack has both devices
  off and the other its enable device), so they differ only in where the on device of each stack sits.
  In the probe below, at typ this order leaked less than the other one (A devices at the rails) in the
  two disabled states where Z is held at A's level (A = 0 with Z held at 0, A = 1 with Z held at 1:
  there the on A device, next to Z, has its gate and its channel at one level, where in the other order
  it sits at the opposite rail), the same in the other two disabled states, and more in the two enabled
  states. At slow the disabled state A = 0 with Z held at 0 leaked more with this order, and so did the
  mean over the four disabled states; the mean over all six states came out the same for the two orders
  at both corners, at both drives' widths. This order was kept
  for the typ standby states, for the layout (the enable devices share the rail column with the enable
  inverter, so TE_B reaches the pmos enable gate in one GatPoly track and te the nmos enable gate in one
  short Metal1 wire), for A -> Z, the data path, which switches the device next to the output, and so
  that each state compares with the kit's einvn_2 at the same topology.
- **Output stack at n 0.74 / p 1.12 um per series device**, the kit's sg13g2_inv_1 widths: half the
  stack of the kit's einvn_2 (n 1.48 / p 2.24 in two fingers), as drive 1 is half of drive 2.
- **Enable inverter at n 0.42 / p 0.64 um**, the kit's einvn_2 enable inverter, so that the enable
  arcs compare with the kit's at the same first stage. It is on in every state (one of its devices off
  and leaking).

An ngspice operating-point probe of the schematic netlist (both stack orders, at this cell's widths and
at the drive-2 widths, each of the six states at typ and slow) compared the stack orders while the cell
was designed; it is not kept in the project, so its figures are not given here. A check of the
schematic and the extracted netlist at typ and slow, with Z pulled to either rail by 100 kohm (Z
follows !A while TE_B = 0, follows the resistor while TE_B = 1), was run in a scratch folder and is not
kept either; the function gate (flow/function.tcl) is the project's check of the function.
The measured figures of the extracted cell (every state, both corners) are in the comparison report
("Project cells beside the kit's, as measured", section "Leakage ranking, as measured", the group
Z = !A, high impedance while TE_B = 1), beside etchmux_einv_2 and the kit's sg13g2_einvn_2.

## Layout (etchmux_einv_1.tcl, drawn with flow/draw.tcl)

6 sites wide (2.88 um) by one row (3.78 um), 10.89 um2: the script names the count of sites
(`draw::begin etchmux_einv_1 6`); the site width and row height come from the specification's `row`
table. Rails, taps, NWell and pSD as the kit's cells have them; the VDD and VSS pins are the rails
(`draw::rail_pin`). One Activ strip per row, columns left to right: te | enable inverter | rail |
enable devices | (stack node, no contact) | A | Z. The strips are narrow under the enable inverter
(n 0.42, p 0.64) and wide under the output stack (n 0.74, p 1.12); the wide part starts 0.23 um left of
the enable gate.

Only GatPoly and Metal1 are drawn inside the cell: no Metal2 and no Via1, so the LEF has no Metal2
obstruction. The enable column is split between the rows:
- TE_B is all GatPoly: the enable inverter's gate runs up to a track over the PMOS row, which reaches
  the enable column's pmos half; that half runs down to 0.18 um below the PMOS row. TE_B's contact is a
  pad right of the inverter's gate between the rows;
- te runs in Metal1 from the te strap between the rows to a contact on the enable column's nmos half,
  whose pad stops 0.18 um below the pmos half;
- A is one straight gate with its contact between the rows, set right of the gate;
- Z leaves its diffusion contacts sideways in each row to a Metal1 bar at the right, so that Z's Metal1
  is a C around the A pin.

Pins are Metal1, each holding a Via1 landing (0.21 x 0.29 um of Metal1) centred on the 0.48 um grid,
the tech LEF's Metal2 pitch (ORFS's own Metal2 tracks for this platform lie at a 0.42 um pitch):
TE_B x 0.70-1.08, y 1.81-2.30 (x = 0.96); A x 1.62-2.10, y 1.42-1.90 (x = 1.92); Z bar x 2.28-2.64,
y 0.62-3.03 (x = 2.40).

A planted change of the enable sense needs the schematic's gates of N1/P1 and the layout's enable
wiring changed together; the layout script keeps that wiring in the TE_B and te blocks of its GatPoly
and Metal1 sections.
