v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -140 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 0 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} -400 30 0 0 {name=p4 lab=X1}
C {devices/iopin.sym} -400 60 0 0 {name=p5 lab=X2}
C {devices/ipin.sym} -380 90 0 0 {name=p6 lab=TRIP1}
C {devices/ipin.sym} -380 120 0 0 {name=p7 lab=TRIP2}
C {devices/opin.sym} -400 150 0 0 {name=p8 lab=CLK}

T {TIMING CELL 1} 0 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 0 0 0 {name=MR1 W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=ph1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l3 lab=VDD}
N 120 30 120 70 {}
N 120 70 300 70 {}
N 300 70 300 100 {}
N 300 70 500 70 {}
N 500 70 500 100 {}
N 500 70 700 70 {}
N 700 70 700 100 {}
C {devices/lab_pin.sym} 120 70 0 0 {name=l4 lab=X1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 130 0 0 {name=R1A L=33.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 130 0 0 {name=l5 lab=VSS}
N 300 160 300 180 {}
N 300 180 300 200 {}
C {devices/lab_pin.sym} 300 180 0 1 {name=l6 lab=m1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 230 0 0 {name=R1B L=33.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 230 0 0 {name=l7 lab=VSS}
N 300 260 300 280 {}
N 300 280 300 300 {}
C {devices/lab_pin.sym} 300 280 0 1 {name=l8 lab=bot1}
C {sky130_fd_pr/nfet_01v8.sym} 280 330 0 0 {name=ME1 W=14 L=0.15 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 330 0 0 {name=l9 lab=ph1}
C {devices/lab_pin.sym} 300 330 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 300 360 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 130 0 0 {name=C1A model=cap_mim_m3_1 W=14.07 L=14.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 160 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 130 0 0 {name=C1B model=cap_mim_m3_1 W=14.07 L=14.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 160 0 0 {name=l13 lab=VSS}
T {XMR1: within 1 mV of VDD 2.9 ns after a trip at tt, hvt for leakage into X
XR1A, XR1B: halves of 15.9 kohm at 27 C, width set by the DAC's TC null
XC1A, XC1B: halves of 809 fF fixed, C0 0.89 pF with parasitics
XME1: Ron 53 ohm at ss 1.62 V -40 C, 83 ohm (0.5% of R) at ss 1.62 V 125 C} 0 420 0 0 0.25 0.25 {layer=8}

T {TIMING CELL 2} 1100 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MR2 W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ph2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
N 1220 30 1220 70 {}
N 1220 70 1400 70 {}
N 1400 70 1400 100 {}
N 1400 70 1600 70 {}
N 1600 70 1600 100 {}
N 1600 70 1800 70 {}
N 1800 70 1800 100 {}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l17 lab=X2}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 130 0 0 {name=R2A L=33.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l18 lab=VSS}
N 1400 160 1400 180 {}
N 1400 180 1400 200 {}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l19 lab=m2}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 230 0 0 {name=R2B L=33.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l20 lab=VSS}
N 1400 260 1400 280 {}
N 1400 280 1400 300 {}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l21 lab=bot2}
C {sky130_fd_pr/nfet_01v8.sym} 1380 330 0 0 {name=ME2 W=14 L=0.15 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l22 lab=ph2}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1400 360 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 130 0 0 {name=C2A model=cap_mim_m3_1 W=14.07 L=14.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 160 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 130 0 0 {name=C2B model=cap_mim_m3_1 W=14.07 L=14.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 160 0 0 {name=l26 lab=VSS}
T {every device as in cell 1} 1100 420 0 0 0.25 0.25 {layer=8}

T {SR LATCH} 0 620 0 0 0.5 0.5 {}
T {The spare input of the q gate is tied low so that both gates see
the same stack and load, which keeps the two half periods equal.} 0 660 0 0 0.25 0.25 {layer=8}
C {hagro_halfcells_nor3.sym} 200 800 0 0 {name=XNQ}
C {devices/lab_pin.sym} 140 780 0 0 {name=l27 lab=TRIP1}
C {devices/lab_pin.sym} 140 800 0 0 {name=l28 lab=qb}
C {devices/lab_pin.sym} 140 820 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 260 800 0 1 {name=l30 lab=q}
C {devices/lab_pin.sym} 200 750 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 200 850 0 1 {name=l32 lab=VSS}
C {hagro_halfcells_nor3.sym} 200 1000 0 0 {name=XNQB}
C {devices/lab_pin.sym} 140 980 0 0 {name=l33 lab=TRIP2}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l34 lab=q}
C {devices/lab_pin.sym} 140 1020 0 0 {name=l35 lab=PD}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l36 lab=qb}
C {devices/lab_pin.sym} 200 950 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 200 1050 0 1 {name=l38 lab=VSS}

T {PHASE DRIVERS} 500 620 0 0 0.5 0.5 {}
C {hagro_halfcells_nand2.sym} 600 800 0 0 {name=XNA1}
C {devices/lab_pin.sym} 540 780 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 540 820 0 0 {name=l40 lab=pdb}
C {devices/lab_pin.sym} 600 750 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 600 850 0 1 {name=l42 lab=VSS}
N 660 800 700 800 {}
N 700 800 800 800 {}
C {devices/lab_pin.sym} 700 800 0 1 {name=l43 lab=ph1b}
C {hagro_halfcells_inv.sym} 860 800 0 0 {name=XDR1 wn=4 wp=12}
C {devices/lab_pin.sym} 860 760 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 860 840 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l46 lab=ph1}
T {XDR1: TRIP to phase 0.34 ns at tt into both switch gates} 540 870 0 0 0.22 0.22 {layer=8}
C {hagro_halfcells_nand2.sym} 600 1000 0 0 {name=XNA2}
C {devices/lab_pin.sym} 540 980 0 0 {name=l47 lab=qb}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l48 lab=pdb}
C {devices/lab_pin.sym} 600 950 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 600 1050 0 1 {name=l50 lab=VSS}
N 660 1000 700 1000 {}
N 700 1000 800 1000 {}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l51 lab=ph2b}
C {hagro_halfcells_inv.sym} 860 1000 0 0 {name=XDR2 wn=4 wp=12}
C {devices/lab_pin.sym} 860 960 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l54 lab=ph2}
T {XDR2: as ph1} 540 1070 0 0 0.22 0.22 {layer=8}
C {hagro_halfcells_inv.sym} 600 1200 0 0 {name=XPDI wn=0.42 wp=0.84}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l55 lab=PD}
C {devices/lab_pin.sym} 600 1160 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 600 1240 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l58 lab=pdb}
T {XPDI: static} 540 1260 0 0 0.22 0.22 {layer=8}

T {CLK BUFFER} 1100 620 0 0 0.5 0.5 {}
C {hagro_halfcells_inv.sym} 1200 800 0 0 {name=XCK1 wn=0.42 wp=1}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l59 lab=q}
C {devices/lab_pin.sym} 1200 760 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1200 840 0 1 {name=l61 lab=VSS}
N 1260 800 1300 800 {}
N 1300 800 1400 800 {}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l62 lab=clkb}
C {hagro_halfcells_inv.sym} 1460 800 0 0 {name=XCK2 wn=1.5 wp=3}
C {devices/lab_pin.sym} 1460 760 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1460 840 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l65 lab=CLK}
T {XCK1: light load on q
XCK2: 50 fF of logic} 1140 870 0 0 0.22 0.22 {layer=8}

T {DUMMY CLK BUFFER ON QB} 1100 920 0 0 0.5 0.5 {}
C {hagro_halfcells_inv.sym} 1200 1000 0 0 {name=XDM1 wn=0.42 wp=1}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 1200 960 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1200 1040 0 1 {name=l68 lab=VSS}
N 1260 1000 1300 1000 {}
N 1300 1000 1400 1000 {}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l69 lab=dummyb}
C {hagro_halfcells_inv.sym} 1460 1000 0 0 {name=XDM2 wn=1.5 wp=3}
C {devices/lab_pin.sym} 1460 960 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1460 1040 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l72 lab=dummy}
T {XDM1, XDM2: as the CLK buffer} 1140 1070 0 0 0.22 0.22 {layer=8}

T {GATES} 1100 1140 0 0 0.5 0.5 {}
T {hvt PMOS widths from 3.5 to 6 um are avoided. At ff and -40 C the kit's bins
there give as little as half the drive per micron of their neighbours.} 1100 1190 0 0 0.25 0.25 {layer=8}
