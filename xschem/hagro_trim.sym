v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 80 0 100 0 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=X dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=TRIM0 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=TRIM1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM6 dir=in}
T {@symname} -75 -200 0 0 0.25 0.25 {}
T {@name} 85 -180 0 0 0.25 0.25 {}
T {VDD} 5 -155 0 0 0.2 0.2 {}
T {VSS} 5 140 0 0 0.2 0.2 {}
T {X} 75 -10 0 1 0.2 0.2 {}
T {TRIM0} -75 -130 0 0 0.2 0.2 {}
T {TRIM1} -75 -90 0 0 0.2 0.2 {}
T {TRIM2} -75 -50 0 0 0.2 0.2 {}
T {TRIM3} -75 -10 0 0 0.2 0.2 {}
T {TRIM4} -75 30 0 0 0.2 0.2 {}
T {TRIM5} -75 70 0 0 0.2 0.2 {}
T {TRIM6} -75 110 0 0 0.2 0.2 {}
