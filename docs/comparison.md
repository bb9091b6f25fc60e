# Project cells beside the kit's, as measured

Made by `tclsh flow/kitcompare.tcl` at git commit 73283221e1f8. Every figure comes from the same ngspice
benches (flow/char.tcl, bench/char_*.sp) on both cells: leakage as total power -sum(V*I) in each input
state, input capacitance as charge/supply over a driver-shaped edge in each state of the other inputs,
delays from input 50 % to output 50 % with a driver-shaped input edge.

Netlists:
- etchmux_mux2tg_1: build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.pex.spice (Magic extraction (flow/pex.tcl))
- sg13g2_mux2_1: build/kit/sg13g2_mux2_1/sg13g2_mux2_1.pex.spice (Magic extraction (flow/pex.tcl))

Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C).

Independent re-simulation of the figures below. A kit cell's simulated figures are printed as read back
from the Liberty file flow/liberty.tcl's writer makes of them, and flow/resim.tcl (benches of its own,
a kit buffer driving each arc) re-simulates that file from the same extracted netlist: every leakage
state and their mean, each pin's rise and fall capacitance with their least and greatest, and every
timing group's sense, cell_rise, cell_fall and transitions at the loads
index_2[0] and index_2[3] (its load_indices), each table read along index_1 at the input
slew its driver makes. It first checks that the file holds every entry the specification names for
the cell (from the pins table's function: each leakage state, each input's capacitance figures, every
timing group with its sense and four tables), each once and nothing else.
The delay rows at the larger table points below come from the same tables; those entries are not
re-simulated one by one. A project cell's figures are the ones flow/liberty.tcl writes to build/lib;
the views gate checks them and the committed Liberty against the same set of entries, compares them
with each other and re-simulates the committed file.
- sg13g2_mux2_1, typ: build/reports/kit/sg13g2_mux2_1_typ_1p20V_25C.lib: RESIM: pass, 80 comparisons within their limits; 68 Liberty entries, none missing, repeated or extra (build/reports/kit/resim_sg13g2_mux2_1_typ.txt)
- sg13g2_mux2_1, slow: build/reports/kit/sg13g2_mux2_1_slow_1p08V_125C.lib: RESIM: pass, 80 comparisons within their limits; 68 Liberty entries, none missing, repeated or extra (build/reports/kit/resim_sg13g2_mux2_1_slow.txt)

## etchmux_mux2tg_1 beside sg13g2_mux2_1

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_mux2tg_1 | 16.3296 | its LEF (build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.lef) |
| sg13g2_mux2_1 | 18.1440 | the kit's LEF |

### Leakage per input state, typ (pW)

| state | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 205.41 | 212.92 | 223.46 | 0.953 |
| A0&!A1&!S | 252.32 | 229.17 | 242.78 | 0.944 |
| !A0&A1&!S | 290.43 | 206.53 | 220.22 | 0.938 |
| A0&A1&!S | 240.51 | 225.28 | 235.82 | 0.955 |
| !A0&!A1&S | 241.79 | 244.45 | 255.00 | 0.959 |
| A0&!A1&S | 326.81 | 238.06 | 251.75 | 0.946 |
| !A0&A1&S | 288.70 | 260.70 | 274.32 | 0.950 |
| A0&A1&S | 276.89 | 256.81 | 267.36 | 0.961 |
| **min** (!A0&!A1&!S / !A0&A1&!S / !A0&A1&!S) | 205.41 | 206.53 | 220.22 | 0.938 |
| **mean** | 265.36 | 234.24 | 246.34 | 0.951 |
| **max** (A0&!A1&S / !A0&A1&S / !A0&A1&S) | 326.81 | 260.70 | 274.32 | 0.950 |

Leakage ranking at typ, by mean over the states, lowest first, as measured: 1. sg13g2_mux2_1 (234.24 pW) 2. etchmux_mux2tg_1 (265.36 pW).

### Input capacitance, typ (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 4.690 (4.686..4.695) | 3.363 (2.549..4.132) | 2.823 (2.466..3.098) | 1.191 |
| A0 | fall | 4.690 (4.686..4.694) | 3.380 (2.571..4.130) | 2.738 (2.422..2.931) | 1.234 |
| A1 | rise | 4.604 (4.540..4.668) | 4.171 (3.138..5.164) | 2.927 (2.573..3.200) | 1.425 |
| A1 | fall | 4.604 (4.540..4.667) | 4.173 (3.147..5.158) | 2.842 (2.528..3.036) | 1.468 |
| S | rise | 6.877 (5.992..7.759) | 6.374 (6.061..6.996) | 5.097 (4.370..5.996) | 1.251 |
| S | fall | 6.877 (5.992..7.759) | 6.308 (5.979..6.911) | 5.004 (4.363..5.955) | 1.261 |

### Delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2tg_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2tg_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.0882 | 0.0928 | 0.0778 | 0.1019 | 0.1219 | 0.0972 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.3731 | 0.3857 | 0.3591 | 0.3689 | 0.3961 | 0.3697 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.2774 | 1.2956 | 1.2346 | 1.1575 | 1.2181 | 1.1744 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.0860 | 0.0952 | 0.0740 | 0.1047 | 0.1290 | 0.0970 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.3725 | 0.3882 | 0.3588 | 0.3705 | 0.4006 | 0.3700 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.2769 | 1.3038 | 1.2442 | 1.1579 | 1.2221 | 1.1765 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.0709 | 0.0915 | 0.0809 | 0.0856 | 0.1211 | 0.1082 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.3578 | 0.3772 | 0.3607 | 0.3499 | 0.3780 | 0.3608 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.2552 | 1.2862 | 1.2466 | 1.1203 | 1.1635 | 1.1345 |
| S -> X non_unate | 0.0186, 0.001 | 0.0980 | 0.1421 | 0.0809 | 0.1046 | 0.1714 | 0.1082 |
| S -> X non_unate | 0.3294, 0.0648 | 0.3763 | 0.4233 | 0.3607 | 0.3601 | 0.4327 | 0.3608 |
| S -> X non_unate | 2.5074, 0.3 | 1.2552 | 1.2862 | 1.2466 | 1.1203 | 1.1850 | 1.1345 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.0980 | 0.1421 | 0.1156 | 0.1046 | 0.1714 | 0.1386 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.3763 | 0.4233 | 0.3838 | 0.3601 | 0.4327 | 0.3844 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.2014 | 1.2683 | 1.1932 | 1.0797 | 1.1850 | 1.0999 |

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.938..0.961 (mean 0.951, 8 entries); capacitance 1.191..1.468 (mean 1.305, 6 entries); delay 1.009..1.757 (mean 1.108, 490 entries); transition 0.964..1.376 (mean 1.031, 490 entries).

### Leakage per input state, slow (pW)

| state | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 863.18 | 743.01 | 751.58 | 0.989 |
| A0&!A1&!S | 1337.45 | 1213.13 | 1224.06 | 0.991 |
| !A0&A1&!S | 1532.46 | 820.12 | 831.18 | 0.987 |
| A0&A1&!S | 1417.69 | 876.63 | 885.27 | 0.990 |
| !A0&!A1&S | 1161.00 | 1010.94 | 1019.52 | 0.992 |
| A0&!A1&S | 1830.28 | 1088.17 | 1099.22 | 0.990 |
| !A0&A1&S | 1635.27 | 1481.04 | 1491.98 | 0.993 |
| A0&A1&S | 1715.51 | 1144.54 | 1153.18 | 0.993 |
| **min** (!A0&!A1&!S / !A0&!A1&!S / !A0&!A1&!S) | 863.18 | 743.01 | 751.58 | 0.989 |
| **mean** | 1436.60 | 1047.20 | 1057.00 | 0.991 |
| **max** (A0&!A1&S / !A0&A1&S / !A0&A1&S) | 1830.28 | 1481.04 | 1491.98 | 0.993 |

Leakage ranking at slow, by mean over the states, lowest first, as measured: 1. sg13g2_mux2_1 (1047.20 pW) 2. etchmux_mux2tg_1 (1436.60 pW).

### Input capacitance, slow (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 4.512 (4.508..4.517) | 3.230 (2.464..3.951) | 2.627 (2.335..2.848) | 1.229 |
| A0 | fall | 4.512 (4.508..4.516) | 3.246 (2.486..3.950) | 2.562 (2.267..2.748) | 1.267 |
| A1 | rise | 4.427 (4.363..4.491) | 4.038 (3.052..4.984) | 2.730 (2.438..2.950) | 1.479 |
| A1 | fall | 4.426 (4.363..4.490) | 4.039 (3.062..4.977) | 2.674 (2.417..2.851) | 1.511 |
| S | rise | 6.633 (5.805..7.458) | 6.062 (5.758..6.661) | 4.705 (4.108..5.587) | 1.289 |
| S | fall | 6.633 (5.806..7.458) | 5.995 (5.677..6.571) | 4.574 (4.086..5.434) | 1.311 |

### Delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2tg_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2tg_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1388 | 0.1461 | 0.1211 | 0.1583 | 0.1885 | 0.1504 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.5558 | 0.5691 | 0.5342 | 0.5565 | 0.5885 | 0.5518 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.9380 | 1.9603 | 1.8715 | 1.8148 | 1.8695 | 1.7885 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1353 | 0.1502 | 0.1211 | 0.1628 | 0.2008 | 0.1503 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.5544 | 0.5729 | 0.5347 | 0.5593 | 0.5948 | 0.5525 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.9375 | 1.9716 | 1.8728 | 1.8160 | 1.8772 | 1.7905 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.1100 | 0.1443 | 0.1262 | 0.1313 | 0.1873 | 0.1652 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.5308 | 0.5615 | 0.5392 | 0.5250 | 0.5711 | 0.5469 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.9068 | 1.9601 | 1.9014 | 1.7500 | 1.8120 | 1.7571 |
| S -> X non_unate | 0.0186, 0.001 | 0.1533 | 0.2242 | 0.1262 | 0.1622 | 0.2680 | 0.1652 |
| S -> X non_unate | 0.3294, 0.0648 | 0.5663 | 0.6392 | 0.5392 | 0.5525 | 0.6639 | 0.5469 |
| S -> X non_unate | 2.5074, 0.3 | 1.9068 | 1.9601 | 1.9014 | 1.7500 | 1.8707 | 1.7571 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1533 | 0.2242 | 0.1802 | 0.1622 | 0.2680 | 0.2142 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.5663 | 0.6392 | 0.5837 | 0.5525 | 0.6639 | 0.5933 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.8512 | 1.9574 | 1.8434 | 1.7175 | 1.8707 | 1.7483 |

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.987..0.993 (mean 0.990, 8 entries); capacitance 1.229..1.511 (mean 1.348, 6 entries); delay 1.011..1.776 (mean 1.112, 490 entries); transition 0.993..1.479 (mean 1.042, 490 entries).

Not compared here: internal (switching) power, which flow/char.tcl does not characterize.

On the extraction: the netlists carry the capacitance Magic extracts (poly and Metal1 over field,
coupling between nets). The sanity lines above give the simulated kit cell's figures over the kit's own
Liberty's as measured, per entry type and corner; what makes up the difference was not measured. Magic's
resistance step (extresist) is not used: it counts coupling capacitance twice (Magic's tracker,
RTimothyEdwards/magic on GitHub: "extresist converts coupling capacitance to substrate capacitance and
can double-count preserved coupling caps"), so flow/pex.tcl extracts capacitance only and its gate
checks each net's capacitance against Magic's .ext.
