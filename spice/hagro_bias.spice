.subckt hagro_bias VDD VSS PD VBP VBN

* CORE
* XM3 is the bias unit. Every comparator mirror copies it as pfet_01v8 w=4 l=1 (VBP) or XM1 as
* nfet_01v8 w=4 l=1 (VBN), 4.7 uA at tt, 3.4 uA at slow_cold and 6.7 uA at fast_hot.
XM3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, long for matching
XM4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion, current tracks kT/R
XM2 VBP VBN DEGEN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ ratio 4 to XM1
XR1 DEGEN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=26 $ 12.8 kohm, 4.7 uA at tt
CDG DEGEN VSS 2f $ wire

* START-UP
XM5 KICK PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 uA pull-up, off in power-down
XM6 KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit outsinks XM5 once the core runs
XM7 KICK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears KICK in power-down
XM8 VBP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak kick limits the overshoot after release
CKK KICK VSS 1f $ wire

* POWER-DOWN
XM9 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XM10 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XM11 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls VBP to VDD
XM12 VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls VBN to VSS
CPB PDB VSS 1f $ wire
.ends hagro_bias
