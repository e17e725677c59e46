v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -380 -30 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -380 0 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -380 30 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -380 60 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} -380 90 0 0 {name=p8 lab=TRIM4}
C {devices/ipin.sym} -380 120 0 0 {name=p9 lab=TRIM5}
C {devices/ipin.sym} -380 150 0 0 {name=p10 lab=TRIM6}

T {BINARY MIM BANK AND BIT SWITCHES} 0 -200 0 0 0.5 0.5 {}
T {Each bit is m copies of one unit plate, so the edge term scales with the bit. The m copies share one mismatch draw,
and mult scales its sigma to that of a sum of m independent units. Each plate prints its MF as both m and mult.} 0 -150 0 0 0.25 0.25 {layer=8}
N -60 -60 100 -60 {}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l1 lab=X}
N 100 -60 500 -60 {}
N 500 -60 900 -60 {}
N 900 -60 1300 -60 {}
N 1300 -60 1700 -60 {}
N 1700 -60 2100 -60 {}
N 2100 -60 2500 -60 {}

N 100 -60 100 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
N 100 30 100 70 {}
N 100 70 100 110 {}
N 100 70 250 70 {}
N 250 70 250 110 {}
C {devices/lab_pin.sym} 100 70 0 0 {name=l2 lab=B0}
C {sky130_fd_pr/nfet_01v8.sym} 80 140 0 0 {name=M0 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 140 0 0 {name=l3 lab=TRIM0}
C {devices/lab_pin.sym} 100 140 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 100 170 0 1 {name=l5 lab=VSS}
C {devices/capa.sym} 250 140 0 0 {name=CB0 value=0.22f m=1}
C {devices/lab_pin.sym} 250 170 0 1 {name=l6 lab=VSS}
T {XC0: unit 11.0 fF,
Cu 10.7 fF on X at tt
XM0: smallest bin,
RC 35 ps at ss 1.62 V -40 C
CB0: wire and plate,
2% of the plate} 40 220 0 0 0.22 0.22 {layer=8}

N 500 -60 500 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
N 500 30 500 70 {}
N 500 70 500 110 {}
N 500 70 650 70 {}
N 650 70 650 110 {}
C {devices/lab_pin.sym} 500 70 0 0 {name=l7 lab=B1}
C {sky130_fd_pr/nfet_01v8.sym} 480 140 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 140 0 0 {name=l8 lab=TRIM1}
C {devices/lab_pin.sym} 500 140 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 500 170 0 1 {name=l10 lab=VSS}
C {devices/capa.sym} 650 140 0 0 {name=CB1 value=0.44f m=1}
C {devices/lab_pin.sym} 650 170 0 1 {name=l11 lab=VSS}
T {XC1: 2 units
XM1: smallest bin, RC 70 ps
CB1: wire and plate} 440 220 0 0 0.22 0.22 {layer=8}

N 900 -60 900 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
N 900 30 900 70 {}
N 900 70 900 110 {}
N 900 70 1050 70 {}
N 1050 70 1050 110 {}
C {devices/lab_pin.sym} 900 70 0 0 {name=l12 lab=B2}
C {sky130_fd_pr/nfet_01v8.sym} 880 140 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 140 0 0 {name=l13 lab=TRIM2}
C {devices/lab_pin.sym} 900 140 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 900 170 0 1 {name=l15 lab=VSS}
C {devices/capa.sym} 1050 140 0 0 {name=CB2 value=0.88f m=1}
C {devices/lab_pin.sym} 1050 170 0 1 {name=l16 lab=VSS}
T {XC2: 4 units
XM2: smallest bin, RC 0.14 ns,
0.22 ns at 125 C
CB2: wire and plate} 840 220 0 0 0.22 0.22 {layer=8}

N 1300 -60 1300 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C3 model=cap_mim_m3_1 W=2.2 L=2.2 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
N 1300 30 1300 70 {}
N 1300 70 1300 110 {}
N 1300 70 1450 70 {}
N 1450 70 1450 110 {}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l17 lab=B3}
C {sky130_fd_pr/nfet_01v8.sym} 1280 140 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 140 0 0 {name=l18 lab=TRIM3}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 1450 140 0 0 {name=CB3 value=1.77f m=1}
C {devices/lab_pin.sym} 1450 170 0 1 {name=l21 lab=VSS}
T {XC3: 8 units
XM3: scales with the bit from here,
RC 0.11 ns
CB3: wire and plate} 1240 220 0 0 0.22 0.22 {layer=8}

N 1700 -60 1700 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C4 model=cap_mim_m3_1 W=2.2 L=2.2 MF=16 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
N 1700 30 1700 70 {}
N 1700 70 1700 110 {}
N 1700 70 1850 70 {}
N 1850 70 1850 110 {}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l22 lab=B4}
C {sky130_fd_pr/nfet_01v8.sym} 1680 140 0 0 {name=M4 W=1.68 L=0.15 nf=1 mult=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l23 lab=TRIM4}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l25 lab=VSS}
C {devices/capa.sym} 1850 140 0 0 {name=CB4 value=3.5f m=1}
C {devices/lab_pin.sym} 1850 170 0 1 {name=l26 lab=VSS}
T {XC4: 16 units
XM4: RC 0.11 ns
CB4: wire and plate} 1640 220 0 0 0.22 0.22 {layer=8}

N 2100 -60 2100 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C5 model=cap_mim_m3_1 W=2.2 L=2.2 MF=32 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
N 2100 30 2100 70 {}
N 2100 70 2100 110 {}
N 2100 70 2250 70 {}
N 2250 70 2250 110 {}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l27 lab=B5}
C {sky130_fd_pr/nfet_01v8.sym} 2080 140 0 0 {name=M5 W=3.36 L=0.15 nf=1 mult=1 ad=0.974 as=0.974 pd=7.30 ps=7.30 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 140 0 0 {name=l28 lab=TRIM5}
C {devices/lab_pin.sym} 2100 140 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l30 lab=VSS}
C {devices/capa.sym} 2250 140 0 0 {name=CB5 value=7.1f m=1}
C {devices/lab_pin.sym} 2250 170 0 1 {name=l31 lab=VSS}
T {XC5: 32 units
XM5: RC 0.11 ns
CB5: wire and plate} 2040 220 0 0 0.22 0.22 {layer=8}

N 2500 -60 2500 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C6 model=cap_mim_m3_1 W=2.2 L=2.2 MF=64 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF mult=@MF"}
N 2500 30 2500 70 {}
N 2500 70 2500 110 {}
N 2500 70 2650 70 {}
N 2650 70 2650 110 {}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l32 lab=B6}
C {sky130_fd_pr/nfet_01v8.sym} 2480 140 0 0 {name=M6 W=6.72 L=0.15 nf=1 mult=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 140 0 0 {name=l33 lab=TRIM6}
C {devices/lab_pin.sym} 2500 140 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2500 170 0 1 {name=l35 lab=VSS}
C {devices/capa.sym} 2650 140 0 0 {name=CB6 value=14.1f m=1}
C {devices/lab_pin.sym} 2650 170 0 1 {name=l36 lab=VSS}
T {XC6: 64 units
XM6: RC 0.10 ns, no wider to
keep the off residue small
CB6: wire and plate} 2440 220 0 0 0.22 0.22 {layer=8}

T {OFF-STATE TIES} 0 420 0 0 0.5 0.5 {}
T {An off bit's bottom plate is held at X through a small PMOS. Left floating, the plate was pumped below VSS
on the first discharges and then crept back over about a microsecond, so the first periods ran up to 2.3% long.} 0 470 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=P[6:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l37 lab=TRIM6,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 320 570 0 1 {name=l38 lab=X}
C {devices/lab_pin.sym} 320 600 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 630 0 1 {name=l40 lab=B6,B5,B4,B3,B2,B1,B0}
T {XP6..XP0: carry only the plate parasitic, hvt for leakage} 500 590 0 0 0.25 0.25 {layer=8}
