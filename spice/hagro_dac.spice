* TRANSMISSION GATE
.subckt hagro_dac_tgate A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron 0.9 kohm at slow_cold, 1.6 kohm at ss 125 C
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, conducts little at V_C near 0.35 VDD
.ends hagro_dac_tgate

* 2:1 MUX, IN1 WHEN S HIGH
.subckt hagro_dac_mux2 IN0 IN1 OUT S SB VDD VSS
x0 IN0 OUT SB S VDD VSS hagro_dac_tgate
x1 IN1 OUT S SB VDD VSS hagro_dac_tgate
.ends hagro_dac_mux2

* 16:1 TREE, S0 THE LEAST SIGNIFICANT SELECT
.subckt hagro_dac_mux16 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 OUT
+ S0 S0B S1 S1B S2 S2B S3 S3B VDD VSS
xa0 IN0 IN1 a0 S0 S0B VDD VSS hagro_dac_mux2
xa1 IN2 IN3 a1 S0 S0B VDD VSS hagro_dac_mux2
xa2 IN4 IN5 a2 S0 S0B VDD VSS hagro_dac_mux2
xa3 IN6 IN7 a3 S0 S0B VDD VSS hagro_dac_mux2
xa4 IN8 IN9 a4 S0 S0B VDD VSS hagro_dac_mux2
xa5 IN10 IN11 a5 S0 S0B VDD VSS hagro_dac_mux2
xa6 IN12 IN13 a6 S0 S0B VDD VSS hagro_dac_mux2
xa7 IN14 IN15 a7 S0 S0B VDD VSS hagro_dac_mux2

xb0 a0 a1 b0 S1 S1B VDD VSS hagro_dac_mux2
xb1 a2 a3 b1 S1 S1B VDD VSS hagro_dac_mux2
xb2 a4 a5 b2 S1 S1B VDD VSS hagro_dac_mux2
xb3 a6 a7 b3 S1 S1B VDD VSS hagro_dac_mux2

xc0 b0 b1 c0 S2 S2B VDD VSS hagro_dac_mux2
xc1 b2 b3 c1 S2 S2B VDD VSS hagro_dac_mux2

xd0 c0 c1 OUT S3 S3B VDD VSS hagro_dac_mux2

ca0 a0 VSS 1f $ wire
ca1 a1 VSS 1f $ wire
ca2 a2 VSS 1f $ wire
ca3 a3 VSS 1f $ wire
ca4 a4 VSS 1f $ wire
ca5 a5 VSS 1f $ wire
ca6 a6 VSS 1f $ wire
ca7 a7 VSS 1f $ wire
cb0 b0 VSS 1.5f $ wire
cb1 b1 VSS 1.5f $ wire
cb2 b2 VSS 1.5f $ wire
cb3 b3 VSS 1.5f $ wire
cc0 c0 VSS 2f $ wire
cc1 c1 VSS 2f $ wire
.ends hagro_dac_mux16

* SLICE OF 16 UNITS WITH ITS TREE
.subckt hagro_dac_slice BOT TOP OUT S0 S0B S1 S1B S2 S2B S3 S3B VDD VSS
xr0 BOT t1 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ 26 ohm unit, 6.7 kohm in all beside the shunt, 12 um^2 for 3.4% unit mismatch
xr1 t1 t2 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr2 t2 t3 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr3 t3 t4 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr4 t4 t5 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr5 t5 t6 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr6 t6 t7 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr7 t7 t8 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr8 t8 t9 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr9 t9 t10 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr10 t10 t11 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr11 t11 t12 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr12 t12 t13 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr13 t13 t14 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr14 t14 t15 sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit
xr15 t15 TOP sky130_fd_pr__res_generic_po w=4.8 l=2.57 $ unit

xtree BOT t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 OUT
+ S0 S0B S1 S1B S2 S2B S3 S3B VDD VSS hagro_dac_mux16

ct1 t1 VSS 1f $ wire
ct2 t2 VSS 1f $ wire
ct3 t3 VSS 1f $ wire
ct4 t4 VSS 1f $ wire
ct5 t5 VSS 1f $ wire
ct6 t6 VSS 1f $ wire
ct7 t7 VSS 1f $ wire
ct8 t8 VSS 1f $ wire
ct9 t9 VSS 1f $ wire
ct10 t10 VSS 1f $ wire
ct11 t11 VSS 1f $ wire
ct12 t12 VSS 1f $ wire
ct13 t13 VSS 1f $ wire
ct14 t14 VSS 1f $ wire
ct15 t15 VSS 1f $ wire
.ends hagro_dac_slice

* SELECT LINE DRIVER
.subckt hagro_dac_inv A Y VDD VSS wn=1 wp=2.5
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set per line load
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ hvt, the l=0.15 pfet_01v8 leaks 0.2 uA/um at ff 125 C
.ends hagro_dac_inv

.subckt hagro_dac VDD VSS PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VC

* POWER-DOWN HEADER
xpdinv PD pdb VDD VSS hagro_dac_inv wn=0.42 wp=1 $ small pin load
xpdbuf pdb hdr VDD VSS hagro_dac_inv wn=1 wp=2.5 $ 0.2 pF header gate, edge not critical
xhdr top hdr VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 82 ohm at slow_cold, l=0.25 keeps ff 125 C leakage near 4 nA

* UPPER LEG
xup0 top u1 VSS sky130_fd_pr__res_high_po w=1.41 l=59.9 $ 56.4 kohm with the header puts code 0 at alpha 0.326
xup1 u1 u2 VSS sky130_fd_pr__res_high_po w=1.41 l=59.9 $ quarter of the upper leg
xup2 u2 u3 VSS sky130_fd_pr__res_high_po w=1.41 l=59.9 $ quarter of the upper leg
xup3 u3 s16 VSS sky130_fd_pr__res_high_po w=1.41 l=59.9 $ quarter of the upper leg

* TAP SEGMENT, 16 SLICES
xslice15 s15 s16 o15 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice14 s14 s15 o14 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice13 s13 s14 o13 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice12 s12 s13 o12 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice11 s11 s12 o11 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice10 s10 s11 o10 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice9 s9 s10 o9 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice8 s8 s9 o8 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice7 s7 s8 o7 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice6 s6 s7 o6 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice5 s5 s6 o5 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice4 s4 s5 o4 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice3 s3 s4 o3 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice2 s2 s3 o2 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice1 s1 s2 o1 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice
xslice0 s0 s1 o0 c0 c0b c1 c1b c2 c2b c3 c3b VDD VSS hagro_dac_slice

* SEGMENT SHUNT
* The n+ shunt carries 35% of the segment's current and raises the TC of the span from about
* 70 to 240 ppm/K. The fine range then widens most at the hot end, where the loop delay takes
* more of it, and least at the cold end, where the code step is largest. Tap units of n+
* would hang their junction on every tap.
xshunt3 s16 shunt3 VSS sky130_fd_pr__res_generic_nd w=1 l=26.2 $ 12.4 kohm of n+ across the units' 6.7 kohm
xshunt2 shunt3 shunt2 VSS sky130_fd_pr__res_generic_nd w=1 l=26.2 $ quarter of the shunt
xshunt1 shunt2 shunt1 VSS sky130_fd_pr__res_generic_nd w=1 l=26.2 $ quarter of the shunt
xshunt0 shunt1 s0 VSS sky130_fd_pr__res_generic_nd w=1 l=26.2 $ quarter of the shunt

* LOWER LEG
* The n+ share sets the temperature null. Shorten xadj for more correction at the hot end,
* then restore alpha with the upper leg.
xadj s0 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 $ 0.5 kohm, the retuning handle
xlow3 n4 n3 VSS sky130_fd_pr__res_generic_nd w=1 l=61.2 $ n+ 1422 ppm/K, leg of 29.0 kohm nulls R ln(1/alpha)
xlow2 n3 n2 VSS sky130_fd_pr__res_generic_nd w=1 l=61.2 $ quarter of the n+ leg
xlow1 n2 n1 VSS sky130_fd_pr__res_generic_nd w=1 l=61.2 $ quarter of the n+ leg
xlow0 n1 VSS VSS sky130_fd_pr__res_generic_nd w=1 l=61.2 $ quarter of the n+ leg, at VSS for low junction bias

* SLICE SELECT AND DECAP
xtree o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 VC
+ c4 c4b c5 c5b c6 c6b c7 c7b VDD VSS hagro_dac_mux16
xdec VC VSS sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 m=4 $ 7.0 pF, kT/C under 30 uV at fast_hot

* BIT BUFFERS
xbuf0b CODE0 c0b VDD VSS hagro_dac_inv wn=4 wp=18 $ 256 gates and 60 fF wire, 0.5 ns edges at slow_cold
xbuf0 c0b c0 VDD VSS hagro_dac_inv wn=4 wp=18 $ 256 gates and 60 fF wire, 0.5 ns edges at slow_cold
xbuf1b CODE1 c1b VDD VSS hagro_dac_inv wn=2.5 wp=11 $ 128 gates and 60 fF wire
xbuf1 c1b c1 VDD VSS hagro_dac_inv wn=2.5 wp=11 $ 128 gates and 60 fF wire
xbuf2b CODE2 c2b VDD VSS hagro_dac_inv wn=1.8 wp=7 $ 64 gates and 60 fF wire
xbuf2 c2b c2 VDD VSS hagro_dac_inv wn=1.8 wp=7 $ 64 gates and 60 fF wire
xbuf3b CODE3 c3b VDD VSS hagro_dac_inv wn=1.4 wp=5.5 $ 32 gates and 60 fF wire
xbuf3 c3b c3 VDD VSS hagro_dac_inv wn=1.4 wp=5.5 $ 32 gates and 60 fF wire
xbuf4b CODE4 c4b VDD VSS hagro_dac_inv wn=0.5 wp=2 $ 16 gates
xbuf4 c4b c4 VDD VSS hagro_dac_inv wn=0.5 wp=2 $ 16 gates
xbuf5b CODE5 c5b VDD VSS hagro_dac_inv wn=0.5 wp=2 $ 8 gates
xbuf5 c5b c5 VDD VSS hagro_dac_inv wn=0.5 wp=2 $ 8 gates
xbuf6b CODE6 c6b VDD VSS hagro_dac_inv wn=0.5 wp=2 $ 4 gates
xbuf6 c6b c6 VDD VSS hagro_dac_inv wn=0.5 wp=2 $ 4 gates
xbuf7b CODE7 c7b VDD VSS hagro_dac_inv wn=0.5 wp=2 $ 2 gates
xbuf7 c7b c7 VDD VSS hagro_dac_inv wn=0.5 wp=2 $ 2 gates

* WIRE LOADS
cpdb pdb VSS 2f $ wire
chdr hdr VSS 5f $ wire
ctop top VSS 3f $ wire
cu1 u1 VSS 3f $ wire
cu2 u2 VSS 3f $ wire
cu3 u3 VSS 3f $ wire
cn1 n1 VSS 3f $ wire
cn2 n2 VSS 3f $ wire
cn3 n3 VSS 3f $ wire
cn4 n4 VSS 2f $ wire
cshunt1 shunt1 VSS 2f $ wire
cshunt2 shunt2 VSS 2f $ wire
cshunt3 shunt3 VSS 2f $ wire
cs0 s0 VSS 2f $ wire
cs1 s1 VSS 2f $ wire
cs2 s2 VSS 2f $ wire
cs3 s3 VSS 2f $ wire
cs4 s4 VSS 2f $ wire
cs5 s5 VSS 2f $ wire
cs6 s6 VSS 2f $ wire
cs7 s7 VSS 2f $ wire
cs8 s8 VSS 2f $ wire
cs9 s9 VSS 2f $ wire
cs10 s10 VSS 2f $ wire
cs11 s11 VSS 2f $ wire
cs12 s12 VSS 2f $ wire
cs13 s13 VSS 2f $ wire
cs14 s14 VSS 2f $ wire
cs15 s15 VSS 2f $ wire
cs16 s16 VSS 2f $ wire
co0 o0 VSS 5f $ wire
co1 o1 VSS 5f $ wire
co2 o2 VSS 5f $ wire
co3 o3 VSS 5f $ wire
co4 o4 VSS 5f $ wire
co5 o5 VSS 5f $ wire
co6 o6 VSS 5f $ wire
co7 o7 VSS 5f $ wire
co8 o8 VSS 5f $ wire
co9 o9 VSS 5f $ wire
co10 o10 VSS 5f $ wire
co11 o11 VSS 5f $ wire
co12 o12 VSS 5f $ wire
co13 o13 VSS 5f $ wire
co14 o14 VSS 5f $ wire
co15 o15 VSS 5f $ wire
cc0 c0 VSS 60f $ wire across 16 slices
cc0b c0b VSS 60f $ wire across 16 slices
cc1 c1 VSS 60f $ wire across 16 slices
cc1b c1b VSS 60f $ wire across 16 slices
cc2 c2 VSS 60f $ wire across 16 slices
cc2b c2b VSS 60f $ wire across 16 slices
cc3 c3 VSS 60f $ wire across 16 slices
cc3b c3b VSS 60f $ wire across 16 slices
cc4 c4 VSS 10f $ wire
cc4b c4b VSS 10f $ wire
cc5 c5 VSS 10f $ wire
cc5b c5b VSS 10f $ wire
cc6 c6 VSS 10f $ wire
cc6b c6b VSS 10f $ wire
cc7 c7 VSS 10f $ wire
cc7b c7b VSS 10f $ wire
.ends hagro_dac
