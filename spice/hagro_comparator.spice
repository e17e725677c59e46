.subckt hagro_comparator VDD VSS IN REF OUT VBP VBN

* FIRST STAGE
* The pole on OUT1A and OUT1B bounds the noise bandwidth of the input pair and of the
* timing node. It sits near 90 MHz at tt and lags the ramp by about 1.7 ns.
XMT1 TAIL1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 $ 113 uA at tt, set by the input noise
XM1A OUT1A IN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=144 l=0.5 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1 $ gm/I near 14; l=0.5 keeps the gain at ff and hot
XM1B OUT1B REF TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=144 l=0.5 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1 $ matches XM1A
XR1A OUT1A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=16 $ 7.8 kohm, gain near 4.8 at an output level of 0.44 V
XR1B OUT1B VSS VSS sky130_fd_pr__res_high_po w=0.69 l=16 $ matches XR1A
XC1A OUT1A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=8 $ pole capacitor with the second pair's gates and the wiring
XC1B OUT1B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=8 $ matches XC1A

* SECOND STAGE
XMT2 TAIL2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 38 uA
XM2A OUT2A OUT1A TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ near weak inversion, 11 nV/rtHz at its input
XM2B OUT2B OUT1B TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ matches XM2A
XR2A OUT2A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=38 $ 18 kohm, gain near 4, pole near 450 MHz
XR2B OUT2B VSS VSS sky130_fd_pr__res_high_po w=0.69 l=38 $ matches XR2A

* OUTPUT STAGE
* OUT3 is the only high-gain node, so XM4's threshold needs no match to the mirror: an error
* of 0.1 V there is below 0.1 mV at IN. XM4's pull-up flows only after a trip.
XMT3 TAIL3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 $ 28 uA, slews OUT3 with its wiring
XM3A MIRROR OUT2B TAIL3 TAIL3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, OUT3 charges fast
XM3B OUT3 OUT2A TAIL3 TAIL3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM3A
XMNA MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vgs leaves the pair 0.3 V
XMNB OUT3 MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMNA
XMT4 OUT4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.7 uA pull-up, OUT4 back high within 2 ns
XM4 OUT4 OUT3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against XMT4, switches low in OUT3's swing

* BIAS DETECT
XMD1 UNBIASED VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit
XMD2 UNBIASED VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up near 0.5 uA
XME1 BIASED UNBIASED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XME2 BIASED UNBIASED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMH1 OUT3 UNBIASED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds OUT3 low while unbiased
XMH2 OUT4 BIASED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds OUT4 high, so OUT low

* OUTPUT BUFFER
XMO1 OUT OUT4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch input
XMO2 OUT OUT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the latch input
.ends hagro_comparator
