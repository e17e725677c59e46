.subckt hagro VDD VSS PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK

* BLOCKS
xbias VDD VSS PD VBP VBN hagro_bias
xdac VDD VSS PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VC hagro_dac
xcmp1 VDD VSS X1 VC TRIP1 VBP VBN hagro_comparator
xcmp2 VDD VSS X2 VC TRIP2 VBP VBN hagro_comparator
xhc VDD VSS PD X1 X2 TRIP1 TRIP2 CLK hagro_halfcells
xtrim1 VDD VSS X1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 hagro_trim
xtrim2 VDD VSS X2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 hagro_trim

* WIRES BETWEEN BLOCKS
* Estimates for a 150 um by 200 um floorplan, about 0.1 fF/um on metal 2 and 3
Cw_x1 X1 VSS 12f $ wire, cell to comparator and trim bank, 120 um
Cw_x2 X2 VSS 12f $ wire, mirror of X1
Cw_vc VC VSS 20f $ wire, DAC to both comparators, 200 um
Cw_trip1 TRIP1 VSS 5f $ wire, comparator to latch
Cw_trip2 TRIP2 VSS 5f $ wire
Cw_vbp VBP VSS 15f $ wire, bias to both comparators
Cw_vbn VBN VSS 15f $ wire
Cw_pd PD VSS 10f $ wire, pin to bias, DAC and cells
Cw_clk CLK VSS 5f $ wire, cell to pin
.ends hagro
