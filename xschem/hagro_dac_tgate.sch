v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -180 -40 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -180 -10 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=VSS}
T {Ron 0.9 kohm at slow_cold, 1.6 kohm at ss 125 C} 240 -10 0 0 0.25 0.25 {layer=8}
N 120 -30 120 -60 {}
N 120 -60 300 -60 {}
N 120 30 120 60 {}
N 120 60 300 60 {}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 300 60 0 1 {name=l4 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=p W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 200 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 120 170 0 1 {name=l6 lab=B}
C {devices/lab_pin.sym} 120 200 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 230 0 1 {name=l8 lab=A}
T {minimum, conducts little at V_C near 0.35 VDD} 240 190 0 0 0.25 0.25 {layer=8}
