Hagro coarse trim steps, one discharge of cell 1 per coarse code
* Bias, comparator 1, both half-cells and the trim bank of cell 1. TRIP2 comes from the
* bench, so that each discharge starts at a known time after the code has settled.

* SUPPLY
Vdd vdd 0 {vdd}
Vpd pd 0 0

* V_C FROM A KIT DIVIDER
XRup vdd vc vdd sky130_fd_pr__res_high_po w=1.41 l=250
XRlow vc 0 0 sky130_fd_pr__res_high_po w=1.41 l=134
XCvc vc 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* CORE
Xbias vdd 0 pd vbp vbn hagro_bias
Xcmp vdd 0 x1 vc trip1 vbp vbn hagro_comparator
Xhc vdd 0 pd x1 x2 trip1 trip2 clk hagro_halfcells
Xtrim vdd 0 x1 t0 t1 t2 t3 t4 t5 t6 hagro_trim
Cw_x1 x1 0 12f
Cw_vc vc 0 20f
Cclk clk 0 50f

* COARSE CODE COUNTER
* Bit k toggles every 2^k slots of 90 ns, so slot n holds code n from 200 ns on. The
* longest discharge, code 127 at slow_cold, ends 79 ns into its slot.
Vt0 t0_src 0 pulse(0 {vdd} 289.5n 1n 1n 89n 180n)
Rt0 t0_src t0 1k
Vt1 t1_src 0 pulse(0 {vdd} 379.5n 1n 1n 179n 360n)
Rt1 t1_src t1 1k
Vt2 t2_src 0 pulse(0 {vdd} 559.5n 1n 1n 359n 720n)
Rt2 t2_src t2 1k
Vt3 t3_src 0 pulse(0 {vdd} 919.5n 1n 1n 719n 1440n)
Rt3 t3_src t3 1k
Vt4 t4_src 0 pulse(0 {vdd} 1639.5n 1n 1n 1439n 2880n)
Rt4 t4_src t4 1k
Vt5 t5_src 0 pulse(0 {vdd} 3079.5n 1n 1n 2879n 5760n)
Rt5 t5_src t5 1k
Vt6 t6_src 0 pulse(0 {vdd} 5959.5n 1n 1n 5759n 11520n)
Rt6 t6_src t6 1k

* DISCHARGE STARTS
* A TRIP2 pulse 20 ns into each slot sets the latch, so cell 1 discharges.
Vtrip2 trip2_src 0 pulse(0 {vdd} 220n 0.2n 0.2n 3n 90n)
Rtrip2 trip2_src trip2 1k

.ic v(xhc.q)=0 v(xhc.qb)={vdd} v(x1)={vdd}

.tran 0.5n 11720n
.control
save trip1 trip2
run
set wr_singlescale
set wr_vecnames
wrdata coarse.txt v(trip1) v(trip2)
.endc
.end
