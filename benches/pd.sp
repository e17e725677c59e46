Hagro supply current in power-down
.include spice/hagro.spice

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd_src 0 {vdd}
Rpd pd_src pd 1k
Vhi hi 0 {vdd}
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

Xdut vdd 0 pd c0 c1 c2 c3 c4 c5 c6 c7 t0 t1 t2 t3 t4 t5 t6 clk hagro
Cclk clk 0 50f

* KLU in place of Sparse 1.3 halves the run time of the whole circuit
.option klu

* Idle current is taken from a transient, after the pins have settled.
.tran 1n 300n
.control
save vdd#branch
run
meas tran ipd avg i(vdd) from=100n to=300n
let current_ua = -ipd*1e6
echo "current_ua = $&current_ua"
.endc
.end
