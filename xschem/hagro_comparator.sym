v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 -40 60 -40 80 {}
L 4 40 20 40 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=REF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=VBP dir=in}
B 5 37.5 77.5 42.5 82.5 {name=VBN dir=in}
T {@symname} -75 -110 0 0 0.25 0.25 {}
T {@name} 20 -40 0 0 0.25 0.25 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {IN} -75 -50 0 0 0.2 0.2 {}
T {REF} -75 30 0 0 0.2 0.2 {}
T {OUT} 45 -10 0 0 0.2 0.2 {}
T {VBP} -35 85 0 0 0.2 0.2 {}
T {VSS} 5 85 0 0 0.2 0.2 {}
T {VBN} 45 85 0 0 0.2 0.2 {}
