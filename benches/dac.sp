hagro_dac DC sweep of all 256 codes

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
vpd pd 0 0
vindex index 0 0

* CODE BITS
* The codes are visited in Gray order, one bit change per step, which halves the Newton
* iterations. The code of each point is read back from the bits.
.func binary(x, weight) {floor((x + 0.5) / weight) - 2 * floor((x + 0.5) / (2 * weight))}
bbit0 b0 0 v = {vdd} * abs(binary(v(index), 1) - binary(v(index), 2))
bbit1 b1 0 v = {vdd} * abs(binary(v(index), 2) - binary(v(index), 4))
bbit2 b2 0 v = {vdd} * abs(binary(v(index), 4) - binary(v(index), 8))
bbit3 b3 0 v = {vdd} * abs(binary(v(index), 8) - binary(v(index), 16))
bbit4 b4 0 v = {vdd} * abs(binary(v(index), 16) - binary(v(index), 32))
bbit5 b5 0 v = {vdd} * abs(binary(v(index), 32) - binary(v(index), 64))
bbit6 b6 0 v = {vdd} * abs(binary(v(index), 64) - binary(v(index), 128))
bbit7 b7 0 v = {vdd} * abs(binary(v(index), 128) - binary(v(index), 256))
rbit0 b0 code0 100
rbit1 b1 code1 100
rbit2 b2 code2 100
rbit3 b3 code3 100
rbit4 b4 code4 100
rbit5 b5 code5 100
rbit6 b6 code6 100
rbit7 b7 code7 100

* DAC
xdut vdd 0 pd code0 code1 code2 code3 code4 code5 code6 code7 vc hagro_dac

* SOLVER SETTINGS
* An idle event-driven element puts the sweep on ngspice's XSPICE path, where each point
* starts from the previous one instead of from scratch as in HSPICE mode, which halves the
* run time. A warm start stops once the update is within tolerance, so reltol is tightened
* to hold V_C within about 2 uV.
aidle [0] [idle] idle_bridge
.model idle_bridge adc_bridge(in_low=0.5 in_high=0.5)
.option reltol=1e-6

.control
save v(vc) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
dc vindex 0 255 1

* CHECKS
* A short or failed sweep, or a code missing from it, prints no figure and exits non-zero.
let points = length(v(vc))
if points <> 256
  echo "error: the sweep returned $&points points instead of 256"
  quit 1
end
let code = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5) + 64 * v(b6) + 128 * v(b7)) / v(vdd)
let level = vector(256) * 0 - 1
let point = 0
while point < 256
  let slot = floor(code[point] + 0.5)
  let level[slot] = v(vc)[point]
  let point = point + 1
end
if vecmin(level) <= 0
  echo "error: the sweep did not reach every code"
  quit 1
end

* MONOTONICITY
let step = level[1,255] - level[0,254]
let flat = step le 0
let count = mean(flat) * length(flat)
let first = level[0]
let middle = level[128]
let last = level[255]
echo "V_C in volts at codes 0, 128 and 255: $&first $&middle $&last"
let smallest = vecmin(step) * 1e6
echo "nonmonotonic_steps = $&count"
echo "min_step_uv = $&smallest"
.endc

.end
