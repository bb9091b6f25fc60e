# Project cells beside the kit's, as measured

Made by `tclsh flow/kitcompare.tcl` at git commit c329609f639c. Every figure comes from the same ngspice
benches (flow/char.tcl, bench/char_*.sp) on every cell: leakage as total power -sum(V*I) in each input
state, input capacitance as charge/supply over a driver-shaped edge in each state of the other inputs,
delays from input 50 % to output 50 % with a driver-shaped input edge.

Netlists:
- etchmux_mux2tg_1: build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.pex.spice (Magic extraction (flow/pex.tcl))
- etchmux_mux2ci_1: build/cells/etchmux_mux2ci_1/etchmux_mux2ci_1.pex.spice (Magic extraction (flow/pex.tcl))
- etchmux_mux2aoi_1: build/cells/etchmux_mux2aoi_1/etchmux_mux2aoi_1.pex.spice (Magic extraction (flow/pex.tcl))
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

## Leakage ranking, as measured

Every project cell of the specification's pins table and every built kit cell of its kit_cells table
set beside one of them, ranked in groups of one function (the same ports and function): at each corner
by the least state, the mean over the states and the greatest state, lowest first. The order is the
measured one; no cell was named a winner beforehand. The figures are ranked as printed (0.01 pW):
equal printed figures share a rank, and the next rank counts every cell before it (1, 1, 3).
A project cell's figures are its characterization results (those flow/liberty.tcl writes to its
Liberty); a kit cell's are read back from its kit Liberty file, re-simulated above. The least,
mean and greatest are those of the states printed here (a kit Liberty's cell_leakage_power is the
same mean, written to 6 digits).

### X = S ? A1 : A0 (ports X A0 A1 S VDD VSS): etchmux_mux2tg_1, etchmux_mux2ci_1, etchmux_mux2aoi_1, sg13g2_mux2_1

| cell | kind | area (um2) | from |
|---|---|---|---|
| etchmux_mux2tg_1 | project | 16.3296 | its LEF (build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.lef) |
| etchmux_mux2ci_1 | project | 14.5152 | its LEF (build/cells/etchmux_mux2ci_1/etchmux_mux2ci_1.lef) |
| etchmux_mux2aoi_1 | project | 16.3296 | its LEF (build/cells/etchmux_mux2aoi_1/etchmux_mux2aoi_1.lef) |
| sg13g2_mux2_1 | kit | 18.1440 | the kit's LEF |

#### Leakage ranking at typ (pW), lowest first

- by the least state: 1. etchmux_mux2ci_1 130.32 (A0&A1&!S); 2. etchmux_mux2aoi_1 146.54 (!A0&A1&!S); 3. etchmux_mux2tg_1 205.41 (!A0&!A1&!S); 4. sg13g2_mux2_1 206.53 (!A0&A1&!S)
- by the mean over the states: 1. etchmux_mux2ci_1 155.46; 2. etchmux_mux2aoi_1 182.53; 3. sg13g2_mux2_1 234.24; 4. etchmux_mux2tg_1 265.36
- by the greatest state: 1. etchmux_mux2ci_1 178.14 (!A0&A1&S); 2. etchmux_mux2aoi_1 220.62 (A0&A1&S); 3. sg13g2_mux2_1 260.70 (!A0&A1&S); 4. etchmux_mux2tg_1 326.81 (A0&!A1&S)

#### Leakage per input state at typ (pW)

| state | etchmux_mux2tg_1 | etchmux_mux2ci_1 | etchmux_mux2aoi_1 | sg13g2_mux2_1 |
|---|---|---|---|---|
| !A0&!A1&!S | 205.41 | 140.72 | 152.59 | 212.92 |
| A0&!A1&!S | 252.32 | 153.64 | 154.18 | 229.17 |
| !A0&A1&!S | 290.43 | 148.18 | 146.54 | 206.53 |
| A0&A1&!S | 240.51 | 130.32 | 167.73 | 225.28 |
| !A0&!A1&S | 241.79 | 165.22 | 194.86 | 244.45 |
| A0&!A1&S | 326.81 | 172.68 | 203.63 | 238.06 |
| !A0&A1&S | 288.70 | 178.14 | 220.06 | 260.70 |
| A0&A1&S | 276.89 | 154.82 | 220.62 | 256.81 |
| **least** | 205.41 | 130.32 | 146.54 | 206.53 |
| **mean** | 265.36 | 155.46 | 182.53 | 234.24 |
| **greatest** | 326.81 | 178.14 | 220.62 | 260.70 |

#### Input capacitance at typ (fF): mean (least..greatest over the states of the other inputs)

| pin | edge | etchmux_mux2tg_1 | etchmux_mux2ci_1 | etchmux_mux2aoi_1 | sg13g2_mux2_1 |
|---|---|---|---|---|---|
| A0 | rise | 4.015 (3.968..4.062) | 2.385 (2.055..2.711) | 2.619 (2.307..2.930) | 3.363 (2.549..4.132) |
| A0 | fall | 4.014 (3.967..4.062) | 2.334 (2.007..2.661) | 2.564 (2.258..2.874) | 3.380 (2.571..4.130) |
| A1 | rise | 4.087 (4.087..4.088) | 2.398 (2.144..2.648) | 2.580 (2.008..3.146) | 4.171 (3.138..5.164) |
| A1 | fall | 4.087 (4.086..4.087) | 2.347 (2.097..2.597) | 2.582 (1.965..3.144) | 4.173 (3.147..5.158) |
| S | rise | 6.418 (5.536..7.296) | 4.778 (3.904..5.646) | 5.043 (4.346..5.850) | 6.374 (6.061..6.996) |
| S | fall | 6.417 (5.536..7.295) | 4.821 (4.027..5.645) | 5.042 (4.377..5.792) | 6.308 (5.979..6.911) |

#### Delays at typ (ns) from each input to X, at table points (index_1 input slew ns, index_2 load pF)

Each input's timing group without `when`: for an input the output follows in both senses, the
non_unate group, which holds the greatest over the states.

| arc | point | cell_rise etchmux_mux2tg_1 | cell_fall etchmux_mux2tg_1 | cell_rise etchmux_mux2ci_1 | cell_fall etchmux_mux2ci_1 | cell_rise etchmux_mux2aoi_1 | cell_fall etchmux_mux2aoi_1 | cell_rise sg13g2_mux2_1 | cell_fall sg13g2_mux2_1 |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X | 0.0186, 0.001 | 0.0871 | 0.1000 | 0.1108 | 0.1361 | 0.1188 | 0.1435 | 0.0928 | 0.1219 |
| A0 -> X | 0.3294, 0.0648 | 0.3699 | 0.3656 | 0.4076 | 0.4063 | 0.4243 | 0.4183 | 0.3857 | 0.3961 |
| A0 -> X | 2.5074, 0.3 | 1.2693 | 1.1488 | 1.3636 | 1.2316 | 1.4099 | 1.2449 | 1.2956 | 1.2181 |
| A1 -> X | 0.0186, 0.001 | 0.0879 | 0.1082 | 0.1056 | 0.1357 | 0.0923 | 0.1117 | 0.0952 | 0.1290 |
| A1 -> X | 0.3294, 0.0648 | 0.3786 | 0.3786 | 0.4058 | 0.4062 | 0.3883 | 0.3853 | 0.3882 | 0.4006 |
| A1 -> X | 2.5074, 0.3 | 1.2938 | 1.1770 | 1.3637 | 1.2319 | 1.3203 | 1.1869 | 1.3038 | 1.2221 |
| S -> X | 0.0186, 0.001 | 0.1029 | 0.1115 | 0.1329 | 0.1568 | 0.1434 | 0.1585 | 0.1421 | 0.1714 |
| S -> X | 0.3294, 0.0648 | 0.3866 | 0.3740 | 0.4163 | 0.4158 | 0.4200 | 0.4234 | 0.4233 | 0.4327 |
| S -> X | 2.5074, 0.3 | 1.2666 | 1.1338 | 1.2980 | 1.1860 | 1.2991 | 1.1925 | 1.2862 | 1.1850 |

#### Leakage ranking at slow (pW), lowest first

- by the least state: 1. etchmux_mux2ci_1 614.19 (!A0&!A1&!S); 2. etchmux_mux2aoi_1 630.34 (!A0&!A1&!S); 3. sg13g2_mux2_1 743.01 (!A0&!A1&!S); 4. etchmux_mux2tg_1 863.15 (!A0&!A1&!S)
- by the mean over the states: 1. etchmux_mux2ci_1 769.46; 2. etchmux_mux2aoi_1 898.14; 3. sg13g2_mux2_1 1047.20; 4. etchmux_mux2tg_1 1436.57
- by the greatest state: 1. etchmux_mux2ci_1 965.31 (!A0&A1&S); 2. etchmux_mux2aoi_1 1049.83 (!A0&A1&S); 3. sg13g2_mux2_1 1481.04 (!A0&A1&S); 4. etchmux_mux2tg_1 1830.29 (A0&!A1&S)

#### Leakage per input state at slow (pW)

| state | etchmux_mux2tg_1 | etchmux_mux2ci_1 | etchmux_mux2aoi_1 | sg13g2_mux2_1 |
|---|---|---|---|---|
| !A0&!A1&!S | 863.15 | 614.19 | 630.34 | 743.01 |
| A0&!A1&!S | 1337.40 | 775.15 | 991.56 | 1213.13 |
| !A0&A1&!S | 1532.43 | 655.65 | 671.52 | 820.12 |
| A0&A1&!S | 1417.64 | 652.50 | 980.33 | 876.63 |
| !A0&!A1&S | 1160.99 | 804.37 | 881.55 | 1010.94 |
| A0&!A1&S | 1830.29 | 845.83 | 931.65 | 1088.17 |
| !A0&A1&S | 1635.22 | 965.31 | 1049.83 | 1481.04 |
| A0&A1&S | 1715.48 | 842.66 | 1048.35 | 1144.54 |
| **least** | 863.15 | 614.19 | 630.34 | 743.01 |
| **mean** | 1436.57 | 769.46 | 898.14 | 1047.20 |
| **greatest** | 1830.29 | 965.31 | 1049.83 | 1481.04 |

#### Input capacitance at slow (fF): mean (least..greatest over the states of the other inputs)

| pin | edge | etchmux_mux2tg_1 | etchmux_mux2ci_1 | etchmux_mux2aoi_1 | sg13g2_mux2_1 |
|---|---|---|---|---|---|
| A0 | rise | 3.837 (3.790..3.884) | 2.281 (1.961..2.597) | 2.497 (2.195..2.797) | 3.230 (2.464..3.951) |
| A0 | fall | 3.836 (3.789..3.883) | 2.228 (1.912..2.544) | 2.439 (2.146..2.737) | 3.246 (2.486..3.950) |
| A1 | rise | 3.909 (3.909..3.909) | 2.294 (2.049..2.534) | 2.486 (1.945..3.020) | 4.038 (3.052..4.984) |
| A1 | fall | 3.909 (3.909..3.910) | 2.241 (2.002..2.480) | 2.488 (1.903..3.020) | 4.039 (3.062..4.977) |
| S | rise | 6.173 (5.350..6.994) | 4.620 (3.803..5.433) | 4.842 (4.183..5.605) | 6.062 (5.758..6.661) |
| S | fall | 6.175 (5.351..6.996) | 4.662 (3.919..5.434) | 4.840 (4.214..5.545) | 5.995 (5.677..6.571) |

#### Delays at slow (ns) from each input to X, at table points (index_1 input slew ns, index_2 load pF)

Each input's timing group without `when`: for an input the output follows in both senses, the
non_unate group, which holds the greatest over the states.

| arc | point | cell_rise etchmux_mux2tg_1 | cell_fall etchmux_mux2tg_1 | cell_rise etchmux_mux2ci_1 | cell_fall etchmux_mux2ci_1 | cell_rise etchmux_mux2aoi_1 | cell_fall etchmux_mux2aoi_1 | cell_rise sg13g2_mux2_1 | cell_fall sg13g2_mux2_1 |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X | 0.0186, 0.001 | 0.1372 | 0.1554 | 0.1775 | 0.2101 | 0.1895 | 0.2203 | 0.1461 | 0.1885 |
| A0 -> X | 0.3294, 0.0648 | 0.5519 | 0.5525 | 0.6086 | 0.6108 | 0.6313 | 0.6273 | 0.5691 | 0.5885 |
| A0 -> X | 2.5074, 0.3 | 1.9258 | 1.8015 | 2.0779 | 1.9159 | 2.1340 | 1.9430 | 1.9603 | 1.8695 |
| A1 -> X | 0.0186, 0.001 | 0.1388 | 0.1684 | 0.1690 | 0.2095 | 0.1464 | 0.1729 | 0.1502 | 0.2008 |
| A1 -> X | 0.3294, 0.0648 | 0.5628 | 0.5708 | 0.6047 | 0.6108 | 0.5749 | 0.5739 | 0.5729 | 0.5948 |
| A1 -> X | 2.5074, 0.3 | 1.9610 | 1.8423 | 2.0776 | 1.9160 | 1.9924 | 1.8416 | 1.9716 | 1.8772 |
| S -> X | 0.0186, 0.001 | 0.1612 | 0.1732 | 0.2109 | 0.2441 | 0.2272 | 0.2477 | 0.2242 | 0.2680 |
| S -> X | 0.3294, 0.0648 | 0.5804 | 0.5725 | 0.6322 | 0.6434 | 0.6403 | 0.6509 | 0.6392 | 0.6639 |
| S -> X | 2.5074, 0.3 | 1.9247 | 1.7711 | 1.9759 | 1.8456 | 1.9831 | 1.8883 | 1.9601 | 1.8707 |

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

### Input capacitance, typ (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 4.015 (3.968..4.062) | 3.363 (2.549..4.132) | 2.823 (2.466..3.098) | 1.191 |
| A0 | fall | 4.014 (3.967..4.062) | 3.380 (2.571..4.130) | 2.738 (2.422..2.931) | 1.234 |
| A1 | rise | 4.087 (4.087..4.088) | 4.171 (3.138..5.164) | 2.927 (2.573..3.200) | 1.425 |
| A1 | fall | 4.087 (4.086..4.087) | 4.173 (3.147..5.158) | 2.842 (2.528..3.036) | 1.468 |
| S | rise | 6.418 (5.536..7.296) | 6.374 (6.061..6.996) | 5.097 (4.370..5.996) | 1.251 |
| S | fall | 6.417 (5.536..7.295) | 6.308 (5.979..6.911) | 5.004 (4.363..5.955) | 1.261 |

### Delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2tg_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2tg_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.0871 | 0.0928 | 0.0778 | 0.1000 | 0.1219 | 0.0972 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.3699 | 0.3857 | 0.3591 | 0.3656 | 0.3961 | 0.3697 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.2693 | 1.2956 | 1.2346 | 1.1488 | 1.2181 | 1.1744 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.0879 | 0.0952 | 0.0740 | 0.1082 | 0.1290 | 0.0970 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.3786 | 0.3882 | 0.3588 | 0.3786 | 0.4006 | 0.3700 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.2938 | 1.3038 | 1.2442 | 1.1770 | 1.2221 | 1.1765 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.0708 | 0.0915 | 0.0809 | 0.0878 | 0.1211 | 0.1082 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.3617 | 0.3772 | 0.3607 | 0.3558 | 0.3780 | 0.3608 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.2666 | 1.2862 | 1.2466 | 1.1338 | 1.1635 | 1.1345 |
| S -> X non_unate | 0.0186, 0.001 | 0.1029 | 0.1421 | 0.0809 | 0.1115 | 0.1714 | 0.1082 |
| S -> X non_unate | 0.3294, 0.0648 | 0.3866 | 0.4233 | 0.3607 | 0.3740 | 0.4327 | 0.3608 |
| S -> X non_unate | 2.5074, 0.3 | 1.2666 | 1.2862 | 1.2466 | 1.1338 | 1.1850 | 1.1345 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1029 | 0.1421 | 0.1156 | 0.1115 | 0.1714 | 0.1386 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.3866 | 0.4233 | 0.3838 | 0.3740 | 0.4327 | 0.3844 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.2243 | 1.2683 | 1.1932 | 1.1048 | 1.1850 | 1.0999 |

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.938..0.961 (mean 0.951, 8 entries); capacitance 1.191..1.468 (mean 1.305, 6 entries); delay 1.009..1.757 (mean 1.108, 490 entries); transition 0.964..1.376 (mean 1.031, 490 entries).

### Leakage per input state, slow (pW)

| state | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 863.15 | 743.01 | 751.58 | 0.989 |
| A0&!A1&!S | 1337.40 | 1213.13 | 1224.06 | 0.991 |
| !A0&A1&!S | 1532.43 | 820.12 | 831.18 | 0.987 |
| A0&A1&!S | 1417.64 | 876.63 | 885.27 | 0.990 |
| !A0&!A1&S | 1160.99 | 1010.94 | 1019.52 | 0.992 |
| A0&!A1&S | 1830.29 | 1088.17 | 1099.22 | 0.990 |
| !A0&A1&S | 1635.22 | 1481.04 | 1491.98 | 0.993 |
| A0&A1&S | 1715.48 | 1144.54 | 1153.18 | 0.993 |
| **min** (!A0&!A1&!S / !A0&!A1&!S / !A0&!A1&!S) | 863.15 | 743.01 | 751.58 | 0.989 |
| **mean** | 1436.57 | 1047.20 | 1057.00 | 0.991 |
| **max** (A0&!A1&S / !A0&A1&S / !A0&A1&S) | 1830.29 | 1481.04 | 1491.98 | 0.993 |

### Input capacitance, slow (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2tg_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 3.837 (3.790..3.884) | 3.230 (2.464..3.951) | 2.627 (2.335..2.848) | 1.229 |
| A0 | fall | 3.836 (3.789..3.883) | 3.246 (2.486..3.950) | 2.562 (2.267..2.748) | 1.267 |
| A1 | rise | 3.909 (3.909..3.909) | 4.038 (3.052..4.984) | 2.730 (2.438..2.950) | 1.479 |
| A1 | fall | 3.909 (3.909..3.910) | 4.039 (3.062..4.977) | 2.674 (2.417..2.851) | 1.511 |
| S | rise | 6.173 (5.350..6.994) | 6.062 (5.758..6.661) | 4.705 (4.108..5.587) | 1.289 |
| S | fall | 6.175 (5.351..6.996) | 5.995 (5.677..6.571) | 4.574 (4.086..5.434) | 1.311 |

### Delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2tg_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2tg_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1372 | 0.1461 | 0.1211 | 0.1554 | 0.1885 | 0.1504 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.5519 | 0.5691 | 0.5342 | 0.5525 | 0.5885 | 0.5518 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.9258 | 1.9603 | 1.8715 | 1.8015 | 1.8695 | 1.7885 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1388 | 0.1502 | 0.1211 | 0.1684 | 0.2008 | 0.1503 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.5628 | 0.5729 | 0.5347 | 0.5708 | 0.5948 | 0.5525 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.9610 | 1.9716 | 1.8728 | 1.8423 | 1.8772 | 1.7905 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.1101 | 0.1443 | 0.1262 | 0.1350 | 0.1873 | 0.1652 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.5365 | 0.5615 | 0.5392 | 0.5333 | 0.5711 | 0.5469 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.9247 | 1.9601 | 1.9014 | 1.7711 | 1.8120 | 1.7571 |
| S -> X non_unate | 0.0186, 0.001 | 0.1612 | 0.2242 | 0.1262 | 0.1732 | 0.2680 | 0.1652 |
| S -> X non_unate | 0.3294, 0.0648 | 0.5804 | 0.6392 | 0.5392 | 0.5725 | 0.6639 | 0.5469 |
| S -> X non_unate | 2.5074, 0.3 | 1.9247 | 1.9601 | 1.9014 | 1.7711 | 1.8707 | 1.7571 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1612 | 0.2242 | 0.1802 | 0.1732 | 0.2680 | 0.2142 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.5804 | 0.6392 | 0.5837 | 0.5725 | 0.6639 | 0.5933 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.8834 | 1.9574 | 1.8434 | 1.7532 | 1.8707 | 1.7483 |

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.987..0.993 (mean 0.990, 8 entries); capacitance 1.229..1.511 (mean 1.348, 6 entries); delay 1.011..1.776 (mean 1.112, 490 entries); transition 0.993..1.479 (mean 1.042, 490 entries).

## etchmux_mux2ci_1 beside sg13g2_mux2_1

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_mux2ci_1 | 14.5152 | its LEF (build/cells/etchmux_mux2ci_1/etchmux_mux2ci_1.lef) |
| sg13g2_mux2_1 | 18.1440 | the kit's LEF |

### Leakage per input state, typ (pW)

| state | etchmux_mux2ci_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 140.72 | 212.92 | 223.46 | 0.953 |
| A0&!A1&!S | 153.64 | 229.17 | 242.78 | 0.944 |
| !A0&A1&!S | 148.18 | 206.53 | 220.22 | 0.938 |
| A0&A1&!S | 130.32 | 225.28 | 235.82 | 0.955 |
| !A0&!A1&S | 165.22 | 244.45 | 255.00 | 0.959 |
| A0&!A1&S | 172.68 | 238.06 | 251.75 | 0.946 |
| !A0&A1&S | 178.14 | 260.70 | 274.32 | 0.950 |
| A0&A1&S | 154.82 | 256.81 | 267.36 | 0.961 |
| **min** (A0&A1&!S / !A0&A1&!S / !A0&A1&!S) | 130.32 | 206.53 | 220.22 | 0.938 |
| **mean** | 155.46 | 234.24 | 246.34 | 0.951 |
| **max** (!A0&A1&S / !A0&A1&S / !A0&A1&S) | 178.14 | 260.70 | 274.32 | 0.950 |

### Input capacitance, typ (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2ci_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 2.385 (2.055..2.711) | 3.363 (2.549..4.132) | 2.823 (2.466..3.098) | 1.191 |
| A0 | fall | 2.334 (2.007..2.661) | 3.380 (2.571..4.130) | 2.738 (2.422..2.931) | 1.234 |
| A1 | rise | 2.398 (2.144..2.648) | 4.171 (3.138..5.164) | 2.927 (2.573..3.200) | 1.425 |
| A1 | fall | 2.347 (2.097..2.597) | 4.173 (3.147..5.158) | 2.842 (2.528..3.036) | 1.468 |
| S | rise | 4.778 (3.904..5.646) | 6.374 (6.061..6.996) | 5.097 (4.370..5.996) | 1.251 |
| S | fall | 4.821 (4.027..5.645) | 6.308 (5.979..6.911) | 5.004 (4.363..5.955) | 1.261 |

### Delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2ci_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2ci_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1108 | 0.0928 | 0.0778 | 0.1361 | 0.1219 | 0.0972 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.4076 | 0.3857 | 0.3591 | 0.4063 | 0.3961 | 0.3697 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.3636 | 1.2956 | 1.2346 | 1.2316 | 1.2181 | 1.1744 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1056 | 0.0952 | 0.0740 | 0.1357 | 0.1290 | 0.0970 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.4058 | 0.3882 | 0.3588 | 0.4062 | 0.4006 | 0.3700 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.3637 | 1.3038 | 1.2442 | 1.2319 | 1.2221 | 1.1765 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.0852 | 0.0915 | 0.0809 | 0.1044 | 0.1211 | 0.1082 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.3808 | 0.3772 | 0.3607 | 0.3806 | 0.3780 | 0.3608 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.2980 | 1.2862 | 1.2466 | 1.1860 | 1.1635 | 1.1345 |
| S -> X non_unate | 0.0186, 0.001 | 0.1329 | 0.1421 | 0.0809 | 0.1568 | 0.1714 | 0.1082 |
| S -> X non_unate | 0.3294, 0.0648 | 0.4163 | 0.4233 | 0.3607 | 0.4158 | 0.4327 | 0.3608 |
| S -> X non_unate | 2.5074, 0.3 | 1.2980 | 1.2862 | 1.2466 | 1.1860 | 1.1850 | 1.1345 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1329 | 0.1421 | 0.1156 | 0.1568 | 0.1714 | 0.1386 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.4163 | 0.4233 | 0.3838 | 0.4158 | 0.4327 | 0.3844 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.2552 | 1.2683 | 1.1932 | 1.1572 | 1.1850 | 1.0999 |

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.938..0.961 (mean 0.951, 8 entries); capacitance 1.191..1.468 (mean 1.305, 6 entries); delay 1.009..1.757 (mean 1.108, 490 entries); transition 0.964..1.376 (mean 1.031, 490 entries).

### Leakage per input state, slow (pW)

| state | etchmux_mux2ci_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 614.19 | 743.01 | 751.58 | 0.989 |
| A0&!A1&!S | 775.15 | 1213.13 | 1224.06 | 0.991 |
| !A0&A1&!S | 655.65 | 820.12 | 831.18 | 0.987 |
| A0&A1&!S | 652.50 | 876.63 | 885.27 | 0.990 |
| !A0&!A1&S | 804.37 | 1010.94 | 1019.52 | 0.992 |
| A0&!A1&S | 845.83 | 1088.17 | 1099.22 | 0.990 |
| !A0&A1&S | 965.31 | 1481.04 | 1491.98 | 0.993 |
| A0&A1&S | 842.66 | 1144.54 | 1153.18 | 0.993 |
| **min** (!A0&!A1&!S / !A0&!A1&!S / !A0&!A1&!S) | 614.19 | 743.01 | 751.58 | 0.989 |
| **mean** | 769.46 | 1047.20 | 1057.00 | 0.991 |
| **max** (!A0&A1&S / !A0&A1&S / !A0&A1&S) | 965.31 | 1481.04 | 1491.98 | 0.993 |

### Input capacitance, slow (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2ci_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 2.281 (1.961..2.597) | 3.230 (2.464..3.951) | 2.627 (2.335..2.848) | 1.229 |
| A0 | fall | 2.228 (1.912..2.544) | 3.246 (2.486..3.950) | 2.562 (2.267..2.748) | 1.267 |
| A1 | rise | 2.294 (2.049..2.534) | 4.038 (3.052..4.984) | 2.730 (2.438..2.950) | 1.479 |
| A1 | fall | 2.241 (2.002..2.480) | 4.039 (3.062..4.977) | 2.674 (2.417..2.851) | 1.511 |
| S | rise | 4.620 (3.803..5.433) | 6.062 (5.758..6.661) | 4.705 (4.108..5.587) | 1.289 |
| S | fall | 4.662 (3.919..5.434) | 5.995 (5.677..6.571) | 4.574 (4.086..5.434) | 1.311 |

### Delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2ci_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2ci_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1775 | 0.1461 | 0.1211 | 0.2101 | 0.1885 | 0.1504 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.6086 | 0.5691 | 0.5342 | 0.6108 | 0.5885 | 0.5518 |
| A0 -> X positive_unate | 2.5074, 0.3 | 2.0779 | 1.9603 | 1.8715 | 1.9159 | 1.8695 | 1.7885 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1690 | 0.1502 | 0.1211 | 0.2095 | 0.2008 | 0.1503 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.6047 | 0.5729 | 0.5347 | 0.6108 | 0.5948 | 0.5525 |
| A1 -> X positive_unate | 2.5074, 0.3 | 2.0776 | 1.9716 | 1.8728 | 1.9160 | 1.8772 | 1.7905 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.1358 | 0.1443 | 0.1262 | 0.1621 | 0.1873 | 0.1652 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.5663 | 0.5615 | 0.5392 | 0.5679 | 0.5711 | 0.5469 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.9759 | 1.9601 | 1.9014 | 1.8354 | 1.8120 | 1.7571 |
| S -> X non_unate | 0.0186, 0.001 | 0.2109 | 0.2242 | 0.1262 | 0.2441 | 0.2680 | 0.1652 |
| S -> X non_unate | 0.3294, 0.0648 | 0.6322 | 0.6392 | 0.5392 | 0.6434 | 0.6639 | 0.5469 |
| S -> X non_unate | 2.5074, 0.3 | 1.9759 | 1.9601 | 1.9014 | 1.8456 | 1.8707 | 1.7571 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.2109 | 0.2242 | 0.1802 | 0.2441 | 0.2680 | 0.2142 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.6322 | 0.6392 | 0.5837 | 0.6434 | 0.6639 | 0.5933 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.9332 | 1.9574 | 1.8434 | 1.8456 | 1.8707 | 1.7483 |

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.987..0.993 (mean 0.990, 8 entries); capacitance 1.229..1.511 (mean 1.348, 6 entries); delay 1.011..1.776 (mean 1.112, 490 entries); transition 0.993..1.479 (mean 1.042, 490 entries).

## etchmux_mux2aoi_1 beside sg13g2_mux2_1

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_mux2aoi_1 | 16.3296 | its LEF (build/cells/etchmux_mux2aoi_1/etchmux_mux2aoi_1.lef) |
| sg13g2_mux2_1 | 18.1440 | the kit's LEF |

### Leakage per input state, typ (pW)

| state | etchmux_mux2aoi_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 152.59 | 212.92 | 223.46 | 0.953 |
| A0&!A1&!S | 154.18 | 229.17 | 242.78 | 0.944 |
| !A0&A1&!S | 146.54 | 206.53 | 220.22 | 0.938 |
| A0&A1&!S | 167.73 | 225.28 | 235.82 | 0.955 |
| !A0&!A1&S | 194.86 | 244.45 | 255.00 | 0.959 |
| A0&!A1&S | 203.63 | 238.06 | 251.75 | 0.946 |
| !A0&A1&S | 220.06 | 260.70 | 274.32 | 0.950 |
| A0&A1&S | 220.62 | 256.81 | 267.36 | 0.961 |
| **min** (!A0&A1&!S / !A0&A1&!S / !A0&A1&!S) | 146.54 | 206.53 | 220.22 | 0.938 |
| **mean** | 182.53 | 234.24 | 246.34 | 0.951 |
| **max** (A0&A1&S / !A0&A1&S / !A0&A1&S) | 220.62 | 260.70 | 274.32 | 0.950 |

### Input capacitance, typ (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2aoi_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 2.619 (2.307..2.930) | 3.363 (2.549..4.132) | 2.823 (2.466..3.098) | 1.191 |
| A0 | fall | 2.564 (2.258..2.874) | 3.380 (2.571..4.130) | 2.738 (2.422..2.931) | 1.234 |
| A1 | rise | 2.580 (2.008..3.146) | 4.171 (3.138..5.164) | 2.927 (2.573..3.200) | 1.425 |
| A1 | fall | 2.582 (1.965..3.144) | 4.173 (3.147..5.158) | 2.842 (2.528..3.036) | 1.468 |
| S | rise | 5.043 (4.346..5.850) | 6.374 (6.061..6.996) | 5.097 (4.370..5.996) | 1.251 |
| S | fall | 5.042 (4.377..5.792) | 6.308 (5.979..6.911) | 5.004 (4.363..5.955) | 1.261 |

### Delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2aoi_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2aoi_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1188 | 0.0928 | 0.0778 | 0.1435 | 0.1219 | 0.0972 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.4243 | 0.3857 | 0.3591 | 0.4183 | 0.3961 | 0.3697 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.4099 | 1.2956 | 1.2346 | 1.2449 | 1.2181 | 1.1744 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.0923 | 0.0952 | 0.0740 | 0.1117 | 0.1290 | 0.0970 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.3883 | 0.3882 | 0.3588 | 0.3853 | 0.4006 | 0.3700 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.3203 | 1.3038 | 1.2442 | 1.1869 | 1.2221 | 1.1765 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.0912 | 0.0915 | 0.0809 | 0.1018 | 0.1211 | 0.1082 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.3799 | 0.3772 | 0.3607 | 0.3821 | 0.3780 | 0.3608 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.2991 | 1.2862 | 1.2466 | 1.1867 | 1.1635 | 1.1345 |
| S -> X non_unate | 0.0186, 0.001 | 0.1434 | 0.1421 | 0.0809 | 0.1585 | 0.1714 | 0.1082 |
| S -> X non_unate | 0.3294, 0.0648 | 0.4200 | 0.4233 | 0.3607 | 0.4234 | 0.4327 | 0.3608 |
| S -> X non_unate | 2.5074, 0.3 | 1.2991 | 1.2862 | 1.2466 | 1.1925 | 1.1850 | 1.1345 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1434 | 0.1421 | 0.1156 | 0.1585 | 0.1714 | 0.1386 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.4200 | 0.4233 | 0.3838 | 0.4234 | 0.4327 | 0.3844 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.2322 | 1.2683 | 1.1932 | 1.1925 | 1.1850 | 1.0999 |

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.938..0.961 (mean 0.951, 8 entries); capacitance 1.191..1.468 (mean 1.305, 6 entries); delay 1.009..1.757 (mean 1.108, 490 entries); transition 0.964..1.376 (mean 1.031, 490 entries).

### Leakage per input state, slow (pW)

| state | etchmux_mux2aoi_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 630.34 | 743.01 | 751.58 | 0.989 |
| A0&!A1&!S | 991.56 | 1213.13 | 1224.06 | 0.991 |
| !A0&A1&!S | 671.52 | 820.12 | 831.18 | 0.987 |
| A0&A1&!S | 980.33 | 876.63 | 885.27 | 0.990 |
| !A0&!A1&S | 881.55 | 1010.94 | 1019.52 | 0.992 |
| A0&!A1&S | 931.65 | 1088.17 | 1099.22 | 0.990 |
| !A0&A1&S | 1049.83 | 1481.04 | 1491.98 | 0.993 |
| A0&A1&S | 1048.35 | 1144.54 | 1153.18 | 0.993 |
| **min** (!A0&!A1&!S / !A0&!A1&!S / !A0&!A1&!S) | 630.34 | 743.01 | 751.58 | 0.989 |
| **mean** | 898.14 | 1047.20 | 1057.00 | 0.991 |
| **max** (!A0&A1&S / !A0&A1&S / !A0&A1&S) | 1049.83 | 1481.04 | 1491.98 | 0.993 |

### Input capacitance, slow (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_mux2aoi_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A0 | rise | 2.497 (2.195..2.797) | 3.230 (2.464..3.951) | 2.627 (2.335..2.848) | 1.229 |
| A0 | fall | 2.439 (2.146..2.737) | 3.246 (2.486..3.950) | 2.562 (2.267..2.748) | 1.267 |
| A1 | rise | 2.486 (1.945..3.020) | 4.038 (3.052..4.984) | 2.730 (2.438..2.950) | 1.479 |
| A1 | fall | 2.488 (1.903..3.020) | 4.039 (3.062..4.977) | 2.674 (2.417..2.851) | 1.511 |
| S | rise | 4.842 (4.183..5.605) | 6.062 (5.758..6.661) | 4.705 (4.108..5.587) | 1.289 |
| S | fall | 4.840 (4.214..5.545) | 5.995 (5.677..6.571) | 4.574 (4.086..5.434) | 1.311 |

### Delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_mux2aoi_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2aoi_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty |
|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1895 | 0.1461 | 0.1211 | 0.2203 | 0.1885 | 0.1504 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.6313 | 0.5691 | 0.5342 | 0.6273 | 0.5885 | 0.5518 |
| A0 -> X positive_unate | 2.5074, 0.3 | 2.1340 | 1.9603 | 1.8715 | 1.9430 | 1.8695 | 1.7885 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1464 | 0.1502 | 0.1211 | 0.1729 | 0.2008 | 0.1503 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.5749 | 0.5729 | 0.5347 | 0.5739 | 0.5948 | 0.5525 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.9924 | 1.9716 | 1.8728 | 1.8416 | 1.8772 | 1.7905 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.1444 | 0.1443 | 0.1262 | 0.1565 | 0.1873 | 0.1652 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.5674 | 0.5615 | 0.5392 | 0.5685 | 0.5711 | 0.5469 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.9831 | 1.9601 | 1.9014 | 1.8420 | 1.8120 | 1.7571 |
| S -> X non_unate | 0.0186, 0.001 | 0.2272 | 0.2242 | 0.1262 | 0.2477 | 0.2680 | 0.1652 |
| S -> X non_unate | 0.3294, 0.0648 | 0.6403 | 0.6392 | 0.5392 | 0.6509 | 0.6639 | 0.5469 |
| S -> X non_unate | 2.5074, 0.3 | 1.9831 | 1.9601 | 1.9014 | 1.8883 | 1.8707 | 1.7571 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.2272 | 0.2242 | 0.1802 | 0.2477 | 0.2680 | 0.2142 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.6403 | 0.6392 | 0.5837 | 0.6509 | 0.6639 | 0.5933 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.9141 | 1.9574 | 1.8434 | 1.8883 | 1.8707 | 1.7483 |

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
