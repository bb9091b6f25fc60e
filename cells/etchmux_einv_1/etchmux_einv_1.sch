v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=N0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l1 sig_type=std_logic lab=TE_B}
C {lab_pin.sym} 20 120 2 0 {name=l2 sig_type=std_logic lab=te}
C {lab_pin.sym} 20 180 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {enable inverter TE_B -> te} -40 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=P0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -150 0 0 {name=l5 sig_type=std_logic lab=TE_B}
C {lab_pin.sym} 20 -120 2 0 {name=l6 sig_type=std_logic lab=te}
C {lab_pin.sym} 20 -180 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 150 0 0 {name=l9 sig_type=std_logic lab=te}
C {lab_pin.sym} 320 120 2 0 {name=l10 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 320 180 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {output stack, enable device at the rail (on when TE_B = 0)} 260 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=P1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -150 0 0 {name=l13 sig_type=std_logic lab=TE_B}
C {lab_pin.sym} 320 -120 2 0 {name=l14 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 320 -180 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -150 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=N2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 150 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 120 2 0 {name=l18 sig_type=std_logic lab=Z}
C {lab_pin.sym} 620 180 2 0 {name=l19 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 620 150 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {output stack, A device at Z} 560 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=P2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -150 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -120 2 0 {name=l22 sig_type=std_logic lab=Z}
C {lab_pin.sym} 620 -180 2 0 {name=l23 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 620 -150 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {opin.sym} -80 -400 0 0 {name=p1 lab=Z sim_pinnumber=1}
C {ipin.sym} 40 -400 0 0 {name=p2 lab=A sim_pinnumber=2}
C {ipin.sym} 160 -400 0 0 {name=p3 lab=TE_B sim_pinnumber=3}
C {iopin.sym} 280 -400 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=VSS sim_pinnumber=5}
T {etchmux_einv_1: tri-state inverter, drive 1. Z = !A while TE_B = 0; Z floating while TE_B = 1.} -200 -520 0 0 0.4 0.4 {}
T {An inverter makes te from TE_B; the output stack has its enable devices (nmos te, pmos TE_B) at the rails and its A devices at Z.} -200 -480 0 0 0.3 0.3 {}
