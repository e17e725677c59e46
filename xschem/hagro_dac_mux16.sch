v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16:1 TREE, S0 THE LEAST SIGNIFICANT SELECT} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -700 -150 0 0 {name=p1 lab=IN0}
C {devices/iopin.sym} -700 -130 0 0 {name=p2 lab=IN1}
C {devices/iopin.sym} -700 -110 0 0 {name=p3 lab=IN2}
C {devices/iopin.sym} -700 -90 0 0 {name=p4 lab=IN3}
C {devices/iopin.sym} -700 -70 0 0 {name=p5 lab=IN4}
C {devices/iopin.sym} -700 -50 0 0 {name=p6 lab=IN5}
C {devices/iopin.sym} -700 -30 0 0 {name=p7 lab=IN6}
C {devices/iopin.sym} -700 -10 0 0 {name=p8 lab=IN7}
C {devices/iopin.sym} -700 10 0 0 {name=p9 lab=IN8}
C {devices/iopin.sym} -700 30 0 0 {name=p10 lab=IN9}
C {devices/iopin.sym} -700 50 0 0 {name=p11 lab=IN10}
C {devices/iopin.sym} -700 70 0 0 {name=p12 lab=IN11}
C {devices/iopin.sym} -700 90 0 0 {name=p13 lab=IN12}
C {devices/iopin.sym} -700 110 0 0 {name=p14 lab=IN13}
C {devices/iopin.sym} -700 130 0 0 {name=p15 lab=IN14}
C {devices/iopin.sym} -700 150 0 0 {name=p16 lab=IN15}
C {devices/iopin.sym} -700 190 0 0 {name=p17 lab=OUT}
C {devices/ipin.sym} -680 230 0 0 {name=p18 lab=S0}
C {devices/ipin.sym} -680 250 0 0 {name=p19 lab=S0B}
C {devices/ipin.sym} -680 270 0 0 {name=p20 lab=S1}
C {devices/ipin.sym} -680 290 0 0 {name=p21 lab=S1B}
C {devices/ipin.sym} -680 310 0 0 {name=p22 lab=S2}
C {devices/ipin.sym} -680 330 0 0 {name=p23 lab=S2B}
C {devices/ipin.sym} -680 350 0 0 {name=p24 lab=S3}
C {devices/ipin.sym} -680 370 0 0 {name=p25 lab=S3B}
C {devices/iopin.sym} -700 410 0 0 {name=p26 lab=VDD}
C {devices/iopin.sym} -700 430 0 0 {name=p27 lab=VSS}

T {LEVEL A, PAIRS OF TAPS} 60 -120 0 0 0.3 0.3 {}
C {hagro_dac_mux2.sym} 300 0 0 0 {name=xa[7:0]}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l1 lab=IN14,IN12,IN10,IN8,IN6,IN4,IN2,IN0}
C {devices/lab_pin.sym} 240 20 0 0 {name=l2 lab=IN15,IN13,IN11,IN9,IN7,IN5,IN3,IN1}
C {devices/lab_pin.sym} 360 0 0 1 {name=l3 lab=a[7:0]}
C {devices/lab_pin.sym} 280 70 3 0 {name=l4 lab=S0}
C {devices/lab_pin.sym} 300 70 3 0 {name=l5 lab=S0B}
C {devices/lab_pin.sym} 320 70 3 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 300 -70 1 0 {name=l7 lab=VDD}

T {LEVEL B} 640 -120 0 0 0.3 0.3 {}
C {hagro_dac_mux2.sym} 800 0 0 0 {name=xb[3:0]}
C {devices/lab_pin.sym} 740 -20 0 0 {name=l8 lab=a[6],a[4],a[2],a[0]}
C {devices/lab_pin.sym} 740 20 0 0 {name=l9 lab=a[7],a[5],a[3],a[1]}
C {devices/lab_pin.sym} 860 0 0 1 {name=l10 lab=b[3:0]}
C {devices/lab_pin.sym} 780 70 3 0 {name=l11 lab=S1}
C {devices/lab_pin.sym} 800 70 3 0 {name=l12 lab=S1B}
C {devices/lab_pin.sym} 820 70 3 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 800 -70 1 0 {name=l14 lab=VDD}

T {LEVEL C} 1040 -120 0 0 0.3 0.3 {}
C {hagro_dac_mux2.sym} 1200 0 0 0 {name=xc[1:0]}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l15 lab=b[2],b[0]}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l16 lab=b[3],b[1]}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l17 lab=c[1:0]}
C {devices/lab_pin.sym} 1180 70 3 0 {name=l18 lab=S2}
C {devices/lab_pin.sym} 1200 70 3 0 {name=l19 lab=S2B}
C {devices/lab_pin.sym} 1220 70 3 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1200 -70 1 0 {name=l21 lab=VDD}

T {LEVEL D} 1440 -120 0 0 0.3 0.3 {}
C {hagro_dac_mux2.sym} 1600 0 0 0 {name=xd0}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l22 lab=c[0]}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l23 lab=c[1]}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l24 lab=OUT}
C {devices/lab_pin.sym} 1580 70 3 0 {name=l25 lab=S3}
C {devices/lab_pin.sym} 1600 70 3 0 {name=l26 lab=S3B}
C {devices/lab_pin.sym} 1620 70 3 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1600 -70 1 0 {name=l28 lab=VDD}

T {WIRE LOADS} 60 340 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 450 0 0 {name=ca[7:0] value=1f m=1}
C {devices/lab_pin.sym} 400 420 0 1 {name=l29 lab=a[7:0]}
C {devices/lab_pin.sym} 400 480 0 1 {name=l30 lab=VSS}
C {devices/capa.sym} 800 450 0 0 {name=cb[3:0] value=1.5f m=1}
C {devices/lab_pin.sym} 800 420 0 1 {name=l31 lab=b[3:0]}
C {devices/lab_pin.sym} 800 480 0 1 {name=l32 lab=VSS}
C {devices/capa.sym} 1200 450 0 0 {name=cc[1:0] value=2f m=1}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l33 lab=c[1:0]}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l34 lab=VSS}
