v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SELECT LINE DRIVER} -100 -180 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -100 -70 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 0 0 0 {name=p W=\{wp\} L=0.15 nf=1 mult=1 ad=\{0.29*wp\} as=\{0.29*wp\} pd=\{2*(wp+0.29)\} ps=\{2*(wp+0.29)\} nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=VDD}
T {hvt, the l=0.15 pfet_01v8 leaks 0.2 uA/um at ff 125 C} 240 -10 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=n W=\{wn\} L=0.15 nf=1 mult=1 ad=\{0.29*wn\} as=\{0.29*wn\} pd=\{2*(wn+0.29)\} ps=\{2*(wn+0.29)\} nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 140 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 170 0 1 {name=l4 lab=VSS}
T {width set per line load} 240 130 0 0 0.25 0.25 {layer=8}
N 80 0 60 0 {}
N 60 0 60 70 {}
N 60 70 60 140 {}
N 60 140 80 140 {}
N 20 70 60 70 {}
C {devices/ipin.sym} 20 70 0 0 {name=p1 lab=A}
N 120 30 120 70 {}
N 120 70 120 110 {}
N 120 70 200 70 {}
C {devices/opin.sym} 200 70 0 0 {name=p2 lab=Y}
