# Project cells beside the kit's, as measured

Made by `tclsh flow/kitcompare.tcl` at git commit b5867d35bc6a, with uncommitted changes in the work tree. Every figure comes from the same ngspice
benches (flow/char.tcl, bench/char_*.sp) on both cells: leakage as total power -sum(V*I) in each input
state, input capacitance as charge/supply over a driver-shaped edge in each state of the other inputs,
delays from input 50 % to output 50 % with a driver-shaped input edge.

Netlists:
- etchmux_mux2tg_1: build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.pex.spice (Magic R+C extraction (flow/pex.tcl))
- sg13g2_mux2_1: build/kit/sg13g2_mux2_1/sg13g2_mux2_1.pex.spice (Magic R+C extraction (flow/pex.tcl))

Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C).

## etchmux_mux2tg_1 beside sg13g2_mux2_1

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_mux2tg_1 | 16.3296 | its LEF (build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.lef) |
| sg13g2_mux2_1 | 18.1440 | the kit's LEF |

### Leakage per input state, typ (pW)

| state | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 205.41 | 211.76 | 223.46 | 0.948 |
| A0&!A1&!S | 252.32 | 228.18 | 242.78 | 0.940 |
| !A0&A1&!S | 290.42 | 206.13 | 220.22 | 0.936 |
| A0&A1&!S | 240.51 | 225.15 | 235.82 | 0.955 |
| !A0&!A1&S | 241.79 | 243.67 | 255.00 | 0.956 |
| A0&!A1&S | 326.81 | 237.46 | 251.75 | 0.943 |
| !A0&A1&S | 288.70 | 260.31 | 274.32 | 0.949 |
| A0&A1&S | 276.89 | 256.34 | 267.36 | 0.959 |
| **min** (!A0&!A1&!S / !A0&A1&!S / !A0&A1&!S) | 205.41 | 206.13 | 220.22 | 0.936 |
| **mean** | 265.36 | 233.62 | 246.34 | 0.948 |
| **max** (A0&!A1&S / !A0&A1&S / !A0&A1&S) | 326.81 | 260.31 | 274.32 | 0.949 |

Leakage ranking at typ, by mean over the states, lowest first, as measured: 1. sg13g2_mux2_1 (233.62 pW) 2. etchmux_mux2tg_1 (265.36 pW).

### Input capacitance, typ (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 4.812 (4.812..4.812) | 3.724 (2.942..4.461) | 2.823 (2.466..3.098) | 1.319 |
| A0 | fall | 4.811 (4.811..4.811) | 3.741 (2.965..4.459) | 2.738 (2.422..2.931) | 1.366 |
| A1 | rise | 4.334 (4.308..4.360) | 4.356 (3.571..5.096) | 2.927 (2.573..3.200) | 1.488 |
| A1 | fall | 4.334 (4.307..4.360) | 4.360 (3.579..5.094) | 2.842 (2.528..3.036) | 1.534 |
| S | rise | 7.086 (6.221..7.949) | 6.398 (6.196..6.913) | 5.097 (4.370..5.996) | 1.255 |
| S | fall | 7.086 (6.221..7.948) | 6.333 (6.118..6.827) | 5.004 (4.363..5.955) | 1.266 |

### Delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2tg_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2tg_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.0858 | 0.0894 | 0.0778 | 0.0996 | 0.1174 | 0.0972 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.3716 | 0.3795 | 0.3591 | 0.3661 | 0.3888 | 0.3697 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.2806 | 1.2836 | 1.2346 | 1.1592 | 1.2080 | 1.1744 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.0835 | 0.0894 | 0.0740 | 0.1012 | 0.1197 | 0.0970 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.3705 | 0.3797 | 0.3588 | 0.3668 | 0.3894 | 0.3700 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.2797 | 1.2902 | 1.2442 | 1.1589 | 1.2098 | 1.1765 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.0706 | 0.0924 | 0.0809 | 0.0856 | 0.1227 | 0.1082 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.3571 | 0.3779 | 0.3607 | 0.3490 | 0.3795 | 0.3608 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.2583 | 1.2899 | 1.2466 | 1.1224 | 1.1725 | 1.1345 |
| S -> X non_unate | 0.0186, 0.001 | 0.0917 | 0.1349 | 0.0809 | 0.0988 | 0.1616 | 0.1082 |
| S -> X non_unate | 0.3294, 0.0648 | 0.3657 | 0.4135 | 0.3607 | 0.3494 | 0.4211 | 0.3608 |
| S -> X non_unate | 2.5074, 0.3 | 1.2583 | 1.2899 | 1.2466 | 1.1224 | 1.1725 | 1.1345 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.0917 | 0.1349 | 0.1156 | 0.0988 | 0.1616 | 0.1386 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.3657 | 0.4135 | 0.3838 | 0.3494 | 0.4211 | 0.3844 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.1857 | 1.2503 | 1.1932 | 1.0645 | 1.1709 | 1.0999 |

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; ours holds the greatest over the states):
leakage 0.936..0.959 (mean 0.948, 8 entries); capacitance 1.255..1.534 (mean 1.371, 6 entries); delay 1.013..1.667 (mean 1.088, 490 entries); transition 0.950..1.378 (mean 1.034, 490 entries).

### Leakage per input state, slow (pW)

| state | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 863.17 | 742.07 | 751.58 | 0.987 |
| A0&!A1&!S | 1337.44 | 1212.32 | 1224.06 | 0.990 |
| !A0&A1&!S | 1532.46 | 819.81 | 831.18 | 0.986 |
| A0&A1&!S | 1417.68 | 876.51 | 885.27 | 0.990 |
| !A0&!A1&S | 1160.99 | 1010.31 | 1019.52 | 0.991 |
| A0&!A1&S | 1830.28 | 1087.69 | 1099.22 | 0.990 |
| !A0&A1&S | 1635.26 | 1480.71 | 1491.98 | 0.992 |
| A0&A1&S | 1715.51 | 1144.16 | 1153.18 | 0.992 |
| **min** (!A0&!A1&!S / !A0&!A1&!S / !A0&!A1&!S) | 863.17 | 742.07 | 751.58 | 0.987 |
| **mean** | 1436.60 | 1046.70 | 1057.00 | 0.990 |
| **max** (A0&!A1&S / !A0&A1&S / !A0&A1&S) | 1830.28 | 1480.71 | 1491.98 | 0.992 |

Leakage ranking at slow, by mean over the states, lowest first, as measured: 1. sg13g2_mux2_1 (1046.70 pW) 2. etchmux_mux2tg_1 (1436.60 pW).

### Input capacitance, slow (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 4.634 (4.634..4.634) | 3.591 (2.857..4.280) | 2.627 (2.335..2.848) | 1.367 |
| A0 | fall | 4.633 (4.633..4.633) | 3.608 (2.880..4.280) | 2.562 (2.267..2.748) | 1.408 |
| A1 | rise | 4.156 (4.130..4.183) | 4.223 (3.485..4.916) | 2.730 (2.438..2.950) | 1.547 |
| A1 | fall | 4.156 (4.129..4.182) | 4.226 (3.495..4.915) | 2.674 (2.417..2.851) | 1.581 |
| S | rise | 6.844 (6.036..7.649) | 6.087 (5.893..6.578) | 4.705 (4.108..5.587) | 1.294 |
| S | fall | 6.841 (6.033..7.646) | 6.020 (5.816..6.487) | 4.574 (4.086..5.434) | 1.316 |

### Delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2tg_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2tg_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1341 | 0.1397 | 0.1211 | 0.1538 | 0.1807 | 0.1504 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.5516 | 0.5593 | 0.5342 | 0.5507 | 0.5771 | 0.5518 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.9377 | 1.9411 | 1.8715 | 1.8122 | 1.8518 | 1.7885 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1306 | 0.1398 | 0.1211 | 0.1564 | 0.1850 | 0.1503 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.5495 | 0.5596 | 0.5347 | 0.5520 | 0.5776 | 0.5525 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.9369 | 1.9492 | 1.8728 | 1.8126 | 1.8539 | 1.7905 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.1093 | 0.1449 | 0.1262 | 0.1310 | 0.1886 | 0.1652 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.5289 | 0.5614 | 0.5392 | 0.5227 | 0.5713 | 0.5469 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.9066 | 1.9630 | 1.9014 | 1.7489 | 1.8201 | 1.7571 |
| S -> X non_unate | 0.0186, 0.001 | 0.1420 | 0.2112 | 0.1262 | 0.1521 | 0.2510 | 0.1652 |
| S -> X non_unate | 0.3294, 0.0648 | 0.5502 | 0.6232 | 0.5392 | 0.5360 | 0.6443 | 0.5469 |
| S -> X non_unate | 2.5074, 0.3 | 1.9066 | 1.9630 | 1.9014 | 1.7489 | 1.8466 | 1.7571 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1420 | 0.2112 | 0.1802 | 0.1521 | 0.2510 | 0.2142 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.5502 | 0.6232 | 0.5837 | 0.5360 | 0.6443 | 0.5933 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.8229 | 1.9305 | 1.8434 | 1.6896 | 1.8466 | 1.7483 |

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; ours holds the greatest over the states):
leakage 0.986..0.992 (mean 0.990, 8 entries); capacitance 1.294..1.581 (mean 1.419, 6 entries); delay 1.013..1.674 (mean 1.088, 490 entries); transition 1.000..1.474 (mean 1.043, 490 entries).

Not compared here: internal (switching) power, which flow/char.tcl does not characterize.
