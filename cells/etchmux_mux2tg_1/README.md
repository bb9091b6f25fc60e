# etchmux_mux2tg_1: transmission-gate 2:1 mux, drive 1

X = S ? A1 : A0. Ports in the order `X A0 A1 S VDD VSS`, as the kit's sg13g2_mux2_1.

## Circuit (etchmux_mux2tg_1.sch)

Twelve devices, all sg13_lv_nmos / sg13_lv_pmos at L = 0.13 um:

| stage | devices | W n / p (um) |
|---|---|---|
| input inverters A0 -> a0b, A1 -> a1b | N1/P1, N4/P4 | 0.72 / 1.00 |
| select inverter S -> sb | N5/P5 | 0.72 / 1.00 |
| transmission gate T0, a0b -> y, on when S = 0 (n gate sb, p gate S) | N2/P2 | 0.48 / 0.72 |
| transmission gate T1, a1b -> y, on when S = 1 (n gate S, p gate sb) | N3/P3 | 0.48 / 0.72 |
| output inverter y -> X | N0/P0 | 0.72 / 1.12 |

Every input pin drives gates only (the inverters isolate A0 and A1 from node y), and the output is
restored by an inverter, so the cell's timing does not depend on what drives its inputs beyond the slew.

## Layout (etchmux_mux2tg_1.tcl, drawn with flow/draw.tcl)

9 sites wide (4.32 um) by one row (3.78 um): the script names the count of sites
(`draw::begin etchmux_mux2tg_1 9`); the site width and row height come from the specification's `row`
table. Rails, taps, NWell and pSD as the kit's cells have them; the VDD and VSS pins are the rails
(`draw::rail_pin`). One Activ strip per row, columns left to right: X | output inverter | rail |
A0-inverter | a0b | T0 | y | T1 | a1b | A1-inverter | rail | S-inverter | sb. The strips step in height
with the devices' widths (transmission gates narrower than the inverters), each step at least 0.23 um
from the gates beside it.

Only GatPoly and Metal1 are drawn inside the cell: no Metal2 and no Via1, so the LEF has no Metal2
obstruction. The two transmission gates cross their gates (T0 is nmos sb / pmos S, T1 nmos S / pmos sb),
so three nets meet between T0 and T1: y, S and sb. There the select columns are split between the rows
and the nets cross as follows:
- S is all GatPoly: the S-inverter's gate runs from a track under the NMOS row to a track over the PMOS
  row; the upper track reaches T0's pmos gate, the lower one T1's nmos gate;
- sb runs in GatPoly between the rows from T0's nmos gate, under y's Metal1, to T1's pmos gate; from a
  contact on that gate it runs in Metal1 up over T1's pmos gate, along a track over the PMOS row (under
  the VDD rail) past the a1b strap, down over the A1-inverter's pmos gate and between the rows to the
  S-inverter's output;
- y runs in Metal1 down its own column, along a track under the NMOS row (0.22 um from the VSS rail)
  past the a0b strap, up over the A0-inverter's nmos gate and between the rows to a contact on the
  output inverter's gate.

The a0b and a1b straps join the NMOS and PMOS rows on both sides of T0 and T1, so between the rows
no Metal1 leaves that part of the cell; the tracks over and under the rows pass them because no rail
strap stands between T0/T1 and the A0- and A1-inverters' gates (each rail column is shared by two
inverters and lies beyond those gates). Where the upper S track passes over the PMOS row (from T0 to
the S-inverter), the gates under it end 0.18 um below it, so the PMOS Activ there stops at y = 3.07 um.

Input pins are Metal1 over the gate contacts, at least 0.26 um across, so that the router can land a
Via1 (0.21 x 0.29 um of Metal1) inside them: A0 x 1.05-1.35, y 1.76-2.14; A1 x 3.06-3.32, y 1.30-1.79;
S x 3.50-3.76, y 1.30-1.79. None holds a Via1 landing centred on the 0.48 um grid (x = 0.96, 1.44,
2.88, 3.36, 3.84): a landing there would reach the output inverter's gate contact (A0 at 0.96), the
a0b or a1b strap (A0 at 1.44, A1 at 2.88), the other select-side pin (A1 at 3.36, S at 3.36) or the sb
strap (S at 3.84). X is the output strap, x 0.26-0.53.

## Results

The measured figures, beside the kit's sg13g2_mux2_1, are in docs/comparison.md (it names the command
and commit that made it). The sign-off gates and their limits are in docs/spec.md.
