# etchmux_mux2aoi_1: AOI-style static 2:1 mux, drive 1

X = S ? A1 : A0. Ports in the order `X A0 A1 S VDD VSS`, as the kit's sg13g2_mux2_1.

## Circuit (etchmux_mux2aoi_1.sch)

Twelve devices, all sg13_lv_nmos / sg13_lv_pmos at L = 0.13 um. A select inverter makes sb, an AOI22
makes y = !(A0*sb + A1*S) and an output inverter restores X = !y = A0*!S + A1*S.

| stage | devices | drain / gate / source | W (um) |
|---|---|---|---|
| select inverter S -> sb | N1, P1 | sb / S / VSS; sb / S / VDD | n 0.42, p 0.72 |
| AOI22 pull-down, A0 branch (A0 at the rail, sb at y) | N2, N3 | na / A0 / VSS; y / sb / na | n 0.48 each |
| AOI22 pull-down, A1 branch (S at the rail, A1 at y) | N4, N5 | nb / S / VSS; y / A1 / nb | n 0.48 each |
| AOI22 pull-up, A0 and sb in parallel from VDD to m | P2, P3 | m / A0 / VDD; m / sb / VDD | p 0.72 each |
| AOI22 pull-up, S and A1 in parallel from m to y | P4, P5 | y / S / m; y / A1 / m | p 0.72 each |
| output inverter y -> X | N0, P0 | X / y / VSS; X / y / VDD | n 0.72, p 1.12 |

The AOI22 here is the textbook one: two series pairs in parallel below y, two parallel pairs in series
above it. Every input pin drives gates only, and the output is restored by an inverter. The kit's
sg13g2_mux2_1, as its CDL netlist (libs.ref/sg13g2_stdcell/cdl) reads, pulls its inner node up through
two series pairs in parallel (S with A0, its select complement with A1), the same form as its
pull-down: two clocked inverters on one node. Its pull-up has no node shared by all four pmos, as m is
here.

## Sizing and stacking, and the input states they aim at

The scan-input mux idles in standby, usually with S = 0 (functional data path selected). The choices
aim at the four states with S = 0 (!A0&!A1&!S, A0&!A1&!S, !A0&A1&!S, A0&A1&!S):

- With S = 0, sb = 1: in the pull-down the A0 branch has its sb device on and the A1 branch its S
  device off; in the pull-up the pair S/A1 conducts through the S device.
- A0 branch: A0 at the rail, sb at y. When A0 = 0 (y = 1) the sb device, on, passes y down to its
  threshold, so the node na sits near VDD - Vt and the A0 device that leaks sees less than the full
  supply across it (less drain-induced barrier lowering) than with sb at the rail.
- A1 branch: S at the rail, A1 at y. S = 0 keeps the rail device off in every standby state; with
  A1 = 1 and A0 = 0 (y = 1) the A1 device lifts nb to about VDD - Vt over it, and with A1 = 0 both are
  off in a stack.
- Pull-up: the pair A0/sb at VDD, the pair S/A1 at y. When A0 = 1 (y = 0) the pair A0/sb is off and
  leaks; the S device, on, holds m only down to about |Vtp| above y, so the off pair sees less than the
  full supply, where with the pairs the other way round it would see all of it.
- Widths: the output inverter has the kit's drive-1 output stage (n 0.72, p 1.12; the kit's
  sg13g2_mux2_1 has n 0.74, p 1.12), so the cell drives loads as the kit's cell does. The AOI22 drives
  only the output inverter's gates, so its devices are small (n 0.48 in the series pairs, p 0.72), and
  so is the select inverter's nmos (0.42), which is off and leaking in every S = 0 state.

An ngspice operating-point probe on a schematic netlist compared the eight stacking orders at mos_tt,
1.20 V, 25 C while the cell was designed; the order above gave the lowest mean leakage over the four
S = 0 states, at the cost of the states with S = 1. The probe is not kept in the project, so its figures
are not given here. The placement of A0 at the rail makes A0 -> X the slowest data arc of the cell (it
discharges na first). The measured figures of the extracted cell, every state at both corners, are in
docs/comparison.md (it names the command and commit that made it).

## Layout (etchmux_mux2aoi_1.tcl, drawn with flow/draw.tcl)

9 sites wide (4.32 um) by one row (3.78 um): the script names the count of sites
(`draw::begin etchmux_mux2aoi_1 9`); the site width and row height come from the specification's `row`
table. Rails, taps, NWell and pSD as the kit's cells have them; the VDD and VSS pins are the rails
(`draw::rail_pin`). Only GatPoly and Metal1 inside the cell: no Metal2 and no Via1, so the LEF has a
Metal1 OBS only.

Each row is one Activ strip without a break, seven diffusion columns and six gates:

| column / gate | NMOS row | PMOS row |
|---|---|---|
| c0 | sb | sb |
| s0 | select inverter (S) | select inverter (S) |
| c1 | VSS | VDD |
| s1 | S | sb |
| c2 | nb (no contact) | m |
| s2 | A1 | S |
| c3 | y | y |
| s3 | sb | A1 |
| c4 | na (no contact) | m |
| s4 | A0 | A0 |
| c5 | VSS | VDD |
| s5 | output inverter (y) | output inverter (y) |
| c6 | X | X |

The two rows share the y column (c3) but hold different gates in s1-s3, so:
- S is the select inverter's gate; a GatPoly strap between the rows takes it to the NMOS gate of s1, and
  a GatPoly strap above the PMOS row to the PMOS gate of s2;
- A1 is the NMOS gate of s2 and jogs in GatPoly between the rows (under y's Metal1) to the PMOS gate of s3;
- sb runs in Metal1 from c0 to the PMOS gate pad of s1, and in GatPoly down the left edge and under the
  NMOS row to the NMOS gate of s3 (it would otherwise cross y);
- m joins the PMOS columns c2 and c4 in Metal1 above the PMOS row;
- y runs in Metal1 from c3 between the rows to the output inverter's gate pad.

Pins: A0, A1 and S are Metal1 rectangles over their GatPoly contacts, 0.30 um wide or more and 0.34 um
tall or more, each holding a multiple of 0.48 um in x (S 0.73-1.23, A1 2.26-2.56, A0 2.74-3.04 um), the
tech LEF's Metal2 pitch; ORFS's own Metal2 tracks for this platform (make_tracks.tcl) lie at a 0.42 um
pitch, so the router does not always land its Via1 there: each pin is wide enough for a Via1 landing
(0.21 x 0.29 um of Metal1) along its width. X is the output column's strap, widened
to 0.38 um between the rows (3.56-3.94 um, holding 3.84).

## Results

The measured figures, beside the kit's sg13g2_mux2_1, are in docs/comparison.md (it names the command
and commit that made it). The sign-off gates and their limits are in docs/spec.md.
