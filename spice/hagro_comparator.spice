.subckt hagro_comparator VDD VSS IN REF OUT VBP VBN

* FIRST STAGE
XMT1 TAIL1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ 50 uA tail, 10 bias units
XM1A OUT1A IN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ gm/I near 13, input cap below 30 fF
XM1B OUT1B REF TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matches XM1A
XR1A OUT1A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=37 $ 18 kohm, 0.42 V output level at tt
XR1B OUT1B VSS VSS sky130_fd_pr__res_high_po w=0.69 l=37 $ matches XR1A
CT1 TAIL1 VSS 3f $ wire
C1A OUT1A VSS 3f $ wire
C1B OUT1B VSS 3f $ wire

* SECOND STAGE, FOLDED
XMT2 TAIL2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 20 uA tail
XM2A FOLDA OUT1A TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ subthreshold pair, light load on OUT1A
XM2B FOLDB OUT1B TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM2A
XMSA FOLDA VSINK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA sink, strong inversion for low noise
XMSB FOLDB VSINK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMSA
XMCA MIRROR VCAS FOLDA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, 10 uA at balance
XMCB OUT2 VCAS FOLDB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMCA
XMPA MIRRORA MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ self-cascode mirror, low Vsg keeps MIRROR above the clamp at 1.62 V
XMQA MIRROR MIRROR MIRRORA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ upper device, keeps XMPA saturated
XMPB MIRRORB MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMPA
XMQB OUT2 MIRROR MIRRORB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMQA
CT2 TAIL2 VSS 2f $ wire
CFA FOLDA VSS 2f $ wire
CFB FOLDB VSS 2f $ wire
CMI MIRROR VSS 2f $ wire
CMA MIRRORA VSS 1f $ wire
CMB MIRRORB VSS 1f $ wire
CO2 OUT2 VSS 2f $ wire

* SINK AND CASCODE BIAS
XMTS VSINK VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit
XMSD VSINK VSINK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of XMSA
XMTC VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half bias unit, 2.5 uA
XMCR VCAS VCAS FOLDREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ near cascode density
XMFR FOLDREF FOLDREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold nodes one Vgs up, tracking the clamp level
CSK VSINK VSS 2f $ wire
CCS VCAS VSS 2f $ wire
CFR FOLDREF VSS 1f $ wire

* OUTPUT CLAMP AND DETECTOR
* The clamp holds OUT2 a little below its balance level while IN is far above REF, so that the
* trip does not start from the rail. It draws from TAIL2 so that it adds no supply current.
XMTA DETECT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 10 uA load, small drain
XMAC DETECT VCAS SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, removes Miller on OUT2
XMA SENSE OUT2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the clamp level near 0.6 V
XMKL TAIL2 DETECT OUT2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate keeps OUT2 light
CDT DETECT VSS 2f $ wire
CSN SENSE VSS 1f $ wire

* BIAS DETECT
XMD1 UNBIASED VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit
XMD2 UNBIASED VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up near 0.5 uA
XME1 BIASED UNBIASED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XME2 BIASED UNBIASED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMH1 OUT2 UNBIASED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds OUT2 against the waking tail
XMH2 DETECT BIASED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum hold
CUB UNBIASED VSS 1f $ wire
CBI BIASED VSS 1f $ wire

* OUTPUT HOLD
* OUT is forced low until about 0.2 us after the bias detect flips, because the clamp loop can
* dip DETECT once while the bias overshoots after release.
XMG1 HOLD BIASED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast set in power-down
XMG2 HOLD BIASED HOLDSINK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
XMG3 HOLDSINK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.2 uA, sets the release time
XMG4 VSS HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF gate capacitor
CHD HOLD VSS 1f $ wire
CHS HOLDSINK VSS 1f $ wire

* OUTPUT BUFFER
XMO1 BUF1 DETECT VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ high threshold, early on the falling DETECT
XMO2 BUF1 DETECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMO3 BUF2 BUF1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMO4 BUF2 BUF1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall on the trip
XMO5 NORMID HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair drives 15 fF
XMO7 OUT BUF2 NORMID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair drives 15 fF
XMO6 OUT BUF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset edge within 3 ns
XMO8 OUT HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds OUT low
CB1 BUF1 VSS 1f $ wire
CB2 BUF2 VSS 1f $ wire
CNM NORMID VSS 1f $ wire
.ends hagro_comparator
