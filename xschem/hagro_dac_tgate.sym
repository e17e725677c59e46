v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 -30 -20 -30 20 {}
L 4 -30 -20 30 20 {}
L 4 -30 20 30 -20 {}
L 4 30 -20 30 20 {}
L 4 -20 -50 -20 -25 {}
L 4 -20 25 -20 50 {}
L 4 20 -50 20 -40 {}
L 4 20 40 20 50 {}
A 4 -20 -30 5 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
B 5 -22.5 -52.5 -17.5 -47.5 {name=EN dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=ENB dir=in}
B 5 17.5 -52.5 22.5 -47.5 {name=VDD dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=VSS dir=inout}
T {@name} 35 -30 0 0 0.2 0.2 {}
