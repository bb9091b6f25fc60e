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
L 4 -40 40 40 20 {}
L 4 40 20 40 -20 {}
L 4 40 -20 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -30 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A0 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=A1 dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {A0} -35 -25 0 0 0.15 0.15 {}
T {A1} -35 15 0 0 0.15 0.15 {}
T {S} 3 -55 0 0 0.15 0.15 {}
T {X} 45 -15 0 0 0.15 0.15 {}
T {@symname} -35 -60 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
