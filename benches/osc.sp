Hagro whole circuit free running at the default codes
.include spice/hagro.spice

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vhi hi 0 {vdd}
Vlo lo 0 0

* coarse code 44, the trim at tt
Rt0 lo t0 1k
Rt1 lo t1 1k
Rt2 hi t2 1k
Rt3 hi t3 1k
Rt4 lo t4 1k
Rt5 hi t5 1k
Rt6 lo t6 1k

* MODULATOR
* The synthesised modulator runs in Icarus at fine word 514 (code 128.5), clocked by CLK, and
* its code reaches the DAC through kit buffers on a supply of their own, which the running
* current leaves out. CODE7 comes inverted from Icarus and is inverted back here. RESET_N
* falls at 1 ns, because the kit's flip-flop models ignore a level held from time zero, and
* rises at 5 ns, before the first edge.
Vlogic vlogic 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 5n 0 5.2n {vdd})
aclock [rst clk] [reset_n clock] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
adsm [reset_n clock] [d7 d6 d5 d4 d3 d2 d1 d0] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["$ROOT/build/dsm/hagro_dsm_osc.vvp"]
acode [d0 d1 d2 d3 d4 d5 d6 d7] [b0 b1 b2 b3 b4 b5 b6 b7] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
Xbuf0 b0 0 0 vlogic vlogic c0 sky130_fd_sc_hd__buf_2
Xbuf1 b1 0 0 vlogic vlogic c1 sky130_fd_sc_hd__buf_2
Xbuf2 b2 0 0 vlogic vlogic c2 sky130_fd_sc_hd__buf_2
Xbuf3 b3 0 0 vlogic vlogic c3 sky130_fd_sc_hd__buf_2
Xbuf4 b4 0 0 vlogic vlogic c4 sky130_fd_sc_hd__buf_2
Xbuf5 b5 0 0 vlogic vlogic c5 sky130_fd_sc_hd__buf_2
Xbuf6 b6 0 0 vlogic vlogic c6 sky130_fd_sc_hd__buf_2
Xinv7 b7 0 0 vlogic vlogic c7 sky130_fd_sc_hd__inv_2

Xdut vdd 0 pd c0 c1 c2 c3 c4 c5 c6 c7 t0 t1 t2 t3 t4 t5 t6 clk hagro
Cclk clk 0 50f

* KLU in place of Sparse 1.3 halves the run time of the whole circuit
.option klu

* START
* Cell 1 discharging, both timing nodes at the supply; VC takes its own DC value.
.ic v(xdut.xhc.q)={vdd} v(xdut.xhc.qb)=0 v(xdut.x1)={vdd} v(xdut.x2)={vdd}

* The record holds the two dropped periods and at least three more down to 10 MHz.
.tran 0.5n 650n
.control
save clk vdd#branch c0 c1 c2 c3 c4 c5 c6 c7
run
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) i(vdd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
.endc
.end
