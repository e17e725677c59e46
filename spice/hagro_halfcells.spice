.subckt hagro_halfcells VDD VSS PD X1 X2 TRIP1 TRIP2 CLK

* TIMING CELL 1
XR1A X1 m1 VSS sky130_fd_pr__res_high_po_1p41 l=33.5 $ half of 15.9 kohm at 27 C, width set by the DAC's TC null
XR1B m1 bot1 VSS sky130_fd_pr__res_high_po_1p41 l=33.5 $ second half
XC1A X1 VSS sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07 $ half of 809 fF fixed, C0 0.89 pF with parasitics
XC1B X1 VSS sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07 $ second half
XMR1 X1 ph1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ within 1 mV of VDD 2.9 ns after a trip at tt, hvt for leakage into X
XME1 bot1 ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ Ron 53 ohm at ss 1.62 V -40 C, 83 ohm (0.5% of R) at ss 1.62 V 125 C

* TIMING CELL 2
XR2A X2 m2 VSS sky130_fd_pr__res_high_po_1p41 l=33.5 $ as cell 1
XR2B m2 bot2 VSS sky130_fd_pr__res_high_po_1p41 l=33.5 $ as cell 1
XC2A X2 VSS sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07 $ as cell 1
XC2B X2 VSS sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07 $ as cell 1
XMR2 X2 ph2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as cell 1
XME2 bot2 ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as cell 1

* SR LATCH
* The spare input of the q gate is tied low so that both gates see the same
* stack and load, which keeps the two half periods equal.
XNQ TRIP1 qb VSS q VDD VSS hagro_halfcells_nor3
XNQB TRIP2 q PD qb VDD VSS hagro_halfcells_nor3

* PHASE DRIVERS
XPDI PD pdb VDD VSS hagro_halfcells_inv wn=0.42 wp=0.84 $ static
XNA1 q pdb ph1b VDD VSS hagro_halfcells_nand2
XDR1 ph1b ph1 VDD VSS hagro_halfcells_inv wn=4 wp=12 $ TRIP to phase 0.34 ns at tt into both switch gates
XNA2 qb pdb ph2b VDD VSS hagro_halfcells_nand2
XDR2 ph2b ph2 VDD VSS hagro_halfcells_inv wn=4 wp=12 $ as ph1

* CLK BUFFER
XCK1 q clkb VDD VSS hagro_halfcells_inv wn=0.42 wp=1 $ light load on q
XCK2 clkb CLK VDD VSS hagro_halfcells_inv wn=1.5 wp=3 $ 50 fF of logic

* DUMMY CLK BUFFER ON QB
XDM1 qb dummyb VDD VSS hagro_halfcells_inv wn=0.42 wp=1 $ as the CLK buffer
XDM2 dummyb dummy VDD VSS hagro_halfcells_inv wn=1.5 wp=3 $ as the CLK buffer

.ends hagro_halfcells

* GATES
* hvt PMOS widths from 3.5 to 6 um are avoided. At ff and -40 C the kit's bins
* there give as little as half the drive per micron of their neighbours.

* Input C sits at the supply end of the PMOS stack and B at the output end,
* where the last input to arrive acts fastest. Standard VT in the stack is safe
* in power-down, because the only stack that is off then has two devices off.
.subckt hagro_halfcells_nor3 A B C Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TRIP to q 90 ps at tt
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A
XMPC p1 C VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of three, standard VT for the rise at 1.62 V
XMPA p2 A p1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of three
XMPB Y B p2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of three
.ends hagro_halfcells_nor3

.subckt hagro_halfcells_nand2 A B Y VDD VSS
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=5.58 ps=5.58 $ stack of two, its fall starts the ramp
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=5.58 ps=5.58 $ stack of two
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise only starts a reset
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as A
.ends hagro_halfcells_nand2

.subckt hagro_halfcells_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance, hvt for power-down leakage
.ends hagro_halfcells_inv
