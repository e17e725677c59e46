v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -100 -70 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -100 -40 0 0 {name=p3 lab=C}
C {devices/iopin.sym} -120 -10 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -120 20 0 0 {name=p6 lab=VSS}
T {Input C sits at the supply end of the PMOS stack and B at the output end, where the last input
to arrive acts fastest. Standard VT in the stack is safe in power-down, because the only stack
that is off then has two devices off.} 0 -150 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPC W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=C}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l3 lab=VDD}
T {stack of three, standard VT for the rise at 1.62 V} 240 -10 0 0 0.25 0.25 {layer=8}
N 120 30 120 50 {}
N 120 50 120 70 {}
C {devices/lab_pin.sym} 120 50 0 1 {name=l4 lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPA W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 120 100 0 1 {name=l6 lab=VDD}
T {stack of three} 240 90 0 0 0.25 0.25 {layer=8}
N 120 130 120 150 {}
N 120 150 120 170 {}
C {devices/lab_pin.sym} 120 150 0 1 {name=l7 lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MPB W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 200 0 0 {name=l8 lab=B}
C {devices/lab_pin.sym} 120 200 0 1 {name=l9 lab=VDD}
T {stack of three} 240 190 0 0 0.25 0.25 {layer=8}
N 120 230 120 270 {}
N 120 270 120 310 {}
N 120 270 320 270 {}
N 320 270 320 310 {}
N 320 270 520 270 {}
N 520 270 520 310 {}
N 520 270 620 270 {}
C {devices/opin.sym} 620 270 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MNA W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 340 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 120 340 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 370 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=MNB W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 340 0 0 {name=l13 lab=B}
C {devices/lab_pin.sym} 320 340 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 320 370 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 340 0 0 {name=MNC W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 340 0 0 {name=l16 lab=C}
C {devices/lab_pin.sym} 520 340 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 520 370 0 1 {name=l18 lab=VSS}
T {XMNA: TRIP to q 90 ps at tt
XMNB, XMNC: as A} 80 420 0 0 0.25 0.25 {layer=8}
