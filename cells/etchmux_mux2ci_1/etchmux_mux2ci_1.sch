v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=N0
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l1 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 120 2 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 180 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=P0
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -150 0 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -120 2 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -180 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {output inverter} -40 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 150 0 0 {name=N1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 150 0 0 {name=l9 sig_type=std_logic lab=A0}
C {lab_pin.sym} 280 120 2 0 {name=l10 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 280 180 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 150 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -150 0 0 {name=P1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -150 0 0 {name=l13 sig_type=std_logic lab=A0}
C {lab_pin.sym} 280 -120 2 0 {name=l14 sig_type=std_logic lab=a0p}
C {lab_pin.sym} 280 -180 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -150 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {clocked inverter 0: A0 data devices, at the rails} 220 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 150 0 0 {name=N2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 150 0 0 {name=l17 sig_type=std_logic lab=sb}
C {lab_pin.sym} 540 120 2 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 180 2 0 {name=l19 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 540 150 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -150 0 0 {name=P2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 0 {name=l21 sig_type=std_logic lab=S}
C {lab_pin.sym} 540 -120 2 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 -180 2 0 {name=l23 sig_type=std_logic lab=a0p}
C {lab_pin.sym} 540 -150 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {clocked inverter 0: select devices at y, on when S = 0 (n gate sb, p gate S)} 480 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 150 0 0 {name=N3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 150 0 0 {name=l25 sig_type=std_logic lab=S}
C {lab_pin.sym} 800 120 2 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 800 180 2 0 {name=l27 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 800 150 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -150 0 0 {name=P3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -150 0 0 {name=l29 sig_type=std_logic lab=sb}
C {lab_pin.sym} 800 -120 2 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 800 -180 2 0 {name=l31 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 800 -150 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {clocked inverter 1: select devices at y, on when S = 1 (n gate S, p gate sb)} 740 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 150 0 0 {name=N4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 150 0 0 {name=l33 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1060 120 2 0 {name=l34 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1060 180 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 150 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -150 0 0 {name=P4
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -150 0 0 {name=l37 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1060 -120 2 0 {name=l38 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1060 -180 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -150 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {clocked inverter 1: A1 data devices, at the rails} 1000 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=N5
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 150 0 0 {name=l41 sig_type=std_logic lab=S}
C {lab_pin.sym} 1320 120 2 0 {name=l42 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1320 180 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 150 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=P5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -150 0 0 {name=l45 sig_type=std_logic lab=S}
C {lab_pin.sym} 1320 -120 2 0 {name=l46 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1320 -180 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -150 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {select inverter} 1260 -260 0 0 0.3 0.3 {}
C {opin.sym} -80 -400 0 0 {name=p1 lab=X sim_pinnumber=1}
C {ipin.sym} 40 -400 0 0 {name=p2 lab=A0 sim_pinnumber=2}
C {ipin.sym} 160 -400 0 0 {name=p3 lab=A1 sim_pinnumber=3}
C {ipin.sym} 280 -400 0 0 {name=p4 lab=S sim_pinnumber=4}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} 520 -400 0 0 {name=p6 lab=VSS sim_pinnumber=6}
T {etchmux_mux2ci_1: clocked-inverter 2:1 mux, X = S ? A1 : A0. Two clocked inverters (data devices at the rails, select devices at y) share node y; an output inverter restores the level.} -200 -520 0 0 0.4 0.4 {}
