# etchmux_einv_2: tri-state inverter, drive 2

Z = !A while TE_B = 0; Z floating (high impedance) while TE_B = 1. Ports in the order
`Z A TE_B VDD VSS`, the pins and enable sense of the kit's sg13g2_einvn_2, with which it compares one
for one (same drive, same stack widths).

## Circuit (etchmux_einv_2.sch)

The circuit of etchmux_einv_1 (its README, section Circuit) with each output-stack device in two
fingers. Ten devices, all sg13_lv_nmos / sg13_lv_pmos at L = 0.13 um:

| stage | devices | gates | W n / p (um) |
|---|---|---|---|
| enable inverter TE_B -> te | N0/P0 | TE_B | 0.42 / 0.64 |
| enable devices, at the rails (VSS - N1, N3 - mid_n, VDD - P1, P3 - mid_p), on when TE_B = 0 | N1, N3 / P1, P3 | n te, p TE_B | 0.74 / 1.12 each finger |
| A devices, at Z (mid_n - N2, N4 - Z, mid_p - P2, P4 - Z) | N2, N4 / P2, P4 | A | 0.74 / 1.12 each finger |

Each series device is n 1.48 / p 2.24 um in all, the kit's einvn_2 stack (its CDL: one device each of
W 1.48 / 2.24 with ng = 2). The schematic draws each finger as a device of its own, as the layout has
them; the two fingers of a device share both of their nodes (mid_n or mid_p, and the rail or Z).

## Sizing and stacking

The same choices as etchmux_einv_1 (its README gives the states they aim at and what the probe
compared): enable devices at the rails and A devices at Z, the kit's einvn_2 order; the output stack at
the kit's einvn_2 widths; the enable inverter at n 0.42 / p 0.64 um, the kit's einvn_2 enable inverter,
which here drives both nmos enable fingers. The stack-order probe described in etchmux_einv_1's README
ran at these widths too, with the same outcome; it is not kept.

The circuit therefore equals the kit's sg13g2_einvn_2 device for device (its CDL: the same devices, widths,
lengths and stack order; drawn here as separate fingers): only the layout is the project's own. Beside
sg13g2_einvn_2 the comparison measures the two layouts through extraction, not two circuits: the
extracted leakage of the two cells comes out the same in every state, and their delays differ by the
extracted parasitics (the comparison report, "Project cells beside the kit's, as measured", sections
"etchmux_einv_2 beside sg13g2_einvn_2" and "etchmux_einv_2 beside sg13g2_ebufn_2", gives every figure at
both corners).

## Layout (etchmux_einv_2.tcl, drawn with flow/draw.tcl)

9 sites wide (4.32 um) by one row (3.78 um), 16.33 um2, the width of the kit's einvn_2: the script names
the count of sites (`draw::begin etchmux_einv_2 9`); the site width and row height come from the
specification's `row` table. Rails, taps, NWell and pSD as the kit's cells have them; the VDD and VSS
pins are the rails (`draw::rail_pin`). Two Activ strips per row, columns left to right:
te | enable inverter | rail | enable finger 1 | mid | enable finger 2 | rail || mid | A finger 1 | Z |
A finger 2 | mid. The left strip is narrow under the enable inverter (n 0.42, p 0.64) and wide under the
enable fingers (n 0.74, p 1.12); the right strip holds the A fingers around the one Z column.

Only GatPoly and Metal1 are drawn inside the cell: no Metal2 and no Via1, so the LEF has no Metal2
obstruction. The enable columns are split between the rows:
- TE_B is all GatPoly: the enable inverter's gate runs up to a track over the PMOS row, which reaches
  the pmos halves of both enable columns; TE_B's contact is a pad right of the inverter's gate between
  the rows;
- te runs in Metal1 from the te strap between the rows to a contact on a GatPoly bridge that joins the
  nmos halves of both enable columns, 0.18 um below their pmos halves;
- A is both A gates joined by a GatPoly bridge between the rows, under Z's Metal1, with its contact right
  of the second gate;
- mid_n and mid_p (each the stack node of one row, two different nets) run in Metal1 inside their rows,
  from the mid column of the left strip to the two mid columns of the right strip: mid_n passes over the
  right rail column's VSS contact, then under Z's one NMOS contact; mid_p passes under the right rail
  column's VDD contacts, then over Z's two PMOS contacts. Z's strap runs between them from its NMOS
  contact to its PMOS contacts.

Pins are Metal1, each holding a Via1 landing (0.21 x 0.29 um of Metal1) centred on the 0.48 um grid,
the tech LEF's Metal2 pitch (ORFS's own Metal2 tracks for this platform lie at a 0.42 um pitch):
TE_B x 0.70-1.08, y 1.81-2.30 (x = 0.96); Z the strap, widened between the rows to x 2.70-3.30,
y 1.40-1.90 (x = 2.88); A x 3.50-4.05, y 1.42-1.90 (x = 3.84).

A planted change of the enable sense needs the schematic's gates of N1, N3 / P1, P3 and the layout's
enable wiring changed together; the layout script keeps that wiring in the TE_B and te blocks of its
GatPoly and Metal1 sections.
