Hagro start-up of the bias after release and after a slow supply ramp, and of the whole circuit
.include spice/hagro.spice
.param whole_on=0

* KLU in place of Sparse 1.3 halves the run time of the whole circuit
.option klu

* A: BIAS WITH BOTH COMPARATORS, POWER-DOWN RELEASED AT 100 NS
Vsup_a vdd_a 0 {vdd}
Vbias_a vdd_a bias_a 0
Vpd_a pd_a_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rpd_a pd_a_src pd_a 1k
Xbias_a bias_a 0 pd_a vbp_a vbn_a hagro_bias
Xcmp1_a vdd_a 0 vdd_a ref_a out1_a vbp_a vbn_a hagro_comparator
Xcmp2_a vdd_a 0 vdd_a ref_a out2_a vbp_a vbn_a hagro_comparator
XRup_a vdd_a ref_a 0 sky130_fd_pr__res_high_po w=1.41 l=250
XRlow_a ref_a 0 0 sky130_fd_pr__res_high_po w=1.41 l=134
Cout1_a out1_a 0 5f
Cout2_a out2_a 0 5f
Cw_a vbp_a 0 15f
Cw_b vbn_a 0 15f

* B: THE SAME, SUPPLY RAMPED OVER 10 MS WITH POWER-DOWN LOW
Vsup_b vdd_b 0 pwl(0 0 10m {vdd})
Vbias_b vdd_b bias_b 0
Xbias_b bias_b 0 0 vbp_b vbn_b hagro_bias
Xcmp1_b vdd_b 0 vdd_b ref_b out1_b vbp_b vbn_b hagro_comparator
Xcmp2_b vdd_b 0 vdd_b ref_b out2_b vbp_b vbn_b hagro_comparator
XRup_b vdd_b ref_b 0 sky130_fd_pr__res_high_po w=1.41 l=250
XRlow_b ref_b 0 0 sky130_fd_pr__res_high_po w=1.41 l=134
Cout1_b out1_b 0 5f
Cout2_b out2_b 0 5f
Cw_c vbp_b 0 15f
Cw_d vbn_b 0 15f

* C: WHOLE CIRCUIT, SUPPLY RAMPED OVER 1 US WITH POWER-DOWN LOW
* Held at zero through the slow ramp's run, which it would make far too long.
Vsup_c vdd_c 0 pwl(0 0 1u {vdd*whole_on})
Vpd_c pd_c 0 0
Vhi hi 0 pwl(0 0 1u {vdd*whole_on})
Vlo lo 0 0
* fine code 128, coarse code 44, the trim at tt
Rc0 lo c0 1k
Rc1 lo c1 1k
Rc2 lo c2 1k
Rc3 lo c3 1k
Rc4 lo c4 1k
Rc5 lo c5 1k
Rc6 lo c6 1k
Rc7 hi c7 1k
Rt0 lo t0 1k
Rt1 lo t1 1k
Rt2 hi t2 1k
Rt3 hi t3 1k
Rt4 lo t4 1k
Rt5 hi t5 1k
Rt6 lo t6 1k

Xdut vdd_c 0 pd_c c0 c1 c2 c3 c4 c5 c6 c7 t0 t1 t2 t3 t4 t5 t6 clk hagro
Cclk clk 0 50f


.control
* slow ramp
save vbias_b#branch
tran 10u 10.003m
set wr_singlescale
set wr_vecnames
wrdata ramp.txt i(vbias_b)
destroy all

* release and whole-circuit ramp
alterparam whole_on=1
reset
save vbias_a#branch clk
tran 0.5n 2u
wrdata release.txt i(vbias_a)
wrdata whole.txt v(clk)
.endc
.end
