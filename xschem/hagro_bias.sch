v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} 0 -140 0 0 0.5 0.5 {}
T {XM3 is the bias unit. Every comparator mirror copies it as pfet_01v8 w=4 l=1 (VBP),
or XM1 as nfet_01v8 w=4 l=1 (VBN): 4.7 uA at tt, 3.4 uA at slow_cold, 6.7 uA at fast_hot.} 0 -100 0 0 0.25 0.25 {}
T {START-UP} 1300 -140 0 0 0.5 0.5 {}
T {POWER-DOWN} 1300 420 0 0 0.5 0.5 {}
T {PORTS} -500 -140 0 0 0.5 0.5 {}
C {devices/iopin.sym} -440 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -440 -30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -420 0 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -440 30 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -440 60 0 0 {name=p5 lab=VBN}

C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 80 0 60 0 {}
N 60 0 60 50 {}
N 60 50 120 50 {}
N 120 30 120 50 {}
N 120 50 120 80 {}
N 120 80 120 110 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 120 80 0 1 {name=l3 lab=VBP}
T {bias unit, long for matching} 250 -10 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=M2 W=4 L=1 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 140 0 0 {name=l4 lab=VBN}
C {devices/lab_pin.sym} 120 140 0 1 {name=l5 lab=VSS}
T {ratio 4 to XM1} 250 130 0 0 0.25 0.25 {layer=8}
N 120 170 120 190 {}
N 120 190 120 210 {}
N 120 190 260 190 {}
N 260 190 260 210 {}
C {devices/lab_pin.sym} 260 190 0 1 {name=l6 lab=DEGEN}
C {sky130_fd_pr/res_high_po.sym} 120 240 0 0 {name=R1 W=0.69 L=26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 240 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 270 0 1 {name=l8 lab=VSS}
T {XR1: 12.8 kohm, 4.7 uA at tt} 40 310 0 0 0.25 0.25 {layer=8}
C {devices/capa.sym} 260 240 0 0 {name=CDG value=2f m=1}
C {devices/lab_pin.sym} 260 270 0 1 {name=l9 lab=VSS}
T {wire} 320 230 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
N 720 30 720 80 {}
N 720 80 720 90 {}
N 720 90 720 110 {}
C {devices/lab_pin.sym} 720 80 0 1 {name=l13 lab=VBN}
T {matches XM3} 850 -10 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 680 140 660 140 {}
N 660 140 660 90 {}
N 660 90 720 90 {}
C {devices/lab_pin.sym} 720 140 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 720 170 0 1 {name=l15 lab=VSS}
T {near weak inversion, current tracks kT/R} 850 130 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M5 W=0.42 L=20 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l16 lab=PD}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l18 lab=VDD}
T {0.5 uA pull-up, off in power-down} 1550 -10 0 0 0.25 0.25 {layer=8}
N 1420 30 1420 80 {}
N 1420 80 1420 110 {}
N 1420 80 1570 80 {}
N 1570 80 1720 80 {}
N 1720 80 1720 110 {}
C {devices/lab_pin.sym} 1570 80 0 1 {name=l19 lab=KICK}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=M6 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l20 lab=VBN}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l22 lab=VSS}
T {one unit outsinks XM5
once the core runs} 1450 200 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l23 lab=PD}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l25 lab=VSS}
T {clears KICK in power-down} 1750 200 0 0 0.25 0.25 {layer=8}
C {devices/capa.sym} 1900 140 0 0 {name=CKK value=1f m=1}
C {devices/lab_pin.sym} 1900 110 0 1 {name=l26 lab=KICK}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l27 lab=VSS}
T {wire} 1960 130 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 140 0 0 {name=M8 W=0.42 L=4 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 140 0 0 {name=l28 lab=KICK}
C {devices/lab_pin.sym} 2220 110 0 1 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 2220 140 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l31 lab=VSS}
T {weak kick limits the overshoot after release} 2200 200 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l33 lab=VDD}
N 1380 500 1340 500 {}
N 1340 500 1340 570 {}
N 1340 570 1340 640 {}
N 1340 640 1380 640 {}
N 1340 570 1300 570 {}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l34 lab=PD}
N 1420 530 1420 570 {}
N 1420 570 1420 610 {}
N 1420 570 1460 570 {}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l35 lab=PDB}
T {minimum inverter} 1550 490 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l37 lab=VSS}
T {minimum inverter} 1550 630 0 0 0.25 0.25 {layer=8}
C {devices/capa.sym} 1500 640 0 0 {name=CPB value=1f m=1}
N 1460 570 1500 570 {}
N 1500 570 1500 610 {}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l38 lab=VSS}
T {wire} 1560 700 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1900 500 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l39 lab=PDB}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l42 lab=VBP}
T {pulls VBP to VDD} 2050 490 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1900 640 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l43 lab=PD}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l44 lab=VBN}
C {devices/lab_pin.sym} 1920 640 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l46 lab=VSS}
T {pulls VBN to VSS} 2050 630 0 0 0.25 0.25 {layer=8}
