v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.42 wp=0.84"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 20 0 {}
L 4 -30 30 20 0 {}
L 4 30 0 60 0 {}
L 4 0 -40 0 -18 {}
L 4 0 18 0 40 {}
A 4 25 0 5 180 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {n @wn p @wp} 25 15 0 0 0.15 0.15 {layer=13}
