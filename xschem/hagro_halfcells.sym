v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 100 0 120 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=PD dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=X1 dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=X2 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIP1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIP2 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=CLK dir=out}
T {@symname} -95 -140 0 0 0.25 0.25 {}
T {@name} 105 -120 0 0 0.25 0.25 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {PD} -95 -70 0 0 0.2 0.2 {}
T {TRIP1} -95 -30 0 0 0.2 0.2 {}
T {TRIP2} -95 10 0 0 0.2 0.2 {}
T {X1} 95 -50 0 1 0.2 0.2 {}
T {CLK} 95 -10 0 1 0.2 0.2 {}
T {X2} 95 30 0 1 0.2 0.2 {}
