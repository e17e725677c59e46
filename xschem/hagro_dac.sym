v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 80 0 100 0 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
L 4 -100 100 -80 100 {}
L 4 -100 130 -80 130 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=PD dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CODE0 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=CODE1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CODE2 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CODE3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CODE4 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=CODE5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=CODE6 dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=CODE7 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VC dir=out}
T {@symname} -75 -220 0 0 0.25 0.25 {}
T {@name} 85 -200 0 0 0.25 0.25 {}
T {VDD} 5 -175 0 0 0.2 0.2 {}
T {VSS} 5 160 0 0 0.2 0.2 {}
T {PD} -75 -150 0 0 0.2 0.2 {}
T {CODE0} -75 -90 0 0 0.2 0.2 {}
T {CODE1} -75 -60 0 0 0.2 0.2 {}
T {CODE2} -75 -30 0 0 0.2 0.2 {}
T {CODE3} -75 0 0 0 0.2 0.2 {}
T {CODE4} -75 30 0 0 0.2 0.2 {}
T {CODE5} -75 60 0 0 0.2 0.2 {}
T {CODE6} -75 90 0 0 0.2 0.2 {}
T {CODE7} -75 120 0 0 0.2 0.2 {}
T {VC} 75 -10 0 1 0.2 0.2 {}
