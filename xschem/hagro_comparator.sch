v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -140 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 0 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -380 30 0 0 {name=p4 lab=REF}
C {devices/opin.sym} -400 60 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -380 90 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -380 120 0 0 {name=p7 lab=VBN}

T {FIRST STAGE} 0 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MT1 W=4 L=1 nf=1 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 0 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 270 0 0 1 {name=l3 lab=VDD}
N 270 30 270 70 {}
N 120 70 270 70 {}
N 270 70 420 70 {}
N 120 70 120 110 {}
N 420 70 420 110 {}
C {devices/lab_pin.sym} 270 70 0 1 {name=l4 lab=TAIL1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 140 0 0 {name=M1A W=144 L=0.5 nf=12 mult=1 ad=20.88 as=24.36 pd=147.5 ps=172.1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 140 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 120 140 0 1 {name=l6 lab=TAIL1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 140 0 0 {name=M1B W=144 L=0.5 nf=12 mult=1 ad=20.88 as=24.36 pd=147.5 ps=172.1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 140 0 0 {name=l7 lab=REF}
C {devices/lab_pin.sym} 420 140 0 1 {name=l8 lab=TAIL1}
N 120 170 120 200 {}
N 120 200 120 230 {}
N 120 200 260 200 {}
N 260 200 260 230 {}
C {devices/lab_pin.sym} 120 200 0 0 {name=l9 lab=OUT1A}
C {sky130_fd_pr/res_high_po.sym} 120 260 0 0 {name=R1A W=0.69 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 260 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 120 290 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 260 0 0 {name=C1A model=cap_mim_m3_1 W=10 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 290 0 0 {name=l12 lab=VSS}
N 420 170 420 200 {}
N 420 200 420 230 {}
N 420 200 560 200 {}
N 560 200 560 230 {}
C {devices/lab_pin.sym} 420 200 0 0 {name=l13 lab=OUT1B}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=R1B W=0.69 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 260 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 290 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 260 0 0 {name=C1B model=cap_mim_m3_1 W=10 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 290 0 0 {name=l16 lab=VSS}
T {The pole on OUT1A and OUT1B bounds the noise bandwidth of the input pair
and of the timing node. It sits near 90 MHz at tt and lags the ramp by about 1.7 ns.
XMT1: 113 uA at tt, set by the input noise
XM1A, XM1B: gm/I near 14, l=0.5 keeps the gain at ff and hot
XR1A, XR1B: 7.8 kohm, gain near 4.8 at an output level of 0.44 V
XC1A, XC1B: pole capacitor with the second pair's gates and the wiring} 0 360 0 0 0.25 0.25 {layer=8}

T {SECOND STAGE} 800 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=MT2 W=4 L=1 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l19 lab=VDD}
N 1070 30 1070 70 {}
N 920 70 1070 70 {}
N 1070 70 1220 70 {}
N 920 70 920 110 {}
N 1220 70 1220 110 {}
C {devices/lab_pin.sym} 1070 70 0 1 {name=l20 lab=TAIL2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 140 0 0 {name=M2A W=64 L=0.5 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 140 0 0 {name=l21 lab=OUT1A}
C {devices/lab_pin.sym} 920 140 0 1 {name=l22 lab=TAIL2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 140 0 0 {name=M2B W=64 L=0.5 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l23 lab=OUT1B}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l24 lab=TAIL2}
N 920 170 920 200 {}
N 920 200 920 230 {}
C {devices/lab_pin.sym} 920 200 0 0 {name=l25 lab=OUT2A}
C {sky130_fd_pr/res_high_po.sym} 920 260 0 0 {name=R2A W=0.69 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 260 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 920 290 0 1 {name=l27 lab=VSS}
N 1220 170 1220 200 {}
N 1220 200 1220 230 {}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l28 lab=OUT2B}
C {sky130_fd_pr/res_high_po.sym} 1220 260 0 0 {name=R2B W=0.69 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l30 lab=VSS}
T {XMT2: 38 uA
XM2A, XM2B: near weak inversion, 11 nV/rtHz at its input
XR2A, XR2B: 18 kohm, gain near 4, pole near 450 MHz} 800 360 0 0 0.25 0.25 {layer=8}

T {OUTPUT STAGE} 1600 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 0 0 0 {name=MT3 W=4 L=1 nf=1 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l31 lab=VBP}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1870 0 0 1 {name=l33 lab=VDD}
N 1870 30 1870 70 {}
N 1720 70 1870 70 {}
N 1870 70 2020 70 {}
N 1720 70 1720 110 {}
N 2020 70 2020 110 {}
C {devices/lab_pin.sym} 1870 70 0 1 {name=l34 lab=TAIL3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 140 0 0 {name=M3A W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l35 lab=OUT2B}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l36 lab=TAIL3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 140 0 0 {name=M3B W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 140 0 0 {name=l37 lab=OUT2A}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l38 lab=TAIL3}
N 1720 170 1720 200 {}
N 1720 200 1720 230 {}
N 1680 260 1660 260 {}
N 1660 260 1660 200 {}
N 1660 200 1720 200 {}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l39 lab=MIRROR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 0 {name=MNA W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l41 lab=VSS}
N 2020 170 2020 200 {}
N 2020 200 2020 230 {}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l42 lab=OUT3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 260 0 0 {name=MNB W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l43 lab=MIRROR}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MT4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l48 lab=VDD}
N 2420 30 2420 70 {}
N 2420 70 2420 110 {}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l49 lab=OUT4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 140 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 140 0 0 {name=l50 lab=OUT3}
C {devices/lab_pin.sym} 2420 140 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l52 lab=VSS}
T {OUT3 is the only high-gain node, so XM4's threshold needs no match to the mirror.
An error of 0.1 V there is below 0.1 mV at IN. XM4's pull-up flows only after a trip.
XMT3: 28 uA, slews OUT3 with its wiring
XM3A, XM3B: small, OUT3 charges fast
XMNA, XMNB: low Vgs leaves the pair 0.3 V
XMT4: 4.7 uA pull-up, OUT4 back high within 2 ns
XM4: strong against XMT4, switches low in OUT3's swing} 1600 360 0 0 0.25 0.25 {layer=8}

T {OUTPUT BUFFER} 2640 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MO1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 140 0 0 {name=MO2 W=0.84 L=0.15 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l56 lab=VSS}
N 2680 0 2660 0 {}
N 2660 0 2660 70 {}
N 2660 70 2660 140 {}
N 2660 140 2680 140 {}
N 2640 70 2660 70 {}
C {devices/lab_pin.sym} 2640 70 0 0 {name=l57 lab=OUT4}
N 2720 30 2720 70 {}
N 2720 70 2720 110 {}
N 2720 70 2780 70 {}
C {devices/lab_pin.sym} 2780 70 0 1 {name=l58 lab=OUT}
T {XMO1, XMO2: drive the latch input} 2640 220 0 0 0.25 0.25 {layer=8}

T {BIAS DETECT} 1600 500 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=MD2 W=0.42 L=20 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l61 lab=VDD}
N 1720 650 1720 690 {}
N 1720 690 1720 730 {}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l62 lab=UNBIASED}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=MD1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l63 lab=VBN}
C {devices/lab_pin.sym} 1720 760 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1720 790 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 620 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 590 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2020 620 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=ME2 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l69 lab=VSS}
N 1980 620 1960 620 {}
N 1960 620 1960 690 {}
N 1960 690 1960 760 {}
N 1960 760 1980 760 {}
N 1940 690 1960 690 {}
C {devices/lab_pin.sym} 1940 690 0 0 {name=l70 lab=UNBIASED}
N 2020 650 2020 690 {}
N 2020 690 2020 730 {}
N 2020 690 2080 690 {}
C {devices/lab_pin.sym} 2080 690 0 1 {name=l71 lab=BIASED}
C {sky130_fd_pr/pfet_01v8.sym} 2400 620 0 0 {name=MH2 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 620 0 0 {name=l72 lab=BIASED}
C {devices/lab_pin.sym} 2420 590 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l75 lab=OUT4}
C {sky130_fd_pr/nfet_01v8.sym} 2400 760 0 0 {name=MH1 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 760 0 0 {name=l76 lab=UNBIASED}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l77 lab=OUT3}
C {devices/lab_pin.sym} 2420 760 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2420 790 0 1 {name=l79 lab=VSS}
T {XMD1: one bias unit
XMD2: weak pull-up near 0.5 uA
XME1, XME2: minimum inverter
XMH1: holds OUT3 low while unbiased
XMH2: holds OUT4 high, so OUT low} 1600 840 0 0 0.25 0.25 {layer=8}
