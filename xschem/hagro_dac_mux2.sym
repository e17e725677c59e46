v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 -20 45 -20 70 {}
L 4 0 40 0 70 {}
L 4 20 35 20 70 {}
L 4 0 -70 0 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IN0 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=IN1 dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=S dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=SB dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VSS dir=inout}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {0} -35 -28 0 0 0.15 0.15 {}
T {1} -35 12 0 0 0.15 0.15 {}
