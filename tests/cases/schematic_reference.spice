.subckt cell VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls Y low, l=0.15
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls Y high
XI1 Y Z VDD VSS cell_inv wn=1 wp=2.5
C1 Z VSS 2f $ wire
.ends cell

.subckt cell_inv A Y VDD VSS wn=0.42 wp=0.84
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cell_inv
