v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -27 -20 {}
L 4 -60 0 -25 0 {}
L 4 -60 20 -27 20 {}
L 4 -35 -30 0 -30 {}
L 4 -35 30 0 30 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
A 4 -65 0 42.4 315 90 {}
A 4 0 -60 60 270 60 {}
A 4 0 60 60 30 60 {}
A 4 35 0 5 180 360 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {A} -20 -28 0 0 0.15 0.15 {}
T {B} -18 -8 0 0 0.15 0.15 {}
T {C} -20 12 0 0 0.15 0.15 {}
