v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -660 -640 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -530 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -580 -500 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -580 -470 0 0 {name=p4 lab=CODE0}
C {devices/ipin.sym} -580 -440 0 0 {name=p5 lab=CODE1}
C {devices/ipin.sym} -580 -410 0 0 {name=p6 lab=CODE2}
C {devices/ipin.sym} -580 -380 0 0 {name=p7 lab=CODE3}
C {devices/ipin.sym} -580 -350 0 0 {name=p8 lab=CODE4}
C {devices/ipin.sym} -580 -320 0 0 {name=p9 lab=CODE5}
C {devices/ipin.sym} -580 -290 0 0 {name=p10 lab=CODE6}
C {devices/ipin.sym} -580 -260 0 0 {name=p11 lab=CODE7}
C {devices/opin.sym} -600 -230 0 0 {name=p12 lab=VC}

T {POWER-DOWN HEADER} 0 -640 0 0 0.5 0.5 {}
C {hagro_dac_inv.sym} 100 -500 0 0 {name=xpdinv wn=0.42 wp=1}
C {devices/lab_pin.sym} 40 -500 0 0 {name=l1 lab=PD}
C {devices/lab_pin.sym} 100 -540 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 100 -460 0 1 {name=l3 lab=VSS}
N 160 -500 200 -500 {}
N 200 -500 240 -500 {}
C {devices/lab_pin.sym} 200 -500 0 1 {name=l4 lab=pdb}
C {hagro_dac_inv.sym} 300 -500 0 0 {name=xpdbuf wn=1 wp=2.5}
C {devices/lab_pin.sym} 300 -540 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 300 -460 0 1 {name=l6 lab=VSS}
N 360 -500 420 -500 {}
N 420 -500 480 -500 {}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l7 lab=hdr}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=hdr W=10 L=0.25 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l9 lab=VDD}
T {xpdinv: small pin load
xpdbuf: 0.2 pF header gate, edge not critical
xhdr: 82 ohm at slow_cold, l=0.25 keeps ff 125 C leakage near 4 nA} 0 -420 0 0 0.22 0.22 {layer=8}

T {UPPER LEG} 560 -320 0 0 0.3 0.3 {}
N 520 -470 520 -440 {}
N 520 -440 520 -410 {}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l10 lab=top}
C {sky130_fd_pr/res_high_po.sym} 520 -380 0 0 {name=up0 W=1.41 L=59.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l11 lab=VSS}
N 520 -350 520 -330 {}
N 520 -330 520 -310 {}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l12 lab=u1}
C {sky130_fd_pr/res_high_po.sym} 520 -280 0 0 {name=up1 W=1.41 L=59.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l13 lab=VSS}
N 520 -250 520 -230 {}
N 520 -230 520 -210 {}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l14 lab=u2}
C {sky130_fd_pr/res_high_po.sym} 520 -180 0 0 {name=up2 W=1.41 L=59.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l15 lab=VSS}
N 520 -150 520 -130 {}
N 520 -130 520 -110 {}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l16 lab=u3}
C {sky130_fd_pr/res_high_po.sym} 520 -80 0 0 {name=up3 W=1.41 L=59.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l17 lab=VSS}
N 520 -50 520 -20 {}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l18 lab=s[16]}
T {xup0: 56.4 kohm with the header
puts code 0 at alpha 0.326
xup1..xup3: quarters of the upper leg} 640 -280 0 0 0.22 0.22 {layer=8}

T {TAP SEGMENT, 16 SLICES} 840 -160 0 0 0.3 0.3 {}
C {hagro_dac_slice.sym} 1000 0 0 0 {name=xslice[15:0]}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l19 lab=s[16:1]}
C {devices/lab_pin.sym} 900 60 0 0 {name=l20 lab=s[15:0]}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l21 lab=o[15:0]}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1000 -100 1 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 930 100 3 0 {name=l24 lab=c0}
C {devices/lab_pin.sym} 950 100 3 0 {name=l25 lab=c0b}
C {devices/lab_pin.sym} 970 100 3 0 {name=l26 lab=c1}
C {devices/lab_pin.sym} 990 100 3 0 {name=l27 lab=c1b}
C {devices/lab_pin.sym} 1010 100 3 0 {name=l28 lab=c2}
C {devices/lab_pin.sym} 1030 100 3 0 {name=l29 lab=c2b}
C {devices/lab_pin.sym} 1050 100 3 0 {name=l30 lab=c3}
C {devices/lab_pin.sym} 1070 100 3 0 {name=l31 lab=c3b}

T {SEGMENT SHUNT} 1200 -640 0 0 0.3 0.3 {}
T {The n+ shunt carries 35% of the segment's current and raises the
TC of the span from about 70 to 240 ppm/K. The fine range then
widens most at the hot end, where the loop delay takes more of it,
and least at the cold end, where the code step is largest. Tap units
of n+ would hang their junction on every tap.} 1360 -600 0 0 0.22 0.22 {layer=8}
C {devices/lab_pin.sym} 1240 -600 0 1 {name=l130 lab=s[16]}
C {sky130_fd_pr/res_generic_nd.sym} 1240 -570 0 0 {name=shunt3 W=1 L=26.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l131 lab=VSS}
N 1240 -540 1240 -520 {}
N 1240 -520 1240 -500 {}
C {devices/lab_pin.sym} 1240 -520 0 0 {name=l132 lab=shunt3}
C {sky130_fd_pr/res_generic_nd.sym} 1240 -470 0 0 {name=shunt2 W=1 L=26.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l133 lab=VSS}
N 1240 -440 1240 -420 {}
N 1240 -420 1240 -400 {}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l134 lab=shunt2}
C {sky130_fd_pr/res_generic_nd.sym} 1240 -370 0 0 {name=shunt1 W=1 L=26.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l135 lab=VSS}
N 1240 -340 1240 -320 {}
N 1240 -320 1240 -300 {}
C {devices/lab_pin.sym} 1240 -320 0 0 {name=l136 lab=shunt1}
C {sky130_fd_pr/res_generic_nd.sym} 1240 -270 0 0 {name=shunt0 W=1 L=26.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1240 -240 0 1 {name=l138 lab=s[0]}
T {xshunt3: 12.4 kohm of n+ across the units' 6.7 kohm
xshunt2..xshunt0: quarters of the shunt} 1360 -460 0 0 0.22 0.22 {layer=8}

T {LOWER LEG} 560 140 0 0 0.3 0.3 {}
T {The n+ share sets the temperature null. Shorten xadj for more
correction at the hot end, then restore alpha with the upper leg.} 640 180 0 0 0.22 0.22 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=adj W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l32 lab=s[0]}
C {devices/lab_pin.sym} 500 200 0 0 {name=l33 lab=VSS}
N 520 230 520 250 {}
N 520 250 520 270 {}
C {devices/lab_pin.sym} 520 250 0 0 {name=l34 lab=n4}
C {sky130_fd_pr/res_generic_nd.sym} 520 300 0 0 {name=low3 W=1 L=61.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 300 0 0 {name=l35 lab=VSS}
N 520 330 520 350 {}
N 520 350 520 370 {}
C {devices/lab_pin.sym} 520 350 0 0 {name=l36 lab=n3}
C {sky130_fd_pr/res_generic_nd.sym} 520 400 0 0 {name=low2 W=1 L=61.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 400 0 0 {name=l37 lab=VSS}
N 520 430 520 450 {}
N 520 450 520 470 {}
C {devices/lab_pin.sym} 520 450 0 0 {name=l38 lab=n2}
C {sky130_fd_pr/res_generic_nd.sym} 520 500 0 0 {name=low1 W=1 L=61.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 500 0 0 {name=l39 lab=VSS}
N 520 530 520 550 {}
N 520 550 520 570 {}
C {devices/lab_pin.sym} 520 550 0 0 {name=l40 lab=n1}
C {sky130_fd_pr/res_generic_nd.sym} 520 600 0 0 {name=low0 W=1 L=61.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 600 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 520 630 0 1 {name=l42 lab=VSS}
T {xadj: 0.5 kohm, the retuning handle
xlow3: n+ 1422 ppm/K, leg of 29.0 kohm nulls R ln(1/alpha)
xlow2, xlow1: quarters of the n+ leg
xlow0: quarter of the n+ leg, at VSS for low junction bias} 640 260 0 0 0.22 0.22 {layer=8}

T {SLICE SELECT AND DECAP} 1440 -260 0 0 0.3 0.3 {}
C {hagro_dac_mux16.sym} 1600 0 0 0 {name=xtree}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l43 lab=o[0]}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l44 lab=o[1]}
C {devices/lab_pin.sym} 1500 -110 0 0 {name=l45 lab=o[2]}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l46 lab=o[3]}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l47 lab=o[4]}
C {devices/lab_pin.sym} 1500 -50 0 0 {name=l48 lab=o[5]}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l49 lab=o[6]}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l50 lab=o[7]}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l51 lab=o[8]}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l52 lab=o[9]}
C {devices/lab_pin.sym} 1500 50 0 0 {name=l53 lab=o[10]}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l54 lab=o[11]}
C {devices/lab_pin.sym} 1500 90 0 0 {name=l55 lab=o[12]}
C {devices/lab_pin.sym} 1500 110 0 0 {name=l56 lab=o[13]}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l57 lab=o[14]}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l58 lab=o[15]}
C {devices/lab_pin.sym} 1600 -190 1 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1530 190 3 0 {name=l61 lab=c4}
C {devices/lab_pin.sym} 1550 190 3 0 {name=l62 lab=c4b}
C {devices/lab_pin.sym} 1570 190 3 0 {name=l63 lab=c5}
C {devices/lab_pin.sym} 1590 190 3 0 {name=l64 lab=c5b}
C {devices/lab_pin.sym} 1610 190 3 0 {name=l65 lab=c6}
C {devices/lab_pin.sym} 1630 190 3 0 {name=l66 lab=c6b}
C {devices/lab_pin.sym} 1650 190 3 0 {name=l67 lab=c7}
C {devices/lab_pin.sym} 1670 190 3 0 {name=l68 lab=c7b}
N 1700 0 1800 0 {}
N 1800 0 1800 30 {}
N 1800 0 1900 0 {}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l69 lab=VC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 60 0 0 {name=dec model=cap_mim_m3_1 W=29.5 L=29.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1800 90 0 1 {name=l70 lab=VSS}
T {xdec: 7.0 pF, kT/C under 30 uV at fast_hot} 1760 130 0 0 0.22 0.22 {layer=8}

T {BIT BUFFERS} 900 320 0 0 0.3 0.3 {}
C {hagro_dac_inv.sym} 1000 400 0 0 {name=xbuf0b wn=4 wp=18}
C {devices/lab_pin.sym} 940 400 0 0 {name=l71 lab=CODE0}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1000 440 0 1 {name=l73 lab=VSS}
N 1060 400 1100 400 {}
N 1100 400 1140 400 {}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l74 lab=c0b}
C {hagro_dac_inv.sym} 1200 400 0 0 {name=xbuf0 wn=4 wp=18}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1200 440 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l77 lab=c0}
T {256 gates and 60 fF wire, 0.5 ns edges at slow_cold} 1340 390 0 0 0.22 0.22 {layer=8}
C {hagro_dac_inv.sym} 1000 520 0 0 {name=xbuf1b wn=2.5 wp=11}
C {devices/lab_pin.sym} 940 520 0 0 {name=l78 lab=CODE1}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1000 560 0 1 {name=l80 lab=VSS}
N 1060 520 1100 520 {}
N 1100 520 1140 520 {}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l81 lab=c1b}
C {hagro_dac_inv.sym} 1200 520 0 0 {name=xbuf1 wn=2.5 wp=11}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1200 560 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l84 lab=c1}
T {128 gates and 60 fF wire} 1340 510 0 0 0.22 0.22 {layer=8}
C {hagro_dac_inv.sym} 1000 640 0 0 {name=xbuf2b wn=1.8 wp=7}
C {devices/lab_pin.sym} 940 640 0 0 {name=l85 lab=CODE2}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1000 680 0 1 {name=l87 lab=VSS}
N 1060 640 1100 640 {}
N 1100 640 1140 640 {}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l88 lab=c2b}
C {hagro_dac_inv.sym} 1200 640 0 0 {name=xbuf2 wn=1.8 wp=7}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1200 680 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1260 640 0 1 {name=l91 lab=c2}
T {64 gates and 60 fF wire} 1340 630 0 0 0.22 0.22 {layer=8}
C {hagro_dac_inv.sym} 1000 760 0 0 {name=xbuf3b wn=1.4 wp=5.5}
C {devices/lab_pin.sym} 940 760 0 0 {name=l92 lab=CODE3}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l94 lab=VSS}
N 1060 760 1100 760 {}
N 1100 760 1140 760 {}
C {devices/lab_pin.sym} 1100 760 0 1 {name=l95 lab=c3b}
C {hagro_dac_inv.sym} 1200 760 0 0 {name=xbuf3 wn=1.4 wp=5.5}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1200 800 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1260 760 0 1 {name=l98 lab=c3}
T {32 gates and 60 fF wire} 1340 750 0 0 0.22 0.22 {layer=8}
C {hagro_dac_inv.sym} 1000 880 0 0 {name=xbufb[7:4] wn=0.5 wp=2}
C {devices/lab_pin.sym} 940 880 0 0 {name=l99 lab=CODE7,CODE6,CODE5,CODE4}
C {devices/lab_pin.sym} 1000 840 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1000 920 0 1 {name=l101 lab=VSS}
N 1060 880 1100 880 {}
N 1100 880 1340 880 {}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l102 lab=c7b,c6b,c5b,c4b}
C {hagro_dac_inv.sym} 1400 880 0 0 {name=xbuf[7:4] wn=0.5 wp=2}
C {devices/lab_pin.sym} 1400 840 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1400 920 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1460 880 0 1 {name=l105 lab=c7,c6,c5,c4}
T {2, 4, 8 and 16 gates for bits 7 to 4} 1340 940 0 0 0.22 0.22 {layer=8}

T {WIRE LOADS} 0 1000 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 1100 0 0 {name=cpdb value=2f m=1}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l106 lab=pdb}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l107 lab=VSS}
C {devices/capa.sym} 150 1100 0 0 {name=chdr value=5f m=1}
C {devices/lab_pin.sym} 150 1070 0 1 {name=l108 lab=hdr}
C {devices/lab_pin.sym} 150 1130 0 1 {name=l109 lab=VSS}
C {devices/capa.sym} 300 1100 0 0 {name=ctop value=3f m=1}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l110 lab=top}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l111 lab=VSS}
C {devices/capa.sym} 450 1100 0 0 {name=cu[3:1] value=3f m=1}
C {devices/lab_pin.sym} 450 1070 0 1 {name=l112 lab=u3,u2,u1}
C {devices/lab_pin.sym} 450 1130 0 1 {name=l113 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=cn[3:1] value=3f m=1}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l114 lab=n3,n2,n1}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l115 lab=VSS}
C {devices/capa.sym} 750 1100 0 0 {name=cn4 value=2f m=1}
C {devices/lab_pin.sym} 750 1070 0 1 {name=l116 lab=n4}
C {devices/lab_pin.sym} 750 1130 0 1 {name=l117 lab=VSS}
C {devices/capa.sym} 1900 1100 0 0 {name=cshunt[3:1] value=2f m=1}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=l139 lab=shunt3,shunt2,shunt1}
C {devices/lab_pin.sym} 1900 1130 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 900 1100 0 0 {name=cs[16:0] value=2f m=1}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l118 lab=s[16:0]}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l119 lab=VSS}
C {devices/capa.sym} 1050 1100 0 0 {name=co[15:0] value=5f m=1}
C {devices/lab_pin.sym} 1050 1070 0 1 {name=l120 lab=o[15:0]}
C {devices/lab_pin.sym} 1050 1130 0 1 {name=l121 lab=VSS}
C {devices/capa.sym} 1200 1100 0 0 {name=cc[3:0] value=60f m=1}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l122 lab=c3,c2,c1,c0}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l123 lab=VSS}
C {devices/capa.sym} 1350 1100 0 0 {name=ccb[3:0] value=60f m=1}
C {devices/lab_pin.sym} 1350 1070 0 1 {name=l124 lab=c3b,c2b,c1b,c0b}
C {devices/lab_pin.sym} 1350 1130 0 1 {name=l125 lab=VSS}
C {devices/capa.sym} 1550 1100 0 0 {name=cc[7:4] value=10f m=1}
C {devices/lab_pin.sym} 1550 1070 0 1 {name=l126 lab=c7,c6,c5,c4}
C {devices/lab_pin.sym} 1550 1130 0 1 {name=l127 lab=VSS}
C {devices/capa.sym} 1750 1100 0 0 {name=ccb[7:4] value=10f m=1}
C {devices/lab_pin.sym} 1750 1070 0 1 {name=l128 lab=c7b,c6b,c5b,c4b}
C {devices/lab_pin.sym} 1750 1130 0 1 {name=l129 lab=VSS}
T {cc0..cc3 and cc0b..cc3b: wire across 16 slices, every other load: wire} 0 1180 0 0 0.22 0.22 {layer=8}
