# Project cells beside the kit's, as measured

Made by `tclsh flow/kitcompare.tcl` at git commit b51ea2c9f225. Every figure comes from the same ngspice
benches (flow/char.tcl, bench/char_*.sp) on every cell: leakage as total power -sum(V*I) in each input
state (a three-state cell's disabled states with the output held at 0 and at 1 by a source standing
for the bus, counted in the power), input capacitance as charge/supply over a driver-shaped edge in
each state of the other inputs, delays from input 50 % to output 50 % of the supply (the
specification's delay_threshold_pct) with a driver-shaped input edge, and a three-state cell's enable
and disable times as the specification's section Three-state timing defines them.

Cells and their functions (the specification's pins table; a kit cell's from its kit_cells row):
- etchmux_mux2tg_1: X = S ? A1 : A0 (project cell)
- etchmux_mux2ci_1: X = S ? A1 : A0 (project cell)
- etchmux_mux2aoi_1: X = S ? A1 : A0 (project cell)
- sg13g2_mux2_1: X = S ? A1 : A0 (kit cell, the function of the cells it is beside)
- etchmux_einv_1: Z = !A, high impedance while TE_B = 1 (project cell)
- etchmux_einv_2: Z = !A, high impedance while TE_B = 1 (project cell)
- sg13g2_einvn_2: Z = !A, high impedance while TE_B = 1 (kit cell, the function of the cells it is beside)
- sg13g2_ebufn_2: Z = A, high impedance while TE_B = 1 (kit cell, its own function)

Netlists:
- etchmux_mux2tg_1: build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.pex.spice (Magic extraction (flow/pex.tcl))
- etchmux_mux2ci_1: build/cells/etchmux_mux2ci_1/etchmux_mux2ci_1.pex.spice (Magic extraction (flow/pex.tcl))
- etchmux_mux2aoi_1: build/cells/etchmux_mux2aoi_1/etchmux_mux2aoi_1.pex.spice (Magic extraction (flow/pex.tcl))
- sg13g2_mux2_1: build/kit/sg13g2_mux2_1/sg13g2_mux2_1.pex.spice (Magic extraction (flow/pex.tcl))
- etchmux_einv_1: build/cells/etchmux_einv_1/etchmux_einv_1.pex.spice (Magic extraction (flow/pex.tcl))
- etchmux_einv_2: build/cells/etchmux_einv_2/etchmux_einv_2.pex.spice (Magic extraction (flow/pex.tcl))
- sg13g2_einvn_2: build/kit/sg13g2_einvn_2/sg13g2_einvn_2.pex.spice (Magic extraction (flow/pex.tcl))
- sg13g2_ebufn_2: build/kit/sg13g2_ebufn_2/sg13g2_ebufn_2.pex.spice (Magic extraction (flow/pex.tcl))

Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C).

Independent re-simulation of the figures below. A kit cell's simulated figures are printed as read back
from the Liberty file flow/liberty.tcl's writer makes of them, and flow/resim.tcl (benches of its own,
a kit buffer driving each arc) re-simulates that file from the same extracted netlist: every leakage
state and their mean, each pin's rise and fall capacitance with their least and greatest, and every
timing group's sense, cell_rise, cell_fall and transitions at the loads
index_2[0] and index_2[3] (its load_indices), each table read along index_1 at the input
slew its driver makes. It first checks that the file holds every entry the specification names for
the cell (from its function and three_state input: each leakage state, each input's capacitance
figures, every timing group with its sense and tables), each once and nothing else.
The delay rows at the larger table points below come from the same tables; those entries are not
re-simulated one by one. A project cell's figures are the ones flow/liberty.tcl writes to build/lib;
the views gate checks them and the committed Liberty against the same set of entries, compares them
with each other and re-simulates the committed file.
- sg13g2_mux2_1, typ: build/reports/kit/sg13g2_mux2_1_typ_1p20V_25C.lib: RESIM: pass, 80 comparisons within their limits; 73 Liberty entries, none missing, repeated or extra (build/reports/kit/resim_sg13g2_mux2_1_typ.txt)
- sg13g2_mux2_1, slow: build/reports/kit/sg13g2_mux2_1_slow_1p08V_125C.lib: RESIM: pass, 80 comparisons within their limits; 73 Liberty entries, none missing, repeated or extra (build/reports/kit/resim_sg13g2_mux2_1_slow.txt)
- sg13g2_ebufn_2, typ: build/reports/kit/sg13g2_ebufn_2_typ_1p20V_25C.lib: RESIM: pass, 47 comparisons within their limits; 50 Liberty entries, none missing, repeated or extra (build/reports/kit/resim_sg13g2_ebufn_2_typ.txt)
- sg13g2_ebufn_2, slow: build/reports/kit/sg13g2_ebufn_2_slow_1p08V_125C.lib: RESIM: pass, 47 comparisons within their limits; 50 Liberty entries, none missing, repeated or extra (build/reports/kit/resim_sg13g2_ebufn_2_slow.txt)
- sg13g2_einvn_2, typ: build/reports/kit/sg13g2_einvn_2_typ_1p20V_25C.lib: RESIM: pass, 47 comparisons within their limits; 50 Liberty entries, none missing, repeated or extra (build/reports/kit/resim_sg13g2_einvn_2_typ.txt)
- sg13g2_einvn_2, slow: build/reports/kit/sg13g2_einvn_2_slow_1p08V_125C.lib: RESIM: pass, 47 comparisons within their limits; 50 Liberty entries, none missing, repeated or extra (build/reports/kit/resim_sg13g2_einvn_2_slow.txt)

## Leakage ranking, as measured

Every project cell of the specification's pins table and every built kit cell of its kit_cells table
set beside one of them, ranked in groups of one function (the same ports, function and three_state
input): at each corner by the least state, the mean over the states and the greatest state, lowest
first. The order is the measured one; no cell was named a winner beforehand. The figures are ranked
as printed (0.01 pW): equal printed figures share a rank, and the next rank counts every cell before
it (1, 1, 3). A project cell's figures are its characterization results (those flow/liberty.tcl
writes to its Liberty); a kit cell's are read back from its kit Liberty file, re-simulated above.
The least, mean and greatest are those of the states printed here (a Liberty's cell_leakage_power is
the same mean, written to 6 digits). A three-state cell's states are its enabled states, the output
driven, and its disabled states with the output held at 0 and at 1 by the bus (whose source counts
in the power). Cells of different functions are not ranked together: a state of one names other
input and output values than the same state of the other. A kit cell whose function no project
cell has (sg13g2_ebufn_2, a tri-state buffer, beside the tri-state inverters) is a group of its own;
its pair section below sets it beside the project cell state by state.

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
| A0&!A1&!S | 252.32 | 153.63 | 154.18 | 229.17 |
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

Each input's timing groups without `when`: for an input the output follows in both senses, the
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
| S -> X | 2.5074, 0.3 | 1.2666 | 1.1338 | 1.2980 | 1.1861 | 1.2991 | 1.1925 | 1.2862 | 1.1850 |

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
| !A0&!A1&S | 1160.99 | 804.37 | 881.54 | 1010.94 |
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

Each input's timing groups without `when`: for an input the output follows in both senses, the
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

### Z = !A, high impedance while TE_B = 1 (ports Z A TE_B VDD VSS): etchmux_einv_1, etchmux_einv_2, sg13g2_einvn_2

| cell | kind | area (um2) | from |
|---|---|---|---|
| etchmux_einv_1 | project | 10.8864 | its LEF (build/cells/etchmux_einv_1/etchmux_einv_1.lef) |
| etchmux_einv_2 | project | 16.3296 | its LEF (build/cells/etchmux_einv_2/etchmux_einv_2.lef) |
| sg13g2_einvn_2 | kit | 16.3296 | the kit's LEF |

#### Leakage ranking at typ (pW), lowest first

- by the least state: 1. etchmux_einv_1 63.33 (A&TE_B&Z); 2. etchmux_einv_2 80.46 (A&TE_B&Z); 2. sg13g2_einvn_2 80.46 (A&TE_B&Z)
- by the mean over the states: 1. etchmux_einv_1 94.33; 2. etchmux_einv_2 150.96; 2. sg13g2_einvn_2 150.96
- by the greatest state: 1. etchmux_einv_1 145.67 (A&!TE_B&!Z); 2. etchmux_einv_2 270.66 (A&!TE_B&!Z); 2. sg13g2_einvn_2 270.66 (A&!TE_B&!Z)

#### Leakage per input state at typ (pW)

| state | etchmux_einv_1 | etchmux_einv_2 | sg13g2_einvn_2 |
|---|---|---|---|
| !A&!TE_B&Z | 106.80 | 192.92 | 192.92 |
| A&!TE_B&!Z | 145.67 | 270.66 | 270.66 |
| !A&TE_B&!Z | 92.26 | 138.32 | 138.32 |
| !A&TE_B&Z | 72.20 | 98.20 | 98.20 |
| A&TE_B&!Z | 85.69 | 125.18 | 125.18 |
| A&TE_B&Z | 63.33 | 80.46 | 80.46 |
| **least** | 63.33 | 80.46 | 80.46 |
| **mean** | 94.33 | 150.96 | 150.96 |
| **greatest** | 145.67 | 270.66 | 270.66 |

#### Input capacitance at typ (fF): mean (least..greatest over the states of the other inputs)

| pin | edge | etchmux_einv_1 | etchmux_einv_2 | sg13g2_einvn_2 |
|---|---|---|---|---|
| A | rise | 3.262 (2.044..4.479) | 6.034 (3.861..8.208) | 6.173 (3.988..8.359) |
| A | fall | 3.202 (1.926..4.479) | 5.924 (3.637..8.210) | 6.076 (3.789..8.362) |
| TE_B | rise | 4.608 (4.580..4.636) | 6.281 (6.244..6.318) | 6.443 (6.419..6.467) |
| TE_B | fall | 4.609 (4.581..4.637) | 6.279 (6.242..6.316) | 6.442 (6.418..6.467) |

#### Delays at typ (ns) from each input to Z, at table points (index_1 input slew ns, index_2 load pF)

Each input's timing groups without `when`. From TE_B, the three_state_enable
group (cell_rise: Z->1, cell_fall: Z->0) and the three_state_disable group (cell_rise: 0->Z,
cell_fall: 1->Z), each the greatest over the states of the other inputs that give its edge.

| arc | point | cell_rise etchmux_einv_1 | cell_fall etchmux_einv_1 | cell_rise etchmux_einv_2 | cell_fall etchmux_einv_2 | cell_rise sg13g2_einvn_2 | cell_fall sg13g2_einvn_2 |
|---|---|---|---|---|---|---|---|
| A -> Z | index_1[0], index_2[0] | 0.0388 | 0.0325 | 0.0330 | 0.0281 | 0.0333 | 0.0285 |
| A -> Z | index_1[3], index_2[3] | 0.5489 | 0.4592 | 0.5435 | 0.4551 | 0.5438 | 0.4556 |
| A -> Z | index_1[6], index_2[6] | 2.8549 | 2.4662 | 2.8493 | 2.4619 | 2.8497 | 2.4624 |
| TE_B -> Z three_state_enable | index_1[0], index_2[0] | 0.0385 | 0.0624 | 0.0366 | 0.0729 | 0.0374 | 0.0756 |
| TE_B -> Z three_state_enable | index_1[3], index_2[3] | 0.5207 | 0.4056 | 0.5200 | 0.4342 | 0.5211 | 0.4389 |
| TE_B -> Z three_state_enable | index_1[6], index_2[6] | 2.6310 | 1.5244 | 2.6304 | 1.6032 | 2.6314 | 1.6145 |
| TE_B -> Z three_state_disable | index_1[0], index_2[0] | 0.0463 | 0.0242 | 0.0564 | 0.0287 | 0.0585 | 0.0290 |
| TE_B -> Z three_state_disable | index_1[3], index_2[3] | 0.1116 | 0.0287 | 0.1374 | 0.0323 | 0.1404 | 0.0333 |
| TE_B -> Z three_state_disable | index_1[6], index_2[6] | 0.2444 | 0.0967 | 0.3113 | 0.1007 | 0.3199 | 0.1000 |

The cells' table indices differ; the points above are positions in each cell's own:
- etchmux_einv_1: index_1 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074; index_2 0.001 0.0234 0.039 0.0648 0.108 0.18 0.3
- etchmux_einv_2: index_1 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074; index_2 0.002 0.0468 0.078 0.1296 0.216 0.36 0.6
- sg13g2_einvn_2: index_1 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074; index_2 0.002 0.0468 0.078 0.1296 0.216 0.36 0.6

#### Leakage ranking at slow (pW), lowest first

- by the least state: 1. etchmux_einv_1 204.93 (!A&!TE_B&Z); 2. etchmux_einv_2 344.65 (!A&TE_B&Z); 2. sg13g2_einvn_2 344.65 (!A&TE_B&Z)
- by the mean over the states: 1. etchmux_einv_1 474.83; 2. etchmux_einv_2 749.53; 2. sg13g2_einvn_2 749.53
- by the greatest state: 1. etchmux_einv_1 891.83 (!A&TE_B&!Z); 2. etchmux_einv_2 1514.36 (!A&TE_B&!Z); 2. sg13g2_einvn_2 1514.36 (!A&TE_B&!Z)

#### Leakage per input state at slow (pW)

| state | etchmux_einv_1 | etchmux_einv_2 | sg13g2_einvn_2 |
|---|---|---|---|
| !A&!TE_B&Z | 204.93 | 348.01 | 348.01 |
| A&!TE_B&!Z | 547.34 | 1033.06 | 1033.06 |
| !A&TE_B&!Z | 891.83 | 1514.36 | 1514.36 |
| !A&TE_B&Z | 307.08 | 344.65 | 344.65 |
| A&TE_B&!Z | 514.39 | 759.47 | 759.47 |
| A&TE_B&Z | 383.44 | 497.64 | 497.64 |
| **least** | 204.93 | 344.65 | 344.65 |
| **mean** | 474.83 | 749.53 | 749.53 |
| **greatest** | 891.83 | 1514.36 | 1514.36 |

#### Input capacitance at slow (fF): mean (least..greatest over the states of the other inputs)

| pin | edge | etchmux_einv_1 | etchmux_einv_2 | sg13g2_einvn_2 |
|---|---|---|---|---|
| A | rise | 3.211 (2.135..4.287) | 5.913 (4.001..7.825) | 6.040 (4.103..7.977) |
| A | fall | 3.104 (1.921..4.287) | 5.732 (3.636..7.827) | 5.878 (3.779..7.978) |
| TE_B | rise | 4.402 (4.377..4.428) | 5.979 (5.945..6.013) | 6.138 (6.115..6.161) |
| TE_B | fall | 4.402 (4.377..4.427) | 5.979 (5.945..6.014) | 6.137 (6.114..6.161) |

#### Delays at slow (ns) from each input to Z, at table points (index_1 input slew ns, index_2 load pF)

Each input's timing groups without `when`. From TE_B, the three_state_enable
group (cell_rise: Z->1, cell_fall: Z->0) and the three_state_disable group (cell_rise: 0->Z,
cell_fall: 1->Z), each the greatest over the states of the other inputs that give its edge.

| arc | point | cell_rise etchmux_einv_1 | cell_fall etchmux_einv_1 | cell_rise etchmux_einv_2 | cell_fall etchmux_einv_2 | cell_rise sg13g2_einvn_2 | cell_fall sg13g2_einvn_2 |
|---|---|---|---|---|---|---|---|
| A -> Z | index_1[0], index_2[0] | 0.0579 | 0.0480 | 0.0482 | 0.0406 | 0.0487 | 0.0413 |
| A -> Z | index_1[3], index_2[3] | 0.7855 | 0.6561 | 0.7764 | 0.6493 | 0.7770 | 0.6500 |
| A -> Z | index_1[6], index_2[6] | 3.9473 | 3.4195 | 3.9384 | 3.4125 | 3.9390 | 3.4132 |
| TE_B -> Z three_state_enable | index_1[0], index_2[0] | 0.0555 | 0.0948 | 0.0523 | 0.1110 | 0.0535 | 0.1153 |
| TE_B -> Z three_state_enable | index_1[3], index_2[3] | 0.7622 | 0.6386 | 0.7611 | 0.6731 | 0.7627 | 0.6794 |
| TE_B -> Z three_state_enable | index_1[6], index_2[6] | 3.7548 | 2.4724 | 3.7540 | 2.5791 | 3.7555 | 2.5954 |
| TE_B -> Z three_state_disable | index_1[0], index_2[0] | 0.0683 | 0.0343 | 0.0842 | 0.0421 | 0.0878 | 0.0427 |
| TE_B -> Z three_state_disable | index_1[3], index_2[3] | 0.1572 | 0.0288 | 0.1900 | 0.0350 | 0.1951 | 0.0370 |
| TE_B -> Z three_state_disable | index_1[6], index_2[6] | 0.3601 | 0.0275 | 0.4502 | 0.0342 | 0.4619 | 0.0354 |

The cells' table indices differ; the points above are positions in each cell's own:
- etchmux_einv_1: index_1 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074; index_2 0.001 0.0234 0.039 0.0648 0.108 0.18 0.3
- etchmux_einv_2: index_1 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074; index_2 0.002 0.0468 0.078 0.1296 0.216 0.36 0.6
- sg13g2_einvn_2: index_1 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074; index_2 0.002 0.0468 0.078 0.1296 0.216 0.36 0.6

### Z = A, high impedance while TE_B = 1 (ports Z A TE_B VDD VSS): sg13g2_ebufn_2

The only cell of this function: ranked alone.

| cell | kind | area (um2) | from |
|---|---|---|---|
| sg13g2_ebufn_2 | kit | 18.1440 | the kit's LEF |

#### Leakage ranking at typ (pW), lowest first

- by the least state: 1. sg13g2_ebufn_2 139.67 (!A&TE_B&Z)
- by the mean over the states: 1. sg13g2_ebufn_2 224.62
- by the greatest state: 1. sg13g2_ebufn_2 319.72 (!A&!TE_B&!Z)

#### Leakage per input state at typ (pW)

| state | sg13g2_ebufn_2 |
|---|---|
| !A&!TE_B&!Z | 319.72 |
| A&!TE_B&Z | 277.66 |
| !A&TE_B&!Z | 184.39 |
| !A&TE_B&Z | 139.67 |
| A&TE_B&!Z | 233.21 |
| A&TE_B&Z | 193.09 |
| **least** | 139.67 |
| **mean** | 224.62 |
| **greatest** | 319.72 |

#### Input capacitance at typ (fF): mean (least..greatest over the states of the other inputs)

| pin | edge | sg13g2_ebufn_2 |
|---|---|---|
| A | rise | 3.865 (3.865..3.865) |
| A | fall | 3.864 (3.864..3.864) |
| TE_B | rise | 7.406 (7.368..7.443) |
| TE_B | fall | 7.404 (7.367..7.442) |

#### Delays at typ (ns) from each input to Z, at table points (index_1 input slew ns, index_2 load pF)

Each input's timing groups without `when`. From TE_B, the three_state_enable
group (cell_rise: Z->1, cell_fall: Z->0) and the three_state_disable group (cell_rise: 0->Z,
cell_fall: 1->Z), each the greatest over the states of the other inputs that give its edge.

| arc | point | cell_rise sg13g2_ebufn_2 | cell_fall sg13g2_ebufn_2 |
|---|---|---|---|
| A -> Z | 0.0186, 0.002 | 0.0755 | 0.0781 |
| A -> Z | 0.3294, 0.1296 | 0.5549 | 0.4514 |
| A -> Z | 2.5074, 0.6 | 2.1612 | 1.6320 |
| TE_B -> Z three_state_enable | 0.0186, 0.002 | 0.0398 | 0.0655 |
| TE_B -> Z three_state_enable | 0.3294, 0.1296 | 0.5230 | 0.4151 |
| TE_B -> Z three_state_enable | 2.5074, 0.6 | 2.6329 | 1.5417 |
| TE_B -> Z three_state_disable | 0.0186, 0.002 | 0.0509 | 0.0291 |
| TE_B -> Z three_state_disable | 0.3294, 0.1296 | 0.1199 | 0.0330 |
| TE_B -> Z three_state_disable | 2.5074, 0.6 | 0.2623 | 0.1019 |

#### Leakage ranking at slow (pW), lowest first

- by the least state: 1. sg13g2_ebufn_2 762.60 (!A&TE_B&Z)
- by the mean over the states: 1. sg13g2_ebufn_2 1136.31
- by the greatest state: 1. sg13g2_ebufn_2 2094.76 (A&TE_B&!Z)

#### Leakage per input state at slow (pW)

| state | sg13g2_ebufn_2 |
|---|---|
| !A&!TE_B&!Z | 1190.30 |
| A&!TE_B&Z | 820.69 |
| !A&TE_B&!Z | 1024.44 |
| !A&TE_B&Z | 762.60 |
| A&TE_B&!Z | 2094.76 |
| A&TE_B&Z | 925.05 |
| **least** | 762.60 |
| **mean** | 1136.31 |
| **greatest** | 2094.76 |

#### Input capacitance at slow (fF): mean (least..greatest over the states of the other inputs)

| pin | edge | sg13g2_ebufn_2 |
|---|---|---|
| A | rise | 3.696 (3.696..3.696) |
| A | fall | 3.697 (3.697..3.698) |
| TE_B | rise | 7.044 (7.009..7.078) |
| TE_B | fall | 7.044 (7.009..7.079) |

#### Delays at slow (ns) from each input to Z, at table points (index_1 input slew ns, index_2 load pF)

Each input's timing groups without `when`. From TE_B, the three_state_enable
group (cell_rise: Z->1, cell_fall: Z->0) and the three_state_disable group (cell_rise: 0->Z,
cell_fall: 1->Z), each the greatest over the states of the other inputs that give its edge.

| arc | point | cell_rise sg13g2_ebufn_2 | cell_fall sg13g2_ebufn_2 |
|---|---|---|---|
| A -> Z | 0.0186, 0.002 | 0.1149 | 0.1171 |
| A -> Z | 0.3294, 0.1296 | 0.8375 | 0.6932 |
| A -> Z | 2.5074, 0.6 | 3.3262 | 2.6146 |
| TE_B -> Z three_state_enable | 0.0186, 0.002 | 0.0580 | 0.0994 |
| TE_B -> Z three_state_enable | 0.3294, 0.1296 | 0.7662 | 0.6505 |
| TE_B -> Z three_state_enable | 2.5074, 0.6 | 3.7583 | 2.4963 |
| TE_B -> Z three_state_disable | 0.0186, 0.002 | 0.0754 | 0.0430 |
| TE_B -> Z three_state_disable | 0.3294, 0.1296 | 0.1682 | 0.0361 |
| TE_B -> Z three_state_disable | 2.5074, 0.6 | 0.3689 | 0.0356 |

## etchmux_mux2tg_1 beside sg13g2_mux2_1

Functions: etchmux_mux2tg_1 X = S ? A1 : A0; sg13g2_mux2_1 X = S ? A1 : A0.

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_mux2tg_1 | 16.3296 | its LEF (build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.lef) |
| sg13g2_mux2_1 | 18.1440 | the kit's LEF |

### What the kit's Liberty leaves out, typ

- The kit's Liberty (typ) gives a figure for every leakage state and every timing table the specification names for sg13g2_mux2_1.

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

| timing group | point | cell_rise etchmux_mux2tg_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2tg_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.0871 | 0.0928 | 0.0778 | 0.1000 | 0.1219 | 0.0972 | 1.193 | 1.254 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.3699 | 0.3857 | 0.3591 | 0.3656 | 0.3961 | 0.3697 | 1.074 | 1.071 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.2693 | 1.2956 | 1.2346 | 1.1488 | 1.2181 | 1.1744 | 1.049 | 1.037 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.0879 | 0.0952 | 0.0740 | 0.1082 | 0.1290 | 0.0970 | 1.287 | 1.330 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.3786 | 0.3882 | 0.3588 | 0.3786 | 0.4006 | 0.3700 | 1.082 | 1.083 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.2938 | 1.3038 | 1.2442 | 1.1770 | 1.2221 | 1.1765 | 1.048 | 1.039 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.0708 | 0.0915 | 0.0809 | 0.0878 | 0.1211 | 0.1082 | 1.132 | 1.119 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.3617 | 0.3772 | 0.3607 | 0.3558 | 0.3780 | 0.3608 | 1.046 | 1.048 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.2666 | 1.2862 | 1.2466 | 1.1338 | 1.1635 | 1.1345 | 1.032 | 1.026 |
| S -> X non_unate | 0.0186, 0.001 | 0.1029 | 0.1421 | 0.0809 | 0.1115 | 0.1714 | 0.1082 | 1.757 | 1.584 |
| S -> X non_unate | 0.3294, 0.0648 | 0.3866 | 0.4233 | 0.3607 | 0.3740 | 0.4327 | 0.3608 | 1.173 | 1.199 |
| S -> X non_unate | 2.5074, 0.3 | 1.2666 | 1.2862 | 1.2466 | 1.1338 | 1.1850 | 1.1345 | 1.032 | 1.045 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1029 | 0.1421 | 0.1156 | 0.1115 | 0.1714 | 0.1386 | 1.230 | 1.237 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.3866 | 0.4233 | 0.3838 | 0.3740 | 0.4327 | 0.3844 | 1.103 | 1.126 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.2243 | 1.2683 | 1.1932 | 1.1048 | 1.1850 | 1.0999 | 1.063 | 1.077 |

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.938..0.961 (mean 0.951, 8 entries); capacitance 1.191..1.468 (mean 1.305, 6 entries); delay 1.009..1.757 (mean 1.108, 490 entries); transition 0.964..1.376 (mean 1.031, 490 entries).

### What the kit's Liberty leaves out, slow

- The kit's Liberty (slow) gives a figure for every leakage state and every timing table the specification names for sg13g2_mux2_1.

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

| timing group | point | cell_rise etchmux_mux2tg_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2tg_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1372 | 0.1461 | 0.1211 | 0.1554 | 0.1885 | 0.1504 | 1.206 | 1.253 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.5519 | 0.5691 | 0.5342 | 0.5525 | 0.5885 | 0.5518 | 1.065 | 1.066 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.9258 | 1.9603 | 1.8715 | 1.8015 | 1.8695 | 1.7885 | 1.047 | 1.045 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1388 | 0.1502 | 0.1211 | 0.1684 | 0.2008 | 0.1503 | 1.240 | 1.335 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.5628 | 0.5729 | 0.5347 | 0.5708 | 0.5948 | 0.5525 | 1.072 | 1.077 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.9610 | 1.9716 | 1.8728 | 1.8423 | 1.8772 | 1.7905 | 1.053 | 1.048 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.1101 | 0.1443 | 0.1262 | 0.1350 | 0.1873 | 0.1652 | 1.143 | 1.134 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.5365 | 0.5615 | 0.5392 | 0.5333 | 0.5711 | 0.5469 | 1.041 | 1.044 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.9247 | 1.9601 | 1.9014 | 1.7711 | 1.8120 | 1.7571 | 1.031 | 1.031 |
| S -> X non_unate | 0.0186, 0.001 | 0.1612 | 0.2242 | 0.1262 | 0.1732 | 0.2680 | 0.1652 | 1.776 | 1.623 |
| S -> X non_unate | 0.3294, 0.0648 | 0.5804 | 0.6392 | 0.5392 | 0.5725 | 0.6639 | 0.5469 | 1.185 | 1.214 |
| S -> X non_unate | 2.5074, 0.3 | 1.9247 | 1.9601 | 1.9014 | 1.7711 | 1.8707 | 1.7571 | 1.031 | 1.065 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1612 | 0.2242 | 0.1802 | 0.1732 | 0.2680 | 0.2142 | 1.244 | 1.251 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.5804 | 0.6392 | 0.5837 | 0.5725 | 0.6639 | 0.5933 | 1.095 | 1.119 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.8834 | 1.9574 | 1.8434 | 1.7532 | 1.8707 | 1.7483 | 1.062 | 1.070 |

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.987..0.993 (mean 0.990, 8 entries); capacitance 1.229..1.511 (mean 1.348, 6 entries); delay 1.011..1.776 (mean 1.112, 490 entries); transition 0.993..1.479 (mean 1.042, 490 entries).

## etchmux_mux2ci_1 beside sg13g2_mux2_1

Functions: etchmux_mux2ci_1 X = S ? A1 : A0; sg13g2_mux2_1 X = S ? A1 : A0.

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_mux2ci_1 | 14.5152 | its LEF (build/cells/etchmux_mux2ci_1/etchmux_mux2ci_1.lef) |
| sg13g2_mux2_1 | 18.1440 | the kit's LEF |

### What the kit's Liberty leaves out, typ

- The kit's Liberty (typ) gives a figure for every leakage state and every timing table the specification names for sg13g2_mux2_1.

### Leakage per input state, typ (pW)

| state | etchmux_mux2ci_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 140.72 | 212.92 | 223.46 | 0.953 |
| A0&!A1&!S | 153.63 | 229.17 | 242.78 | 0.944 |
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

| timing group | point | cell_rise etchmux_mux2ci_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2ci_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1108 | 0.0928 | 0.0778 | 0.1361 | 0.1219 | 0.0972 | 1.193 | 1.254 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.4076 | 0.3857 | 0.3591 | 0.4063 | 0.3961 | 0.3697 | 1.074 | 1.071 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.3636 | 1.2956 | 1.2346 | 1.2316 | 1.2181 | 1.1744 | 1.049 | 1.037 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1056 | 0.0952 | 0.0740 | 0.1357 | 0.1290 | 0.0970 | 1.287 | 1.330 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.4058 | 0.3882 | 0.3588 | 0.4062 | 0.4006 | 0.3700 | 1.082 | 1.083 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.3637 | 1.3038 | 1.2442 | 1.2319 | 1.2221 | 1.1765 | 1.048 | 1.039 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.0852 | 0.0915 | 0.0809 | 0.1044 | 0.1211 | 0.1082 | 1.132 | 1.119 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.3808 | 0.3772 | 0.3607 | 0.3806 | 0.3780 | 0.3608 | 1.046 | 1.048 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.2980 | 1.2862 | 1.2466 | 1.1861 | 1.1635 | 1.1345 | 1.032 | 1.026 |
| S -> X non_unate | 0.0186, 0.001 | 0.1329 | 0.1421 | 0.0809 | 0.1568 | 0.1714 | 0.1082 | 1.757 | 1.584 |
| S -> X non_unate | 0.3294, 0.0648 | 0.4163 | 0.4233 | 0.3607 | 0.4158 | 0.4327 | 0.3608 | 1.173 | 1.199 |
| S -> X non_unate | 2.5074, 0.3 | 1.2980 | 1.2862 | 1.2466 | 1.1861 | 1.1850 | 1.1345 | 1.032 | 1.045 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1329 | 0.1421 | 0.1156 | 0.1568 | 0.1714 | 0.1386 | 1.230 | 1.237 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.4163 | 0.4233 | 0.3838 | 0.4158 | 0.4327 | 0.3844 | 1.103 | 1.126 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.2552 | 1.2683 | 1.1932 | 1.1571 | 1.1850 | 1.0999 | 1.063 | 1.077 |

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.938..0.961 (mean 0.951, 8 entries); capacitance 1.191..1.468 (mean 1.305, 6 entries); delay 1.009..1.757 (mean 1.108, 490 entries); transition 0.964..1.376 (mean 1.031, 490 entries).

### What the kit's Liberty leaves out, slow

- The kit's Liberty (slow) gives a figure for every leakage state and every timing table the specification names for sg13g2_mux2_1.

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

| timing group | point | cell_rise etchmux_mux2ci_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2ci_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1775 | 0.1461 | 0.1211 | 0.2101 | 0.1885 | 0.1504 | 1.206 | 1.253 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.6086 | 0.5691 | 0.5342 | 0.6108 | 0.5885 | 0.5518 | 1.065 | 1.066 |
| A0 -> X positive_unate | 2.5074, 0.3 | 2.0779 | 1.9603 | 1.8715 | 1.9159 | 1.8695 | 1.7885 | 1.047 | 1.045 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1690 | 0.1502 | 0.1211 | 0.2095 | 0.2008 | 0.1503 | 1.240 | 1.335 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.6047 | 0.5729 | 0.5347 | 0.6108 | 0.5948 | 0.5525 | 1.072 | 1.077 |
| A1 -> X positive_unate | 2.5074, 0.3 | 2.0776 | 1.9716 | 1.8728 | 1.9160 | 1.8772 | 1.7905 | 1.053 | 1.048 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.1358 | 0.1443 | 0.1262 | 0.1621 | 0.1873 | 0.1652 | 1.143 | 1.134 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.5663 | 0.5615 | 0.5392 | 0.5679 | 0.5711 | 0.5469 | 1.041 | 1.044 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.9759 | 1.9601 | 1.9014 | 1.8354 | 1.8120 | 1.7571 | 1.031 | 1.031 |
| S -> X non_unate | 0.0186, 0.001 | 0.2109 | 0.2242 | 0.1262 | 0.2441 | 0.2680 | 0.1652 | 1.776 | 1.623 |
| S -> X non_unate | 0.3294, 0.0648 | 0.6322 | 0.6392 | 0.5392 | 0.6434 | 0.6639 | 0.5469 | 1.185 | 1.214 |
| S -> X non_unate | 2.5074, 0.3 | 1.9759 | 1.9601 | 1.9014 | 1.8456 | 1.8707 | 1.7571 | 1.031 | 1.065 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.2109 | 0.2242 | 0.1802 | 0.2441 | 0.2680 | 0.2142 | 1.244 | 1.251 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.6322 | 0.6392 | 0.5837 | 0.6434 | 0.6639 | 0.5933 | 1.095 | 1.119 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.9332 | 1.9574 | 1.8434 | 1.8456 | 1.8707 | 1.7483 | 1.062 | 1.070 |

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.987..0.993 (mean 0.990, 8 entries); capacitance 1.229..1.511 (mean 1.348, 6 entries); delay 1.011..1.776 (mean 1.112, 490 entries); transition 0.993..1.479 (mean 1.042, 490 entries).

## etchmux_mux2aoi_1 beside sg13g2_mux2_1

Functions: etchmux_mux2aoi_1 X = S ? A1 : A0; sg13g2_mux2_1 X = S ? A1 : A0.

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_mux2aoi_1 | 16.3296 | its LEF (build/cells/etchmux_mux2aoi_1/etchmux_mux2aoi_1.lef) |
| sg13g2_mux2_1 | 18.1440 | the kit's LEF |

### What the kit's Liberty leaves out, typ

- The kit's Liberty (typ) gives a figure for every leakage state and every timing table the specification names for sg13g2_mux2_1.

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

| timing group | point | cell_rise etchmux_mux2aoi_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2aoi_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1188 | 0.0928 | 0.0778 | 0.1435 | 0.1219 | 0.0972 | 1.193 | 1.254 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.4243 | 0.3857 | 0.3591 | 0.4183 | 0.3961 | 0.3697 | 1.074 | 1.071 |
| A0 -> X positive_unate | 2.5074, 0.3 | 1.4099 | 1.2956 | 1.2346 | 1.2449 | 1.2181 | 1.1744 | 1.049 | 1.037 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.0923 | 0.0952 | 0.0740 | 0.1117 | 0.1290 | 0.0970 | 1.287 | 1.330 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.3883 | 0.3882 | 0.3588 | 0.3853 | 0.4006 | 0.3700 | 1.082 | 1.083 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.3203 | 1.3038 | 1.2442 | 1.1869 | 1.2221 | 1.1765 | 1.048 | 1.039 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.0912 | 0.0915 | 0.0809 | 0.1018 | 0.1211 | 0.1082 | 1.132 | 1.119 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.3799 | 0.3772 | 0.3607 | 0.3821 | 0.3780 | 0.3608 | 1.046 | 1.048 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.2991 | 1.2862 | 1.2466 | 1.1867 | 1.1635 | 1.1345 | 1.032 | 1.026 |
| S -> X non_unate | 0.0186, 0.001 | 0.1434 | 0.1421 | 0.0809 | 0.1585 | 0.1714 | 0.1082 | 1.757 | 1.584 |
| S -> X non_unate | 0.3294, 0.0648 | 0.4200 | 0.4233 | 0.3607 | 0.4234 | 0.4327 | 0.3608 | 1.173 | 1.199 |
| S -> X non_unate | 2.5074, 0.3 | 1.2991 | 1.2862 | 1.2466 | 1.1925 | 1.1850 | 1.1345 | 1.032 | 1.045 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.1434 | 0.1421 | 0.1156 | 0.1585 | 0.1714 | 0.1386 | 1.230 | 1.237 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.4200 | 0.4233 | 0.3838 | 0.4234 | 0.4327 | 0.3844 | 1.103 | 1.126 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.2322 | 1.2683 | 1.1932 | 1.1925 | 1.1850 | 1.0999 | 1.063 | 1.077 |

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.938..0.961 (mean 0.951, 8 entries); capacitance 1.191..1.468 (mean 1.305, 6 entries); delay 1.009..1.757 (mean 1.108, 490 entries); transition 0.964..1.376 (mean 1.031, 490 entries).

### What the kit's Liberty leaves out, slow

- The kit's Liberty (slow) gives a figure for every leakage state and every timing table the specification names for sg13g2_mux2_1.

### Leakage per input state, slow (pW)

| state | etchmux_mux2aoi_1 | sg13g2_mux2_1 | sg13g2_mux2_1, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A0&!A1&!S | 630.34 | 743.01 | 751.58 | 0.989 |
| A0&!A1&!S | 991.56 | 1213.13 | 1224.06 | 0.991 |
| !A0&A1&!S | 671.52 | 820.12 | 831.18 | 0.987 |
| A0&A1&!S | 980.33 | 876.63 | 885.27 | 0.990 |
| !A0&!A1&S | 881.54 | 1010.94 | 1019.52 | 0.992 |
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

| timing group | point | cell_rise etchmux_mux2aoi_1 | cell_rise sg13g2_mux2_1 | cell_rise kit Liberty | cell_fall etchmux_mux2aoi_1 | cell_fall sg13g2_mux2_1 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X positive_unate | 0.0186, 0.001 | 0.1895 | 0.1461 | 0.1211 | 0.2203 | 0.1885 | 0.1504 | 1.206 | 1.253 |
| A0 -> X positive_unate | 0.3294, 0.0648 | 0.6313 | 0.5691 | 0.5342 | 0.6273 | 0.5885 | 0.5518 | 1.065 | 1.066 |
| A0 -> X positive_unate | 2.5074, 0.3 | 2.1340 | 1.9603 | 1.8715 | 1.9430 | 1.8695 | 1.7885 | 1.047 | 1.045 |
| A1 -> X positive_unate | 0.0186, 0.001 | 0.1464 | 0.1502 | 0.1211 | 0.1729 | 0.2008 | 0.1503 | 1.240 | 1.335 |
| A1 -> X positive_unate | 0.3294, 0.0648 | 0.5749 | 0.5729 | 0.5347 | 0.5739 | 0.5948 | 0.5525 | 1.072 | 1.077 |
| A1 -> X positive_unate | 2.5074, 0.3 | 1.9924 | 1.9716 | 1.8728 | 1.8416 | 1.8772 | 1.7905 | 1.053 | 1.048 |
| S -> X positive_unate when (!A0 * A1) | 0.0186, 0.001 | 0.1444 | 0.1443 | 0.1262 | 0.1565 | 0.1873 | 0.1652 | 1.143 | 1.134 |
| S -> X positive_unate when (!A0 * A1) | 0.3294, 0.0648 | 0.5674 | 0.5615 | 0.5392 | 0.5685 | 0.5711 | 0.5469 | 1.041 | 1.044 |
| S -> X positive_unate when (!A0 * A1) | 2.5074, 0.3 | 1.9831 | 1.9601 | 1.9014 | 1.8420 | 1.8120 | 1.7571 | 1.031 | 1.031 |
| S -> X non_unate | 0.0186, 0.001 | 0.2272 | 0.2242 | 0.1262 | 0.2477 | 0.2680 | 0.1652 | 1.776 | 1.623 |
| S -> X non_unate | 0.3294, 0.0648 | 0.6403 | 0.6392 | 0.5392 | 0.6509 | 0.6639 | 0.5469 | 1.185 | 1.214 |
| S -> X non_unate | 2.5074, 0.3 | 1.9831 | 1.9601 | 1.9014 | 1.8883 | 1.8707 | 1.7571 | 1.031 | 1.065 |
| S -> X negative_unate when (A0 * !A1) | 0.0186, 0.001 | 0.2272 | 0.2242 | 0.1802 | 0.2477 | 0.2680 | 0.2142 | 1.244 | 1.251 |
| S -> X negative_unate when (A0 * !A1) | 0.3294, 0.0648 | 0.6403 | 0.6392 | 0.5837 | 0.6509 | 0.6639 | 0.5933 | 1.095 | 1.119 |
| S -> X negative_unate when (A0 * !A1) | 2.5074, 0.3 | 1.9141 | 1.9574 | 1.8434 | 1.8883 | 1.8707 | 1.7483 | 1.062 | 1.070 |

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type
(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):
leakage 0.987..0.993 (mean 0.990, 8 entries); capacitance 1.229..1.511 (mean 1.348, 6 entries); delay 1.011..1.776 (mean 1.112, 490 entries); transition 0.993..1.479 (mean 1.042, 490 entries).

## etchmux_einv_2 beside sg13g2_ebufn_2

Functions: etchmux_einv_2 Z = !A, high impedance while TE_B = 1; sg13g2_ebufn_2 Z = A, high impedance while TE_B = 1.
The functions differ: in an enabled state the two cells drive different values, and each row below
names the kit cell's own state beside the project cell's.

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_einv_2 | 16.3296 | its LEF (build/cells/etchmux_einv_2/etchmux_einv_2.lef) |
| sg13g2_ebufn_2 | 18.1440 | the kit's LEF |

### What the kit's Liberty leaves out, typ

- The kit's Liberty (typ) gives a figure for every leakage state and every timing table the specification names for sg13g2_ebufn_2.
- It gives the disabled states !A&TE_B, A&TE_B without the output (the bus's value is not named): each figure stands below beside every bus value of its inputs (!A&TE_B beside !A&TE_B&!Z and !A&TE_B&Z; A&TE_B beside A&TE_B&!Z and A&TE_B&Z).
- It names the enabled states !A&!TE_B, A&!TE_B by the inputs alone: the output is the function's value there (!A&!TE_B beside !A&!TE_B&!Z; A&!TE_B beside A&!TE_B&Z).
- Its TE_B -> Z three_state_disable positive_unate group also carries rise_transition, fall_transition, which the project's form of that group leaves out.

### Leakage per input state, typ (pW)

| state | etchmux_einv_2 | sg13g2_ebufn_2 | sg13g2_ebufn_2, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A&!TE_B&Z (sg13g2_ebufn_2: !A&!TE_B&!Z; kit Liberty: !A&!TE_B) | 192.92 | 319.72 | 331.24 | 0.965 |
| A&!TE_B&!Z (sg13g2_ebufn_2: A&!TE_B&Z; kit Liberty: A&!TE_B) | 270.66 | 277.66 | 289.18 | 0.960 |
| !A&TE_B&!Z (kit Liberty: !A&TE_B) | 138.32 | 184.39 | 138.43 | 1.332 |
| !A&TE_B&Z (kit Liberty: !A&TE_B) | 98.20 | 139.67 | 138.43 | 1.009 |
| A&TE_B&!Z (kit Liberty: A&TE_B) | 125.18 | 233.21 | 186.81 | 1.248 |
| A&TE_B&Z (kit Liberty: A&TE_B) | 80.46 | 193.09 | 186.81 | 1.034 |
| **min** (A&TE_B&Z / !A&TE_B&Z / !A&TE_B&!Z) | 80.46 | 139.67 | 138.43 | 1.009 |
| **mean** | 150.96 | 224.62 | 211.82 | 1.060 |
| **max** (A&!TE_B&!Z / !A&!TE_B&!Z / !A&!TE_B&Z) | 270.66 | 319.72 | 331.24 | 0.965 |

The kit Liberty's least, mean and greatest are those of the 6 rows above that carry a kit
Liberty figure (a figure given without the output counted on each row it stands on), and their ratio
divides the simulated kit cell's figure over the same rows; the kit's own cell_leakage_power is
236.41 pW (the mean of the 4 states its Liberty gives).

### Input capacitance, typ (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_einv_2 | sg13g2_ebufn_2 | sg13g2_ebufn_2, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A | rise | 6.034 (3.861..8.208) | 3.865 (3.865..3.865) | 2.655 (2.385..2.858) | 1.456 |
| A | fall | 5.924 (3.637..8.210) | 3.864 (3.864..3.864) | 2.578 (2.343..2.816) | 1.499 |
| TE_B | rise | 6.281 (6.244..6.318) | 7.406 (7.368..7.443) | 6.580 (4.961..7.824) | 1.125 |
| TE_B | fall | 6.279 (6.242..6.316) | 7.404 (7.367..7.442) | 6.181 (4.698..7.445) | 1.198 |

### Delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_einv_2 | cell_rise sg13g2_ebufn_2 | cell_rise kit Liberty | cell_fall etchmux_einv_2 | cell_fall sg13g2_ebufn_2 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A -> Z negative_unate (sg13g2_ebufn_2: positive_unate) | 0.0186, 0.002 | 0.0330 | 0.0755 | 0.0661 | 0.0281 | 0.0781 | 0.0685 | 1.143 | 1.140 |
| A -> Z negative_unate (sg13g2_ebufn_2: positive_unate) | 0.3294, 0.1296 | 0.5435 | 0.5549 | 0.5372 | 0.4551 | 0.4514 | 0.4394 | 1.033 | 1.027 |
| A -> Z negative_unate (sg13g2_ebufn_2: positive_unate) | 2.5074, 0.6 | 2.8493 | 2.1612 | 2.1174 | 2.4619 | 1.6320 | 1.6115 | 1.021 | 1.013 |

### Enable and disable delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

From TE_B to Z, as the specification's section Three-state timing defines them: enable from high
impedance, the output floating at the opposite rail with the load alone; disable until the current of
a source holding the output at the opposite rail has fallen to its release fraction (the load does
not enter). Each is the greatest over the states of the other inputs that give its edge.

| edge | Liberty table | point | etchmux_einv_2 | sg13g2_ebufn_2 | sg13g2_ebufn_2, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|---|---|
| enable Z->1 | three_state_enable cell_rise | 0.0186, 0.002 | 0.0366 | 0.0398 | 0.0384 | 1.038 |
| enable Z->1 | three_state_enable cell_rise | 0.3294, 0.1296 | 0.5200 | 0.5230 | 0.5255 | 0.995 |
| enable Z->1 | three_state_enable cell_rise | 2.5074, 0.6 | 2.6304 | 2.6329 | 2.6727 | 0.985 |
| enable Z->0 | three_state_enable cell_fall | 0.0186, 0.002 | 0.0729 | 0.0655 | 0.0675 | 0.970 |
| enable Z->0 | three_state_enable cell_fall | 0.3294, 0.1296 | 0.4342 | 0.4151 | 0.5908 | 0.703 |
| enable Z->0 | three_state_enable cell_fall | 2.5074, 0.6 | 1.6032 | 1.5417 | 2.3670 | 0.651 |
| disable 0->Z | three_state_disable cell_rise | 0.0186, 0.002 | 0.0564 | 0.0509 | 0.0461 | 1.105 |
| disable 0->Z | three_state_disable cell_rise | 0.3294, 0.1296 | 0.1374 | 0.1199 | 0.1097 | 1.093 |
| disable 0->Z | three_state_disable cell_rise | 2.5074, 0.6 | 0.3113 | 0.2623 | 0.2369 | 1.107 |
| disable 1->Z | three_state_disable cell_fall | 0.0186, 0.002 | 0.0287 | 0.0291 | 0.0276 | 1.055 |
| disable 1->Z | three_state_disable cell_fall | 0.3294, 0.1296 | 0.0323 | 0.0330 | 0.0319 | 1.033 |
| disable 1->Z | three_state_disable cell_fall | 2.5074, 0.6 | 0.1007 | 0.1019 | 0.0956 | 1.066 |

The kit Liberty's tables are read at the input slew and the load of each point plus its output pin's
own capacitance (4.499 fF for rise tables, 7.404 fF for fall tables: its index_2 is the
total net capacitance), linear in each index between its table points.

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type:
leakage 0.960..1.332 (mean 1.091, 6 entries); capacitance 1.125..1.499 (mean 1.319, 4 entries); delay -0.956..1.143 (mean 0.987, 294 entries); transition 0.972..1.311 (mean 1.005, 196 entries).

### What the kit's Liberty leaves out, slow

- The kit's Liberty (slow) gives a figure for every leakage state and every timing table the specification names for sg13g2_ebufn_2.
- It gives the disabled states !A&TE_B, A&TE_B without the output (the bus's value is not named): each figure stands below beside every bus value of its inputs (!A&TE_B beside !A&TE_B&!Z and !A&TE_B&Z; A&TE_B beside A&TE_B&!Z and A&TE_B&Z).
- It names the enabled states !A&!TE_B, A&!TE_B by the inputs alone: the output is the function's value there (!A&!TE_B beside !A&!TE_B&!Z; A&!TE_B beside A&!TE_B&Z).
- Its TE_B -> Z three_state_disable positive_unate group also carries rise_transition, fall_transition, which the project's form of that group leaves out.

### Leakage per input state, slow (pW)

| state | etchmux_einv_2 | sg13g2_ebufn_2 | sg13g2_ebufn_2, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A&!TE_B&Z (sg13g2_ebufn_2: !A&!TE_B&!Z; kit Liberty: !A&!TE_B) | 348.01 | 1190.30 | 1199.63 | 0.992 |
| A&!TE_B&!Z (sg13g2_ebufn_2: A&!TE_B&Z; kit Liberty: A&!TE_B) | 1033.06 | 820.69 | 830.02 | 0.989 |
| !A&TE_B&!Z (kit Liberty: !A&TE_B) | 1514.36 | 1024.44 | 765.92 | 1.338 |
| !A&TE_B&Z (kit Liberty: !A&TE_B) | 344.65 | 762.60 | 765.92 | 0.996 |
| A&TE_B&!Z (kit Liberty: A&TE_B) | 759.47 | 2094.76 | 932.33 | 2.247 |
| A&TE_B&Z (kit Liberty: A&TE_B) | 497.64 | 925.05 | 932.33 | 0.992 |
| **min** (!A&TE_B&Z / !A&TE_B&Z / !A&TE_B&!Z) | 344.65 | 762.60 | 765.92 | 0.996 |
| **mean** | 749.53 | 1136.31 | 904.36 | 1.256 |
| **max** (!A&TE_B&!Z / A&TE_B&!Z / !A&!TE_B&Z) | 1514.36 | 2094.76 | 1199.63 | 1.746 |

The kit Liberty's least, mean and greatest are those of the 6 rows above that carry a kit
Liberty figure (a figure given without the output counted on each row it stands on), and their ratio
divides the simulated kit cell's figure over the same rows; the kit's own cell_leakage_power is
931.98 pW (the mean of the 4 states its Liberty gives).

### Input capacitance, slow (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_einv_2 | sg13g2_ebufn_2 | sg13g2_ebufn_2, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A | rise | 5.913 (4.001..7.825) | 3.696 (3.696..3.696) | 2.489 (2.250..2.666) | 1.485 |
| A | fall | 5.732 (3.636..7.827) | 3.697 (3.697..3.698) | 2.398 (2.198..2.589) | 1.542 |
| TE_B | rise | 5.979 (5.945..6.013) | 7.044 (7.009..7.078) | 6.182 (5.071..7.603) | 1.139 |
| TE_B | fall | 5.979 (5.945..6.014) | 7.044 (7.009..7.079) | 5.798 (4.446..6.315) | 1.215 |

### Delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_einv_2 | cell_rise sg13g2_ebufn_2 | cell_rise kit Liberty | cell_fall etchmux_einv_2 | cell_fall sg13g2_ebufn_2 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A -> Z negative_unate (sg13g2_ebufn_2: positive_unate) | 0.0186, 0.002 | 0.0482 | 0.1149 | 0.0994 | 0.0406 | 0.1171 | 0.1021 | 1.156 | 1.147 |
| A -> Z negative_unate (sg13g2_ebufn_2: positive_unate) | 0.3294, 0.1296 | 0.7764 | 0.8375 | 0.8159 | 0.6493 | 0.6932 | 0.6793 | 1.026 | 1.020 |
| A -> Z negative_unate (sg13g2_ebufn_2: positive_unate) | 2.5074, 0.6 | 3.9384 | 3.3262 | 3.2626 | 3.4125 | 2.6146 | 2.5655 | 1.019 | 1.019 |

### Enable and disable delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

From TE_B to Z, as the specification's section Three-state timing defines them: enable from high
impedance, the output floating at the opposite rail with the load alone; disable until the current of
a source holding the output at the opposite rail has fallen to its release fraction (the load does
not enter). Each is the greatest over the states of the other inputs that give its edge.

| edge | Liberty table | point | etchmux_einv_2 | sg13g2_ebufn_2 | sg13g2_ebufn_2, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|---|---|
| enable Z->1 | three_state_enable cell_rise | 0.0186, 0.002 | 0.0523 | 0.0580 | 0.0558 | 1.039 |
| enable Z->1 | three_state_enable cell_rise | 0.3294, 0.1296 | 0.7611 | 0.7662 | 0.7691 | 0.996 |
| enable Z->1 | three_state_enable cell_rise | 2.5074, 0.6 | 3.7540 | 3.7583 | 3.7793 | 0.994 |
| enable Z->0 | three_state_enable cell_fall | 0.0186, 0.002 | 0.1110 | 0.0994 | 0.1047 | 0.950 |
| enable Z->0 | three_state_enable cell_fall | 0.3294, 0.1296 | 0.6731 | 0.6505 | 1.0153 | 0.641 |
| enable Z->0 | three_state_enable cell_fall | 2.5074, 0.6 | 2.5791 | 2.4963 | 4.1774 | 0.598 |
| disable 0->Z | three_state_disable cell_rise | 0.0186, 0.002 | 0.0842 | 0.0754 | 0.0676 | 1.116 |
| disable 0->Z | three_state_disable cell_rise | 0.3294, 0.1296 | 0.1900 | 0.1682 | 0.1562 | 1.077 |
| disable 0->Z | three_state_disable cell_rise | 2.5074, 0.6 | 0.4502 | 0.3689 | 0.3426 | 1.077 |
| disable 1->Z | three_state_disable cell_fall | 0.0186, 0.002 | 0.0421 | 0.0430 | 0.0401 | 1.072 |
| disable 1->Z | three_state_disable cell_fall | 0.3294, 0.1296 | 0.0350 | 0.0361 | 0.0401 | 0.899 |
| disable 1->Z | three_state_disable cell_fall | 2.5074, 0.6 | 0.0342 | 0.0356 | 0.0401 | 0.887 |

The kit Liberty's tables are read at the input slew and the load of each point plus its output pin's
own capacitance (3.865 fF for rise tables, 7.383 fF for fall tables: its index_2 is the
total net capacitance), linear in each index between its table points.

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type:
leakage 0.989..2.247 (mean 1.259, 6 entries); capacitance 1.139..1.542 (mean 1.345, 4 entries); delay 0.523..1.156 (mean 0.969, 294 entries); transition 0.986..1.307 (mean 1.010, 196 entries).

## etchmux_einv_2 beside sg13g2_einvn_2

Functions: etchmux_einv_2 Z = !A, high impedance while TE_B = 1; sg13g2_einvn_2 Z = !A, high impedance while TE_B = 1.

### Area

| cell | area (um2) | from |
|---|---|---|
| etchmux_einv_2 | 16.3296 | its LEF (build/cells/etchmux_einv_2/etchmux_einv_2.lef) |
| sg13g2_einvn_2 | 16.3296 | the kit's LEF |

### What the kit's Liberty leaves out, typ

- The kit's Liberty (typ) leaves out the leakage states !A&TE_B&!Z, !A&TE_B&Z, A&TE_B&!Z, A&TE_B&Z (4 of the 6 states the specification names); the enable Z->0 edge: the cell_fall, fall_transition tables of TE_B -> Z three_state_enable negative_unate; the disable 1->Z edge: the cell_fall table of TE_B -> Z three_state_disable positive_unate.
- Its TE_B -> Z three_state_disable positive_unate group also carries rise_transition, which the project's form of that group leaves out.

### Leakage per input state, typ (pW)

| state | etchmux_einv_2 | sg13g2_einvn_2 | sg13g2_einvn_2, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A&!TE_B&Z | 192.92 | 192.92 | 201.55 | 0.957 |
| A&!TE_B&!Z | 270.66 | 270.66 | 279.29 | 0.969 |
| !A&TE_B&!Z | 138.32 | 138.32 | left out | - |
| !A&TE_B&Z | 98.20 | 98.20 | left out | - |
| A&TE_B&!Z | 125.18 | 125.18 | left out | - |
| A&TE_B&Z | 80.46 | 80.46 | left out | - |
| **min** (A&TE_B&Z / A&TE_B&Z / !A&!TE_B&Z) | 80.46 | 80.46 | 201.55 | 0.957 |
| **mean** | 150.96 | 150.96 | 240.42 | 0.964 |
| **max** (A&!TE_B&!Z / A&!TE_B&!Z / A&!TE_B&!Z) | 270.66 | 270.66 | 279.29 | 0.969 |

The kit Liberty's least, mean and greatest are those of the 2 rows above that carry a kit
Liberty figure, and their ratio
divides the simulated kit cell's figure over the same rows; the kit's own cell_leakage_power is
240.42 pW (the mean of the 2 states its Liberty gives).

### Input capacitance, typ (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_einv_2 | sg13g2_einvn_2 | sg13g2_einvn_2, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A | rise | 6.034 (3.861..8.208) | 6.173 (3.988..8.359) | 4.171 (2.446..6.639) | 1.480 |
| A | fall | 5.924 (3.637..8.210) | 6.076 (3.789..8.362) | 3.993 (2.378..6.343) | 1.522 |
| TE_B | rise | 6.281 (6.244..6.318) | 6.443 (6.419..6.467) | 5.563 (5.203..5.752) | 1.158 |
| TE_B | fall | 6.279 (6.242..6.316) | 6.442 (6.418..6.467) | 4.157 (3.090..6.136) | 1.550 |

### Delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_einv_2 | cell_rise sg13g2_einvn_2 | cell_rise kit Liberty | cell_fall etchmux_einv_2 | cell_fall sg13g2_einvn_2 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A -> Z negative_unate | 0.0186, 0.002 | 0.0330 | 0.0333 | 0.0306 | 0.0281 | 0.0285 | 0.0263 | 1.088 | 1.086 |
| A -> Z negative_unate | 0.3294, 0.1296 | 0.5435 | 0.5438 | 0.5477 | 0.4551 | 0.4556 | 0.4568 | 0.993 | 0.997 |
| A -> Z negative_unate | 2.5074, 0.6 | 2.8493 | 2.8497 | 2.8997 | 2.4619 | 2.4624 | 2.4848 | 0.983 | 0.991 |

### Enable and disable delays, typ (ns), at table points (index_1 input slew ns, index_2 load pF)

From TE_B to Z, as the specification's section Three-state timing defines them: enable from high
impedance, the output floating at the opposite rail with the load alone; disable until the current of
a source holding the output at the opposite rail has fallen to its release fraction (the load does
not enter). Each is the greatest over the states of the other inputs that give its edge.

| edge | Liberty table | point | etchmux_einv_2 | sg13g2_einvn_2 | sg13g2_einvn_2, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|---|---|
| enable Z->1 | three_state_enable cell_rise | 0.0186, 0.002 | 0.0366 | 0.0374 | 0.0364 | 1.027 |
| enable Z->1 | three_state_enable cell_rise | 0.3294, 0.1296 | 0.5200 | 0.5211 | 0.5252 | 0.992 |
| enable Z->1 | three_state_enable cell_rise | 2.5074, 0.6 | 2.6304 | 2.6314 | 2.6777 | 0.983 |
| enable Z->0 | three_state_enable cell_fall | 0.0186, 0.002 | 0.0729 | 0.0756 | left out | - |
| enable Z->0 | three_state_enable cell_fall | 0.3294, 0.1296 | 0.4342 | 0.4389 | left out | - |
| enable Z->0 | three_state_enable cell_fall | 2.5074, 0.6 | 1.6032 | 1.6145 | left out | - |
| disable 0->Z | three_state_disable cell_rise | 0.0186, 0.002 | 0.0564 | 0.0585 | 0.0503 | 1.162 |
| disable 0->Z | three_state_disable cell_rise | 0.3294, 0.1296 | 0.1374 | 0.1404 | 0.1267 | 1.108 |
| disable 0->Z | three_state_disable cell_rise | 2.5074, 0.6 | 0.3113 | 0.3199 | 0.2791 | 1.146 |
| disable 1->Z | three_state_disable cell_fall | 0.0186, 0.002 | 0.0287 | 0.0290 | left out | - |
| disable 1->Z | three_state_disable cell_fall | 0.3294, 0.1296 | 0.0323 | 0.0333 | left out | - |
| disable 1->Z | three_state_disable cell_fall | 2.5074, 0.6 | 0.1007 | 0.1000 | left out | - |

The kit Liberty's tables are read at the input slew and the load of each point plus its output pin's
own capacitance (4.564 fF for rise tables, 7.433 fF for fall tables: its index_2 is the
total net capacitance), linear in each index between its table points.

Sanity, typ: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type (every entry the kit's Liberty gives; what it leaves out is listed above):
leakage 0.957..0.969 (mean 0.963, 2 entries); capacitance 1.158..1.550 (mean 1.427, 4 entries); delay -0.871..1.178 (mean 1.025, 196 entries); transition 0.968..1.124 (mean 1.004, 147 entries).

### What the kit's Liberty leaves out, slow

- The kit's Liberty (slow) leaves out the leakage states !A&TE_B&!Z, !A&TE_B&Z, A&TE_B&!Z, A&TE_B&Z (4 of the 6 states the specification names); the enable Z->0 edge: the cell_fall, fall_transition tables of TE_B -> Z three_state_enable negative_unate; the disable 1->Z edge: the cell_fall table of TE_B -> Z three_state_disable positive_unate.
- Its TE_B -> Z three_state_disable positive_unate group also carries rise_transition, which the project's form of that group leaves out.

### Leakage per input state, slow (pW)

| state | etchmux_einv_2 | sg13g2_einvn_2 | sg13g2_einvn_2, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|
| !A&!TE_B&Z | 348.01 | 348.01 | 355.00 | 0.980 |
| A&!TE_B&!Z | 1033.06 | 1033.06 | 1040.06 | 0.993 |
| !A&TE_B&!Z | 1514.36 | 1514.36 | left out | - |
| !A&TE_B&Z | 344.65 | 344.65 | left out | - |
| A&TE_B&!Z | 759.47 | 759.47 | left out | - |
| A&TE_B&Z | 497.64 | 497.64 | left out | - |
| **min** (!A&TE_B&Z / !A&TE_B&Z / !A&!TE_B&Z) | 344.65 | 344.65 | 355.00 | 0.980 |
| **mean** | 749.53 | 749.53 | 697.53 | 0.990 |
| **max** (!A&TE_B&!Z / !A&TE_B&!Z / A&!TE_B&!Z) | 1514.36 | 1514.36 | 1040.06 | 0.993 |

The kit Liberty's least, mean and greatest are those of the 2 rows above that carry a kit
Liberty figure, and their ratio
divides the simulated kit cell's figure over the same rows; the kit's own cell_leakage_power is
697.53 pW (the mean of the 2 states its Liberty gives).

### Input capacitance, slow (fF): mean, and min..max over the states of the other inputs

| pin | edge | etchmux_einv_2 | sg13g2_einvn_2 | sg13g2_einvn_2, kit Liberty | kit simulated / kit Liberty (mean) |
|---|---|---|---|---|---|
| A | rise | 5.913 (4.001..7.825) | 6.040 (4.103..7.977) | 4.172 (2.832..6.141) | 1.448 |
| A | fall | 5.732 (3.636..7.827) | 5.878 (3.779..7.978) | 3.852 (2.421..5.880) | 1.526 |
| TE_B | rise | 5.979 (5.945..6.013) | 6.138 (6.115..6.161) | 5.238 (4.912..5.418) | 1.172 |
| TE_B | fall | 5.979 (5.945..6.014) | 6.137 (6.114..6.161) | 3.812 (2.900..5.415) | 1.610 |

### Delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

| timing group | point | cell_rise etchmux_einv_2 | cell_rise sg13g2_einvn_2 | cell_rise kit Liberty | cell_fall etchmux_einv_2 | cell_fall sg13g2_einvn_2 | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| A -> Z negative_unate | 0.0186, 0.002 | 0.0482 | 0.0487 | 0.0443 | 0.0406 | 0.0413 | 0.0378 | 1.099 | 1.093 |
| A -> Z negative_unate | 0.3294, 0.1296 | 0.7764 | 0.7770 | 0.7799 | 0.6493 | 0.6500 | 0.6491 | 0.996 | 1.001 |
| A -> Z negative_unate | 2.5074, 0.6 | 3.9384 | 3.9390 | 3.9657 | 3.4125 | 3.4132 | 3.4247 | 0.993 | 0.997 |

### Enable and disable delays, slow (ns), at table points (index_1 input slew ns, index_2 load pF)

From TE_B to Z, as the specification's section Three-state timing defines them: enable from high
impedance, the output floating at the opposite rail with the load alone; disable until the current of
a source holding the output at the opposite rail has fallen to its release fraction (the load does
not enter). Each is the greatest over the states of the other inputs that give its edge.

| edge | Liberty table | point | etchmux_einv_2 | sg13g2_einvn_2 | sg13g2_einvn_2, kit Liberty | kit simulated / kit Liberty |
|---|---|---|---|---|---|---|
| enable Z->1 | three_state_enable cell_rise | 0.0186, 0.002 | 0.0523 | 0.0535 | 0.0521 | 1.026 |
| enable Z->1 | three_state_enable cell_rise | 0.3294, 0.1296 | 0.7611 | 0.7627 | 0.7681 | 0.993 |
| enable Z->1 | three_state_enable cell_rise | 2.5074, 0.6 | 3.7540 | 3.7555 | 3.7824 | 0.993 |
| enable Z->0 | three_state_enable cell_fall | 0.0186, 0.002 | 0.1110 | 0.1153 | left out | - |
| enable Z->0 | three_state_enable cell_fall | 0.3294, 0.1296 | 0.6731 | 0.6794 | left out | - |
| enable Z->0 | three_state_enable cell_fall | 2.5074, 0.6 | 2.5791 | 2.5954 | left out | - |
| disable 0->Z | three_state_disable cell_rise | 0.0186, 0.002 | 0.0842 | 0.0878 | 0.0746 | 1.176 |
| disable 0->Z | three_state_disable cell_rise | 0.3294, 0.1296 | 0.1900 | 0.1951 | 0.1788 | 1.092 |
| disable 0->Z | three_state_disable cell_rise | 2.5074, 0.6 | 0.4502 | 0.4619 | 0.4167 | 1.108 |
| disable 1->Z | three_state_disable cell_fall | 0.0186, 0.002 | 0.0421 | 0.0427 | left out | - |
| disable 1->Z | three_state_disable cell_fall | 0.3294, 0.1296 | 0.0350 | 0.0370 | left out | - |
| disable 1->Z | three_state_disable cell_fall | 2.5074, 0.6 | 0.0342 | 0.0354 | left out | - |

The kit Liberty's tables are read at the input slew and the load of each point plus its output pin's
own capacitance (3.922 fF for rise tables, 7.412 fF for fall tables: its index_2 is the
total net capacitance), linear in each index between its table points.

Sanity, slow: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type (every entry the kit's Liberty gives; what it leaves out is listed above):
leakage 0.980..0.993 (mean 0.987, 2 entries); capacitance 1.172..1.610 (mean 1.439, 4 entries); delay 0.667..1.176 (mean 1.036, 196 entries); transition 0.982..1.089 (mean 1.005, 147 entries).

Not compared here: internal (switching) power, which flow/char.tcl does not characterize.

On the extraction: the netlists carry the capacitance Magic extracts (poly and Metal1 over field,
coupling between nets). The sanity lines above give the simulated kit cell's figures over the kit's own
Liberty's as measured, per entry type and corner; what makes up the difference was not measured. Magic's
resistance step (extresist) is not used: it counts coupling capacitance twice (Magic's tracker,
RTimothyEdwards/magic on GitHub: "extresist converts coupling capacitance to substrate capacitance and
can double-count preserved coupling caps"), so flow/pex.tcl extracts capacitance only and its gate
checks each net's capacitance against Magic's .ext.
