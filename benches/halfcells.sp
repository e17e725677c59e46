Hagro half-cells alone, discharge time of each cell from its phase edge to 0.35 VDD
* Each X carries a fixed capacitor standing for its comparator's input with its wiring
* (120 fF), the trim bank at coarse code 0 (44 fF at tt) and the wire to both (12 fF).

* SUPPLY
Vdd vdd 0 {vdd}

* PINS
* PD releases cell 1 at 20 ns, TRIP1 hands over to cell 2 at 80 ns and TRIP2 back to cell 1
* at 140 ns, so cell 1 is measured after a full reset.
Vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rpd pd_src pd 1k
Vtrip1 trip1_src 0 pulse(0 {vdd} 80n 0.2n 0.2n 3n 1)
Rtrip1 trip1_src trip1 1k
Vtrip2 trip2_src 0 pulse(0 {vdd} 140n 0.2n 0.2n 3n 1)
Rtrip2 trip2_src trip2 1k

* HALF-CELLS AND LOADS
Xdut vdd 0 pd x1 x2 trip1 trip2 clk hagro_halfcells
Cx1 x1 0 176f
Cx2 x2 0 176f
Cclk clk 0 50f

.tran 0.05n 200n
.control
save x1 x2 v(xdut.ph1) v(xdut.ph2) vdd
run
let supply = v(vdd)[0]
let half = supply / 2
let level = 0.35 * supply

meas tran start2 when v(xdut.ph2)=$&half rise=1
meas tran end2 when v(x2)=$&level fall=1
meas tran start1 when v(xdut.ph1)=$&half rise=1 from=130n
meas tran end1 when v(x1)=$&level fall=1 from=130n

let discharge1 = (end1 - start1) * 1e9
let discharge2 = (end2 - start2) * 1e9
echo "discharge_ns = $&discharge1"
echo "discharge_ns = $&discharge2"
.endc
.end
