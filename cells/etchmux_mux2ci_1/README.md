# etchmux_mux2ci_1: clocked-inverter 2:1 mux, drive 1

X = S ? A1 : A0. Ports in the order `X A0 A1 S VDD VSS`, as the kit's sg13g2_mux2_1.

## Circuit (etchmux_mux2ci_1.sch)

The clocked-inverter (C2MOS) form: a select inverter makes sb from S; two clocked inverters, one per data
input, share node y; an output inverter restores the level. Twelve devices, all sg13_lv_nmos /
sg13_lv_pmos at L = 0.13 um:

| stage | devices | gates | W n / p (um) |
|---|---|---|---|
| select inverter S -> sb | N5/P5 | S | 0.42 / 0.60 |
| clocked inverter 0, data devices at the rails (VSS - N1 - a0n, VDD - P1 - a0p) | N1/P1 | A0 | 0.42 / 0.60 |
| clocked inverter 0, select devices at y (a0n - N2 - y, a0p - P2 - y), on when S = 0 | N2/P2 | n sb, p S | 0.42 / 0.60 |
| clocked inverter 1, select devices at y (a1n - N3 - y, a1p - P3 - y), on when S = 1 | N3/P3 | n S, p sb | 0.42 / 0.60 |
| clocked inverter 1, data devices at the rails (VSS - N4 - a1n, VDD - P4 - a1p) | N4/P4 | A1 | 0.42 / 0.60 |
| output inverter y -> X | N0/P0 | y | 0.72 / 1.12 |

Every input pin drives gates only, and the output is restored by an inverter.

## Sizing and stacking, and the input states they aim at

The scan-input mux idles in standby, usually with S = 0 (scan off), with any data on A0 and A1. The
choices aim at the leakage of those four states first, then the four with S = 1:

- **Stack order: data device at the rail, select device at y**, in both clocked inverters of both rows.
  The kit's SPICE netlist of its standard cells has the same twelve-device form in sg13g2_mux2_1, with the
  other order (select devices at the rails). In the probe below, at this cell's widths, this order leaked less
  than the other one (select devices at the rails) in the states where A0 and A1 are equal and the same in
  the others, and gave a faster S -> X.
- **Clocked inverters and select inverter at n 0.42 / p 0.60 um**, below the kit's mux2_1 (0.74 / 1.00 in
  its stacks, 0.55 / 0.84 in its select inverter): leakage grows with the width of the off devices, and the
  stacks drive only node y, so the smaller widths slow the first stage alone.
- **Output inverter at n 0.72 / p 1.12 um**, the kit's mux2_1 output stage (n 0.74 there; 0.72 puts its
  NMOS Activ on the strip's bottom edge and keeps it 0.31 um from the NWell), so drive 1 and the delays at
  large loads stay comparable with it.

An ngspice operating-point probe on the schematic compared the stack orders and widths while the cell
was designed; it is not kept in the project, so its figures are not given here.
The measured figures of the extracted cell (every state, both corners), beside the kit's sg13g2_mux2_1,
are in the comparison report (docs/comparison.md, made by flow/kitcompare.tcl).

## Layout (etchmux_mux2ci_1.tcl, drawn with flow/draw.tcl)

8 sites wide (3.84 um) by one row (3.78 um): the script names the count of sites
(`draw::begin etchmux_mux2ci_1 8`); the site width and row height come from the specification's `row`
table. Rails, taps, NWell and pSD as the kit's cells have them; the VDD and VSS pins are the rails
(`draw::rail_pin`). One Activ strip per row, columns left to right: X | output inverter | rail |
A0 | (a0 stack node, no contact) | select of clocked inverter 0 | y | select of clocked inverter 1 |
(a1 stack node) | A1 | rail | select inverter | sb. The output inverter's part of each strip is taller
(its W) and reaches 0.23 um past its gate into the shared rail node.

Only GatPoly and Metal1 are drawn inside the cell: no Metal2 and no Via1, so the LEF has no Metal2
obstruction. The two select columns are split between the rows (pmos S over nmos sb on the left of y,
pmos sb over nmos S on its right), and three nets meet there:
- S is all GatPoly: the select inverter's gate runs from a track under the NMOS row to a track over the
  PMOS row; the upper track reaches the pmos select gate of clocked inverter 0, the lower one the nmos
  select gate of clocked inverter 1;
- sb runs in GatPoly between the rows from the nmos select gate of clocked inverter 0, under y's Metal1,
  to the pmos select gate of clocked inverter 1, and in Metal1 from a contact on that gate to the select
  inverter's output;
- y runs in Metal1 from its two diffusion contacts and between the rows to a contact on the output
  inverter's gate.

Input pins are Metal1 over the gate contacts, 0.295-0.49 um wide and 0.44-0.68 um tall, so that the router
can land a Via1 (0.21 x 0.29 um of Metal1) inside them. A0 (x 1.16-1.65), A1 (2.29-2.78) and X (0.32-0.59)
each hold a Via1 landing centred on the 0.48 um grid, the tech LEF's Metal2 pitch (x = 1.44, 2.40, 0.48;
ORFS's own Metal2 tracks for this platform lie at a 0.42 um pitch); S (2.96-3.255) does not: it
sits between A1's pin and the sb column, and a pin that reaches x = 2.88 or 3.36 does not fit there in 8
sites.
