v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 80 60 100 60 {}
L 4 0 -100 0 -80 {}
L 4 -70 80 -70 100 {}
L 4 -50 80 -50 100 {}
L 4 -30 80 -30 100 {}
L 4 -10 80 -10 100 {}
L 4 10 80 10 100 {}
L 4 30 80 30 100 {}
L 4 50 80 50 100 {}
L 4 70 80 70 100 {}
L 4 -60 -50 -60 50 {}
L 4 -60 -40 -50 -35 {}
L 4 -50 -35 -70 -25 {}
L 4 -70 -25 -50 -15 {}
L 4 -50 -15 -70 -5 {}
L 4 -70 -5 -50 5 {}
L 4 -50 5 -60 10 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BOT dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=TOP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 -72.5 97.5 -67.5 102.5 {name=S0 dir=in}
B 5 -52.5 97.5 -47.5 102.5 {name=S0B dir=in}
B 5 -32.5 97.5 -27.5 102.5 {name=S1 dir=in}
B 5 -12.5 97.5 -7.5 102.5 {name=S1B dir=in}
B 5 7.5 97.5 12.5 102.5 {name=S2 dir=in}
B 5 27.5 97.5 32.5 102.5 {name=S2B dir=in}
B 5 47.5 97.5 52.5 102.5 {name=S3 dir=in}
B 5 67.5 97.5 72.5 102.5 {name=S3B dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
T {16 units} -30 -50 0 0 0.2 0.2 {}
T {and tree} -30 -25 0 0 0.2 0.2 {}
T {@name} 5 -120 0 0 0.2 0.2 {}
T {TOP} -75 -75 0 0 0.15 0.15 {}
T {BOT} -75 45 0 0 0.15 0.15 {}
T {OUT} 75 -10 0 1 0.15 0.15 {}
T {VSS} 75 50 0 1 0.15 0.15 {}
T {S0 S0B S1 S1B S2 S2B S3 S3B} -72 65 0 0 0.1 0.1 {}
