v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 170 {}
L 4 -80 170 -80 -170 {}
L 4 -100 -150 -80 -150 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 -100 130 -80 130 {}
L 4 -100 150 -80 150 {}
L 4 80 0 100 0 {}
L 4 -70 167 -70 190 {}
L 4 -50 162 -50 190 {}
L 4 -30 157 -30 190 {}
L 4 -10 152 -10 190 {}
L 4 10 147 10 190 {}
L 4 30 142 30 190 {}
L 4 50 137 50 190 {}
L 4 70 132 70 190 {}
L 4 0 -190 0 -150 {}
L 4 80 100 100 100 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=IN0 dir=inout}
B 5 -102.5 -132.5 -97.5 -127.5 {name=IN1 dir=inout}
B 5 -102.5 -112.5 -97.5 -107.5 {name=IN2 dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=IN3 dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=IN4 dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IN5 dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN6 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IN7 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=IN8 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=IN9 dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=IN10 dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=IN11 dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=IN12 dir=inout}
B 5 -102.5 107.5 -97.5 112.5 {name=IN13 dir=inout}
B 5 -102.5 127.5 -97.5 132.5 {name=IN14 dir=inout}
B 5 -102.5 147.5 -97.5 152.5 {name=IN15 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 -72.5 187.5 -67.5 192.5 {name=S0 dir=in}
B 5 -52.5 187.5 -47.5 192.5 {name=S0B dir=in}
B 5 -32.5 187.5 -27.5 192.5 {name=S1 dir=in}
B 5 -12.5 187.5 -7.5 192.5 {name=S1B dir=in}
B 5 7.5 187.5 12.5 192.5 {name=S2 dir=in}
B 5 27.5 187.5 32.5 192.5 {name=S2B dir=in}
B 5 47.5 187.5 52.5 192.5 {name=S3 dir=in}
B 5 67.5 187.5 72.5 192.5 {name=S3B dir=in}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDD dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
T {16:1} -30 -20 0 0 0.3 0.3 {}
T {@name} 5 -185 0 0 0.2 0.2 {}
T {0} -75 -157 0 0 0.15 0.15 {}
T {15} -75 143 0 0 0.15 0.15 {}
T {VSS} 75 90 0 1 0.15 0.15 {}
T {S0 S0B S1 S1B S2 S2B S3 S3B} -70 195 0 0 0.12 0.12 {}
