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
(`draw::rail_pin`). Columns, left to
right: sb | S-inverter | rail | A0-inverter | a0b | T0 | y | T1 | a1b | A1-inverter | rail | output
inverter | X.

The two transmission gates cross their gates (T0 is nmos sb / pmos S, T1 nmos S / pmos sb), so three nets
must cross between the rows at that point: y, S and sb. Two layers (GatPoly and Metal1) cannot carry three
mutually crossing nets there, so:
- S runs in GatPoly: from the S-inverter's gate above the PMOS row to T0's pmos gate, then between the
  rows to T1's nmos gate;
- sb runs in GatPoly below the NMOS row from the S-inverter's output to T0's nmos gate, then in Metal1
  between the rows to T1's pmos gate;
- y runs in Metal2 from the node between the gates to the output inverter's gate (three Via1). This is
  the cell's only Metal2, as in the kit's sg13g2_sdfbbp_1, the one kit cell with Metal2; the LEF carries it
  as an obstruction, with its three Via1 cuts beside it as the kit's LEF lists them.

Input pins are Metal1 strips 0.22-0.27 um wide and 1.42 um tall so that the router lands Via1 inside
them (0.16 um pins gave "no access point" errors in detailed routing).

## Results

The measured figures, beside the kit's sg13g2_mux2_1, are in docs/comparison.md (it names the command
and commit that made it). The sign-off gates and their limits are in docs/spec.md.
