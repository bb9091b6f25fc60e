v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 40 30 0 {}
L 4 30 0 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -33 {}
A 4 35 0 5 180 360 {}
A 4 0 -28 5 90 360 {}
B 5 57.5 -2.5 62.5 2.5 {name=Z dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=TE_B dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {A} -35 -5 0 0 0.15 0.15 {}
T {TE_B} 3 -55 0 0 0.15 0.15 {}
T {Z} 45 -15 0 0 0.15 0.15 {}
T {@symname} -35 -70 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
