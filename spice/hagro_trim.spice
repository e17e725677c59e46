.subckt hagro_trim VDD VSS X TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* BINARY MIM BANK
* Each bit is m copies of one unit plate, so the edge term scales with the bit.
* The m copies share one mismatch draw, and mult scales its sigma to that of
* a sum of m independent units.
XC0 X B0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1 mult=1 $ unit 11.0 fF, Cu 10.7 fF on X at tt
XC1 X B1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2 mult=2 $ 2 units
XC2 X B2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4 mult=4 $ 4 units
XC3 X B3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8 mult=8 $ 8 units
XC4 X B4 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=16 mult=16 $ 16 units
XC5 X B5 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=32 mult=32 $ 32 units
XC6 X B6 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=64 mult=64 $ 64 units

* BIT SWITCHES
XM0 B0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest bin, RC 35 ps at ss 1.62 V -40 C
XM1 B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest bin, RC 70 ps
XM2 B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest bin, RC 0.14 ns, 0.22 ns at 125 C
XM3 B3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ scales with the bit from here, RC 0.11 ns
XM4 B4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ RC 0.11 ns
XM5 B5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30 $ RC 0.11 ns
XM6 B6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ RC 0.10 ns, no wider to keep the off residue small

* OFF-STATE TIES
* An off bit's bottom plate is held at X through a small PMOS. Left floating,
* the plate was pumped below VSS on the first discharges and then crept back
* over about a microsecond, so the first periods ran up to 2.3% long.
XP0 B0 TRIM0 X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ carries only the plate parasitic, hvt for leakage
XP1 B1 TRIM1 X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XP0
XP2 B2 TRIM2 X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XP0
XP3 B3 TRIM3 X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XP0
XP4 B4 TRIM4 X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XP0
XP5 B5 TRIM5 X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XP0
XP6 B6 TRIM6 X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XP0

* BOTTOM PLATE LOADS
CB0 B0 VSS 0.22f $ wire and plate, 2% of the plate
CB1 B1 VSS 0.44f $ wire and plate
CB2 B2 VSS 0.88f $ wire and plate
CB3 B3 VSS 1.77f $ wire and plate
CB4 B4 VSS 3.5f $ wire and plate
CB5 B5 VSS 7.1f $ wire and plate
CB6 B6 VSS 14.1f $ wire and plate

.ends hagro_trim
