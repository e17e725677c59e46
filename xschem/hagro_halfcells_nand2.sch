v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -100 -70 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -120 -40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -120 -10 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 0 0 0 {name=MPA W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l3 lab=VDD}
T {rise only starts a reset} 80 -90 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=B}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 lab=VDD}
T {as A} 400 -90 0 0 0.25 0.25 {layer=8}
N 120 30 120 60 {}
N 120 60 420 60 {}
N 420 30 420 60 {}
N 420 60 520 60 {}
N 120 60 120 110 {}
C {devices/opin.sym} 520 60 0 0 {name=p3 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MNA W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=5.58 ps=5.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 140 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 120 140 0 1 {name=l8 lab=VSS}
T {stack of two, its fall starts the ramp} 240 130 0 0 0.25 0.25 {layer=8}
N 120 170 120 200 {}
N 120 200 120 230 {}
C {devices/lab_pin.sym} 120 200 0 1 {name=l9 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MNB W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=5.58 ps=5.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 260 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} 120 260 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 290 0 1 {name=l12 lab=VSS}
T {stack of two} 240 250 0 0 0.25 0.25 {layer=8}
