v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IN1 when S is high} 100 -140 0 0 0.3 0.3 {layer=8}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=IN0}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=IN1}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -180 -10 0 0 {name=p4 lab=S}
C {devices/ipin.sym} -180 20 0 0 {name=p5 lab=SB}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 80 0 0 {name=p7 lab=VSS}
C {hagro_dac_tgate.sym} 200 0 0 0 {name=x0}
C {devices/lab_pin.sym} 140 0 0 0 {name=l1 lab=IN0}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l2 lab=SB}
C {devices/lab_pin.sym} 180 50 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 220 50 0 1 {name=l5 lab=VSS}
C {hagro_dac_tgate.sym} 200 200 0 0 {name=x1}
C {devices/lab_pin.sym} 140 200 0 0 {name=l6 lab=IN1}
C {devices/lab_pin.sym} 180 150 0 0 {name=l7 lab=S}
C {devices/lab_pin.sym} 180 250 0 0 {name=l8 lab=SB}
C {devices/lab_pin.sym} 220 150 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 250 0 1 {name=l10 lab=VSS}
N 260 0 320 0 {}
N 320 0 320 100 {}
N 320 100 320 200 {}
N 260 200 320 200 {}
N 320 100 380 100 {}
C {devices/lab_pin.sym} 380 100 0 1 {name=l11 lab=OUT}
