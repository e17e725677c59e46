Hagro comparator alone, delay from IN crossing REF to OUT at mid-supply on a falling ramp
* IN falls at 20 mV/ns from VDD, the slope of the timing node at its trip, through a source
* resistance like a pin driver's. REF comes from a kit divider with its decap, as V_C does.

* SUPPLY
Vdd vdd 0 {vdd}
Vpd pd 0 0

* BIAS
Xbias vdd 0 pd vbp vbn hagro_bias

* REF NEAR 0.35 VDD
XRup vdd ref vdd sky130_fd_pr__res_high_po w=1.41 l=250
XRlow ref 0 0 sky130_fd_pr__res_high_po w=1.41 l=134
XCref ref 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* RAMP ON IN
* Held at VDD for 60 ns while the bias settles, then down at 20 mV/ns to 0.
Vramp ramp 0 pwl(0 {vdd} 60n {vdd} {60n + vdd / 20e6} 0)
Rramp ramp in 1k

* COMPARATOR AND LOAD
Xdut vdd 0 in ref out vbp vbn hagro_comparator
Cout out 0 10f

.tran 0.02n 140n
.control
save in ref out vdd
run
let half = v(vdd)[0] / 2
meas tran cross when v(in)=v(ref) fall=1
meas tran trip when v(out)=$&half rise=1
let delay = (trip - cross) * 1e9
echo "delay_ns = $&delay"
.endc
.end
