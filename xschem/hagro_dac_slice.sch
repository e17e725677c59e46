v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SLICE OF 16 UNITS WITH ITS TREE} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -150 0 0 {name=p1 lab=BOT}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=TOP}
C {devices/iopin.sym} -400 -90 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -380 -60 0 0 {name=p4 lab=S0}
C {devices/ipin.sym} -380 -30 0 0 {name=p5 lab=S0B}
C {devices/ipin.sym} -380 0 0 0 {name=p6 lab=S1}
C {devices/ipin.sym} -380 30 0 0 {name=p7 lab=S1B}
C {devices/ipin.sym} -380 60 0 0 {name=p8 lab=S2}
C {devices/ipin.sym} -380 90 0 0 {name=p9 lab=S2B}
C {devices/ipin.sym} -380 120 0 0 {name=p10 lab=S3}
C {devices/ipin.sym} -380 150 0 0 {name=p11 lab=S3B}
C {devices/iopin.sym} -400 180 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 210 0 0 {name=p13 lab=VSS}

T {UNIT STRING} 100 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 200 0 0 0 {name=r[15:0] W=4.8 L=2.57 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=TOP,t[15:1]}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=t[15:1],BOT}
T {26 ohm unit, 6.7 kohm in all
beside the shunt, 12 um^2
for 3.4% unit mismatch} 100 80 0 0 0.25 0.25 {layer=8}
C {devices/capa.sym} 500 0 0 0 {name=ct[15:1] value=1f m=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l3 lab=t[15:1]}
C {devices/lab_pin.sym} 500 30 0 1 {name=l4 lab=VSS}
T {wire} 560 40 0 0 0.25 0.25 {layer=8}

T {TAP TREE} 760 -260 0 0 0.3 0.3 {}
C {hagro_dac_mux16.sym} 900 0 0 0 {name=xtree}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l5 lab=BOT}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l6 lab=t[1]}
C {devices/lab_pin.sym} 800 -110 0 0 {name=l7 lab=t[2]}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l8 lab=t[3]}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l9 lab=t[4]}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l10 lab=t[5]}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=t[6]}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l12 lab=t[7]}
C {devices/lab_pin.sym} 800 10 0 0 {name=l13 lab=t[8]}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=t[9]}
C {devices/lab_pin.sym} 800 50 0 0 {name=l15 lab=t[10]}
C {devices/lab_pin.sym} 800 70 0 0 {name=l16 lab=t[11]}
C {devices/lab_pin.sym} 800 90 0 0 {name=l17 lab=t[12]}
C {devices/lab_pin.sym} 800 110 0 0 {name=l18 lab=t[13]}
C {devices/lab_pin.sym} 800 130 0 0 {name=l19 lab=t[14]}
C {devices/lab_pin.sym} 800 150 0 0 {name=l20 lab=t[15]}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 900 -190 1 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 830 190 3 0 {name=l24 lab=S0}
C {devices/lab_pin.sym} 850 190 3 0 {name=l25 lab=S0B}
C {devices/lab_pin.sym} 870 190 3 0 {name=l26 lab=S1}
C {devices/lab_pin.sym} 890 190 3 0 {name=l27 lab=S1B}
C {devices/lab_pin.sym} 910 190 3 0 {name=l28 lab=S2}
C {devices/lab_pin.sym} 930 190 3 0 {name=l29 lab=S2B}
C {devices/lab_pin.sym} 950 190 3 0 {name=l30 lab=S3}
C {devices/lab_pin.sym} 970 190 3 0 {name=l31 lab=S3B}
