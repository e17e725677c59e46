# Hagro

Hagro is a 16 MHz digitally controlled RC relaxation oscillator for the SkyWater 130 nm kit
(sky130A, 1.8 V devices). It clocks a frequency-locked loop on a wearable medical chip, runs
from 1.62 to 1.98 V and -40 to 125 C, and is a hard macro with a power-down pin.

No current reference sits in the timing path. Each of two half-cells holds a MIM capacitor at
VDD, then discharges it through a high_po resistor whose VSS end is switched in, and its
comparator trips when the ramp falls to V_C. V_C is a tap of an 8-bit resistor string across
the same supply, so the half period

    t_half = t_loop + R C ln(VDD / V_C) = t_loop + R C ln(1 / alpha)

depends on the string's ratio alpha and not on VDD. The string's lower leg is n+ diffusion,
whose larger temperature coefficient raises alpha with temperature and cancels the rise of R.
An n+ shunt across the string's tap segment widens the span between codes as it warms, where
the comparator's delay takes more of the fine range.
A seven-bit MIM bank trims the frequency once per part, and CODE[7:0] tunes it by about +-5%
(fine_range_down and fine_range_up, Results: at least 5.47% either way at each corner's own
supply and temperature, and 5.09% at 1.62 V and 125 C).

## Block diagram

```
        CODE[7:0]                              TRIM[6:0]
            |                                      |
 VDD --[hagro_dac]--- VC ---+-----------+    [hagro_trim] x2, one on each X
        string, TG tree,    |           |          |
        decap on VC         v           v          |
                     [hagro_comparator] x2  <---- VBP, VBN ---- [hagro_bias]
                        ^      |     ^      |                  beta multiplier
                        X1   TRIP1   X2   TRIP2                and start-up
                        |      v     |      v
                 [hagro_halfcells: R and C per cell, reset and enable switches,
                                   NOR latch, phase drivers, power-down] ---> CLK
 PD ---> bias, DAC, half-cells
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | power-down, active high |
| CODE0..CODE7 | in | fine code, 128 is mid scale |
| TRIM0..TRIM6 | in | coarse code, set once per part |
| CLK | out | clock, about 50 fF of logic |

## Results

Every figure below is from the `.ci/run` of commit 43d07a1 on a clean clone, with an empty
HOME and eight logical cores, on 2026-12-21 (`build/signoff/NAME/spec/values.csv` of each
configuration, and the benches' own logs for the figures that no row judges). The datasheet
(`doc/datasheet.md`) holds the same run's table of every row at every corner, and its curves.

In that run `signoff run` ended SIGNOFF PASS for `hagro` (27 of 27 rows met, 3 of 3 planted
faults caught) and for `hagro_halfcells`, and SIGNOFF OPEN for `hagro_comparator`, whose delay
row is missed (below).

View: in every bench of `signoff/hagro.toml` the comparator and the half-cells are simulated
from their extracted layouts (Magic, capacitance only), and the bias, the DAC and the trim bank
from their schematics. signoff's values file writes "schematic" in its netlist column for these
benches, and its notes name the bias, the DAC, the trim bank and the osc bench's kit buffers as
the cells simulated from their SPICE netlists. The model rows come from the Python model, whose
parameters the model and codes benches simulate at the corner on the same views. Corners: tt is
tt, 1.8 V, 27 C; slow_cold is ss, 1.62 V, -40 C, R and C high; fast_hot is ff, 1.98 V, 125 C, R
and C low. The specification runs coarse_step, vc_monotonic and model_code_step over mismatch
samples at tt, and the figure there is the worst sample; the project's rows coarse_step_corners
and vc_monotonic_corners hold the same benches to the same limits at the nominal process of the
other two corners. The project's rows fine_range_down_hot and fine_range_up_hot take the fine
range at 1.62 V and 125 C, where it is narrowest, at each corner's process and trimmed coarse
code, on records that run 1 us before they are measured.

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| frequency_typical | 15.2 to 16.8 MHz, tt only | 16.008 | | | circuit, with the modulator |
| frequency_every_corner | 10 to 24 MHz | 16.008 | 12.140 | 21.601 | circuit, with the modulator |
| in_range_low | at most 16 MHz | 15.097 | 14.903 | 14.928 | circuit |
| in_range_high | at least 16 MHz | 16.942 | 16.696 | 16.704 | circuit |
| coarse_step (tt), coarse_step_corners | at most 2%; 10 samples at tt | 0.901 | 0.935 | 0.865 | circuit |
| fine_range_down | at least 5% | 5.647 | 5.592 | 5.474 | circuit |
| fine_range_up | at least 5% | 5.881 | 5.763 | 5.769 | circuit |
| fine_range_down_hot, at 1.62 V and 125 C | at least 5% | 5.146 | 5.095 | 5.291 | circuit |
| fine_range_up_hot, at 1.62 V and 125 C | at least 5% | 5.381 | 5.332 | 5.584 | circuit |
| vc_monotonic (tt), vc_monotonic_corners | 0 steps; 5 samples at tt | 0 | 0 | 0 | circuit |
| drift | at most 4% peak to peak | 1.703 | 2.433 | 1.186 | circuit |
| jitter, -40 / 27 / 125 C | at most 10 ps rms, an estimate | 4.57 / 5.43 / 6.57 | 5.02 / 5.95 / 7.26 | 4.22 / 5.02 / 6.17 | circuit, .noise |
| wakeup | at most 0.5% | 0.012 | 0.029 | 0.032 | circuit |
| bias_startup | at most 1000 ns | 461.6 | 567.2 | 308.3 | circuit |
| running_current | at most 500 uA, tt only | 470.7 | | | circuit, with the modulator |
| power_down_current | at most 5 uA | 0.0039 | 0.0022 | 1.006 | circuit |
| model_agreement | at most 1% | 0.041 | 0.022 | 0.184 | model against the circuit |
| model_code_step | at most 600 ppm; 5 samples at tt | 508.2 | | | model |
| dithered_resolution (stretch) | at most 120 ppm | 118.9 | 118.5 | 116.3 | model |
| modulator_bench, modulator_reset | 0 failures, 0 unknown bits | 0, 0 | | | RTL in Icarus |
| flow_violations | 0 | 0 | | | stock flow |
| setup / hold slack, slow corner | at least 0 ns | 22.654 / 0.416 | | | stock flow, OpenSTA |
| setup / hold slack, fast corner | at least 0 ns | 29.037 / 0.194 | | | stock flow, OpenSTA |

The jitter stretch row (5 ps) is missed wherever jitter exceeds 5 ps; it gates nothing. The
trim bench's coarse codes are 44 at tt, 8 at slow_cold and 112 at fast_hot, where fine code 128
gives 16.001, 15.786 and 15.793 MHz at each corner's own supply and temperature. At 1.62 V and
125 C the settled records at fine codes 0, 128 and 255 give 15.015, 15.830 and 16.682 MHz at
tt, and their mean period moved by at most 182 ppm between the first and second half of the
measured periods at any corner (hot_settle_ppm). The osc,
wakeup, pd and startup benches run at coarse code 44, the trim at tt. In the osc bench the
modulator at fine word 514 gave CODE 128 and 129 (mean 128.43 over the measured periods at tt);
its running current of 470.7 uA holds the DAC's select lines switching with CODE, 4.6 uA more
than the 466.1 uA with CODE held at 128 in the CI run of commit 7aeaddb. The planted faults
caught: the DAC's swapped select levels (vc_monotonic), the modulator's dropped second feedback
term (modulator_bench) and the tap string's units drawn twice as long (model_code_step).

The jitter estimate's shares at the worst point of each corner (125 C), from the same run:

| corner, 125 C | first stage, uV rms | second stage, uV rms | first pole, MHz | second pole, MHz | slope, mV/ns |
|---|---|---|---|---|---|
| tt | 88.1 | 40.9 | 67.8 | 244.8 | 25.18 |
| slow_cold | 87.5 | 42.1 | 56.4 | 211.0 | 23.47 |
| fast_hot | 90.4 | 44.7 | 82.9 | 301.5 | 26.84 |

The first stage's budget is about 8e-9 V^2 (89.4 uV) and the second stage's 45 uV. At
fast_hot and 125 C the first stage's share is 90.4 uV, 8.2e-9 V^2, 2% above it at the factor
of 1.49; it was 87.6 uV at 1.40. This stands in `signoff/pending` (first_stage_noise).

The drawn blocks' own configurations, from the same CI run:

| configuration, row | limit | tt | slow_cold | fast_hot | ss_hot | ff_passives_high | status |
|---|---|---|---|---|---|---|---|
| hagro_comparator, trip_delay | 1.7 to 3.2 ns | 3.645 | 4.105 | 3.075 | 4.496 | 4.181 | missed at four corners, pending (second attempt) |
| hagro_halfcells, discharge_in_trim_range, cell 1 / cell 2, at 1.8 V and 27 C | 13.0 to 25.3 ns | 17.997 / 17.981 | 22.340 / 22.323 | 14.028 / 14.015 | | | met |

Both configurations passed DRC (KLayout and Magic) and LVS (Netgen: 27 devices and 7 ports
of the comparator match) in that run. The half-cells' configuration ends SIGNOFF PASS, with
its planted layout fault caught by LVS; the comparator's ends SIGNOFF OPEN on its delay row.

## Comparator

Each half-cell has its own comparator, one drawn cell for both, fed from the shared bias. It
is feed-forward from IN to OUT, with no loop in the decision path (design review, R-4):

- First stage: a PMOS pair of pfet_01v8_lvt, w = 144 um, l = 0.5 um (12 fingers each), on a
  113 uA tail, with high_po loads of 7.8 kohm (gain near 4.8) and a MIM of 10 by 8 um on each
  output. The pole there, near 70 MHz at tt, bounds the noise bandwidth of the pair and of the
  timing node, and lags the ramp by about 2.1 ns.
- Second stage: a pfet_01v8_lvt pair, w = 64 um, l = 0.5 um, on 38 uA, with 18 kohm loads
  (gain near 4) and a pole of its own near 260 MHz at tt, so that its own noise has a defined
  bandwidth.
- Output stage: a small pair on 28 uA into an nfet_01v8_lvt mirror. Its output OUT3 is the
  only high-gain node, behind both stages' gain, and switches a strong NMOS against a one-unit
  pull-up, followed by the inverter that drives the latch.
- Bias detect: while the bias is off, OUT3 is held low and OUT4 high, so OUT stays low.

By the currents noted beside their tail devices, the two comparators take about 370 uA of the
466 uA that the whole circuit draws at tt (Results). The sizes and the reason for each are
beside the devices in `spice/hagro_comparator.spice`.

## Jitter estimate and its calibration

The jitter bench (`hagro/jitter.py`) trims the core as the trim bench does, holds comparator 1
at its DC trip point with a current into X1, and runs `.noise` with a source in series with the
comparator's input, so that every noise figure is referred to the timing node. Each stage's
share is integrated from 100 kHz to its own noise bandwidth: the first stage's pole, found
from the stage's own gain, times a factor of 1.49, and the second stage's pole times 1.0. V_C's
noise, from the DAC and its decap, is counted once. The rms voltage at the trip, divided by
the ramp's slope and taken for the two trips of a period, is printed as an estimate of the
period jitter, with each stage's share, at -40, 27 and 125 C at each corner.

`make jitter-transient` (`hagro/noise_transient.py`) measures the two factors. It runs the
core with seeded trrandom sources (seed 7, 50 ps step, 3.6 us, at least 48 periods after the
first two) at tt, 27 C and at slow_cold, 125 C, the worst point of the estimate: each stage's
density from the same `.noise`, placed at that stage's input (the second stage's behind the
pole), and 4kT/R at each timing node, one source at a time and all together, with one
noise-free run for the floor. A stage's factor is the noise bandwidth that its measured
per-trip noise implies (its variance over the injected density) over that stage's pole. The
bench takes the largest factor measured, and never less than 1. The figures of the run are in
the design review (Jitter calibration).

## Loop delay

`make loop-delay VIEW=extracted` (`hagro/loop_delay.py`) runs the core with the extracted
comparator and half-cells at each corner's trimmed coarse code and mid fine code, over the
trim bench's supply and temperature grid, and splits one trip of cell 1 into the pole (X1
crossing V_C to the first stage's outputs crossing), the comparator after the pole (to TRIP1
at mid-supply) and the gates (to cell 2's enable phase at mid-supply). The loop outside the
pole is the sum of the last two. Figures in ns, from that run on the circuits of commit fd3776c,
whose comparator and half-cells are those of the results above. The DAC has since gained its
segment shunt, which moves V_C at code 128 by 0.05% at tt:

| corner | C | V | pole | comparator after the pole | gates | outside the pole |
|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 2.005 | 1.542 | 0.670 | 2.211 |
| tt | -40 | 1.98 | 1.962 | 1.395 | 0.434 | 1.829 |
| tt | 27 | 1.62 | 2.148 | 1.562 | 0.651 | 2.213 |
| tt | 27 | 1.8 | 2.143 | 1.497 | 0.528 | 2.025 |
| tt | 27 | 1.98 | 2.140 | 1.448 | 0.450 | 1.898 |
| tt | 125 | 1.62 | 2.359 | 1.540 | 0.644 | 2.184 |
| tt | 125 | 1.98 | 2.562 | 1.366 | 0.474 | 1.840 |
| slow_cold | -40 | 1.62 | 2.371 | 1.704 | 0.805 | 2.509 |
| slow_cold | -40 | 1.98 | 2.306 | 1.544 | 0.501 | 2.044 |
| slow_cold | 27 | 1.62 | 2.496 | 1.722 | 0.777 | 2.499 |
| slow_cold | 27 | 1.8 | 2.473 | 1.641 | 0.617 | 2.259 |
| slow_cold | 27 | 1.98 | 2.452 | 1.580 | 0.520 | 2.099 |
| slow_cold | 125 | 1.62 | 2.814 | 1.764 | 0.757 | 2.521 |
| slow_cold | 125 | 1.98 | 2.932 | 1.603 | 0.545 | 2.148 |
| fast_hot | -40 | 1.62 | 1.651 | 1.341 | 0.563 | 1.904 |
| fast_hot | -40 | 1.98 | 1.627 | 1.220 | 0.383 | 1.603 |
| fast_hot | 27 | 1.62 | 1.844 | 1.356 | 0.550 | 1.906 |
| fast_hot | 27 | 1.8 | 1.860 | 1.308 | 0.454 | 1.762 |
| fast_hot | 27 | 1.98 | 1.875 | 1.266 | 0.394 | 1.660 |
| fast_hot | 125 | 1.62 | 1.856 | 1.278 | 0.557 | 1.835 |
| fast_hot | 125 | 1.98 | 2.144 | 1.130 | 0.418 | 1.549 |

Outside the pole: tt (coarse code 44) 1.829 to 2.213 ns, a swing of 0.384 ns; slow_cold (code 7)
2.044 to 2.521 ns, 0.477 ns; fast_hot (code 111) 1.549 to 1.906 ns, 0.357 ns.

The budget of the loop outside the pole (1.5 ns at tt, 2.0 ns at slow_cold, a swing of at
most 0.35 ns at one process) is missed: 2.03 and 2.26 ns at 1.8 V and 27 C, and swings of
0.38, 0.48 and 0.36 ns at tt, slow_cold and fast_hot. The comparator after the pole takes 1.3
to 1.8 ns of it, on its extracted wiring (design review, R-6). The drift row, which this
budget serves, is met at every corner (Results). The miss stands in `signoff/pending`
(loop_delay).

## Model

`hagro/model.py` gives the frequency from the half period of each cell,

    f = 1 / (2 t_loop + 2 R C ln(1 / alpha(CODE)))

at one supply and temperature. alpha holds V_C / VDD for all 256 fine codes. R C and t_loop
are the means of the two cells at coarse codes 0 and 127, and both are linear in the coarse
code between them: the comparator's delay depends on the ramp's slope at the trip, so t_loop
moves by +0.5 ns over the bank at slow_cold and by -1.0 ns at fast_hot. The model carries V_C's
pole (the DAC's resistance at V_C and its decap), so that under the modulator each half period
trips at the V_C that the pole has reached, and it runs the modulator bit for bit
(`hagro/dsm.py`). It also gives the jitter estimate from the jitter bench's stage shares and
the ramp slope V_C / R C, and the frequency spread from a comparator offset sigma. A missing
or garbled parameter raises an error.

Every parameter comes from block simulations that the model bench runs at its own corner
through the sign-off's header and netlist (`hagro/model_bench.py`):

- One DAC run: an operating point, where the tree carries no DC current so every tap gives
  its alpha at once (V_C must equal the tap of code 128 within 20 uV), and an AC sweep at V_C,
  whose corner gives the pole's time constant.
- One core run with both cells: ramps at V_C of fine codes 0 and 255 at coarse codes 0 and
  127, with V_C fed through the DAC's own resistance and decap, so that the comparator's pull
  on V_C near the trip is as in the whole circuit. The slope against ln(1 / alpha) gives R C,
  the intercept t_loop.
- Both at 1.8 V and 27 C, where the model picks the coarse code closest to 16 MHz at fine code
  128, and at the corner's own supply and temperature.
- One whole-circuit run at fine code 128 and that coarse code, at the corner's supply and
  temperature. mid_error_pct is the model's error against it.

The codes bench (`hagro/codes.py`) makes the same block simulations with cell 1 alone, on the
DAC's mismatch sample of the run (five samples at tt), and prints the largest step between
adjacent fine codes (max_step_ppm) and the dithered resolution: the largest step of the
256-period mean frequency between adjacent fine words over 4..1015 (dithered_ppm, a stretch
row). With the planted fault `tests/faults/tap_unit_resistor_doubled.patch` (every unit of the
tap string drawn twice as long) max_step_ppm rises above its 600 ppm limit.

Figures from the same CI run. The model's coarse code is the one it trims at 1.8 V and 27 C,
and the whole-circuit run is at fine code 128 at the corner's own supply and temperature:

| corner | coarse code | R C, ns | t_loop, ns | V_C pole, ns | alpha at 0 / 128 / 255 | model, MHz | circuit, MHz | mid_error_pct | max_step_ppm | dithered_ppm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 44 | 26.28 | 3.67 | 237 | 0.3263 / 0.3504 / 0.3742 | 16.007 | 16.001 | 0.041 | 458 (492 to 508 over 5 samples) | 118.9 |
| slow_cold | 7 | 24.08 | 4.07 | 269 | 0.2980 / 0.3219 / 0.3456 | 15.937 | 15.933 | 0.022 | 454 | 118.5 |
| fast_hot | 112 | 28.37 | 4.76 | 215 | 0.3620 / 0.3867 / 0.4112 | 15.763 | 15.793 | 0.184 | 450 | 116.3 |

R C and t_loop are the values at the coarse code in the table. At fast_hot they are effective
values: there the fit gives a shorter R C and a longer t_loop at code 0 than at 27 C, because a
comparator delay that moves with V_C goes into both. Predictions over the fine range are not
affected, but the model's jitter slope (V_C / R C) is. The whole circuit at fast_hot has not
fully settled in its record: its half periods still shorten by about 0.1 ns over 380 ns while
V_C recovers from the comparators' kickback, so its frequency there is uncertain by about 0.3%.
The codes bench's max_step_ppm at slow_cold and fast_hot is printed but judged by no row, because
model_code_step runs its samples at tt.

## Logic

The modulator (`rtl/hagro_dsm.sv`) is the second-order error-feedback form of the architecture
(Logic), and `hagro/dsm.py` is its bit-for-bit copy.

| port | direction | function |
|---|---|---|
| CLK | in | the oscillator's clock; CODE changes after each rising edge |
| RESET_N | in | asynchronous reset, active low; CODE goes to 128 and the error history clears |
| FINE[9:0] | in | fine word, limited to 4..1015 inside |
| CODE[7:0] | out | DAC code |

The dsm bench (`python3 -m hagro.dsm_bench`) writes its vectors from `hagro.dsm.codes` and runs
`benches/hagro_dsm_tb.sv` in Icarus. Each case starts from reset: the words 4, 5, 1014, 1015,
0 and 1023 and five fractional words in the middle, 256 periods each, then a ramp over the whole
word in both directions and 1,024 pseudo-random words (fixed seed). Every code is compared, and
for every constant word the mean of the 256 codes must lie within 1/256 of a code of the
limited word over 4. From reset the mean is exact for this modulator, so the check catches a
modulator that the model copies wrongly (R-9). CODE is sampled at power-up with RESET_N
asserted and before any edge, and at every reset with CLK stopped and with CLK running. A
wrong reset code counts in failures and an X or Z bit in reset_unknowns.

The flow bench (`python3 -m hagro.flow_bench`) takes the RTL through the stock OpenROAD flow on
sky130hd (`flow/config.mk`, `flow/hagro_dsm.sdc`) in its own run folder. CLK reaches about
22 MHz at fast_hot, so the SDC sets 40 ns. Both corners are loaded in the flow, slow
(ss_100C_1v60) and fast (ff_n40C_1v95), with a 5% derate in the SDC and a hold margin of
0.2 ns. The bench then times the final database in OpenSTA with one corner's Liberty at a
time, the flow's extracted parasitics and the committed SDC, and fails on any check_setup
warning. violations adds the detailed router's DRC markers, check_antennas' nets and
signal nets without wires.

Figures from the CI run of the Results:

| bench | figures |
|---|---|
| dsm | failures 0, reset_unknowns 0 (the testbench holds 4,524 periods, 13 resets and 11 mean checks) |
| flow | violations 0; setup slack 22.654 ns slow, 29.037 fast; hold slack 0.416 ns slow, 0.194 fast |

With the planted fault (`tests/faults/dsm_second_feedback_dropped.patch`) the dsm bench
counted 2,697 failures, nine of them means, in a run by hand on the commit that added it; in
the CI run signoff's faults check caught it.

`make dsm-netlist` leaves the flow's synthesised netlist at `build/dsm/hagro_dsm.v` (68 cells,
12 registers). Icarus compiles it with the kit's functional cell models:

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s hagro_dsm -o hagro_dsm.vvp \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v build/dsm/hagro_dsm.v

The -s is needed because the model file holds every cell as a root. The registers then switch
1 ns after CLK, and the gates take no time.
`make dsm-gates` runs the dsm bench's vectors on this netlist.

In the osc bench the modulator acts in the whole circuit (design review, DR-3). `make cosim`
compiles that netlist with the kit's cell models and `benches/hagro_dsm_osc.v`, which holds the
fine word at 514 (code 128.5) and packs the pins for d_cosim, and ngspice runs it in Icarus,
clocked by CLK through a bridge. CODE reaches the DAC through sky130_fd_sc_hd buffers on a
supply of their own, so the running current holds the DAC's own select-line switching but not
the buffers. Two details of the start are deliberate. d_cosim's outputs are all low at the
operating point, before Icarus runs, so CODE7 leaves Icarus inverted and a kit inverter turns
it back: the operating point then sees the reset code 128 and V_C starts at its own DC value.
And RESET_N falls 1 ns after the start, because the kit's flip-flop models ignore a reset level
held from time zero. The bench fails unless CODE takes more than one value over the measured
periods.

## Schematics

Each leaf cell has an xschem schematic and symbol in `xschem/`, drawn to the SPICE subcircuit
that the benches simulate, with its sub-blocks (the half-cells' gates, the DAC's transmission
gate, multiplexers, slice and inverter) as schematics of their own. The DAC's string and tree
are vector instances. `make xschem` (`hagro/schematic_lvs.py`) netlists each schematic with
the kit's xschemrc and has Netgen compare it with `spice/CELL.spice` under the kit's sky130A
setup. The kit's setup matches ports by name and ignores nf, ad, as, pd and ps, so the script
also compares the port order, the subcircuit parameters and every MOSFET's sizes itself. A
mismatch, a missing netlist or a Netgen run without a final match fails the target, and CI runs
it.

## Crossed corners

Each block's shortest bench was run once at nine crossed corners (ss hot, ff cold, ff at
1.62 V and 125 C, passives against transistors, sf and fs), outside CI. The table, with its
figures, verdicts and CPU seconds, is in `doc/crossed_corners.rst`. Every row was met there
except the comparator's delay, and the DAC's sweep at ff and -40 C took 1,543 CPU seconds.
ss_hot and ff_passives_high are now corners of the comparator's own configuration.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches of each
  configuration in `signoff/` at every corner and holds each figure to its limit. Its last
  line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is listed in `signoff/pending`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Magic 8.3, Netgen 1.5 and KLayout 0.30 for the drawn blocks. Debian 13 has no Magic package,
  so the machine must bring its own. The layout pictures need KLayout's Python module in
  `$PYTHON_EXE`.
- xschem 3.4 for the schematics of the leaf cells in `xschem/`, netlisted with the kit's
  xschemrc.
- Icarus Verilog 13 (with ngspice's d_cosim library ivlng), Yosys with its built-in slang
  reader, OpenROAD and the stock OpenROAD flow in `$FLOW_HOME`, for the modulator.
- Python 3.11 or later. The Makefile installs pytest, numpy and matplotlib from PyPI into
  `build/venv`.

## Commands

The two commands that do all their own set-up on a fresh machine:

    make osc     # main job: the drawn blocks and the synthesised modulator, then the whole circuit at tt, printing frequency and supply current
    make test    # pytest of the measurement code

And while designing:

    make layout            # every drawn block from its script into build/layout/CELL.gds
    make png               # the layout pictures doc/layout_CELL.png
    make xschem            # every schematic xschem/CELL.sch against spice/CELL.spice through Netgen
    make sim BENCH=trim CORNER=slow_cold   # one bench at one corner
    make signoff           # the whole sign-off of signoff/hagro.toml
    make jitter-transient  # the jitter calibration, outside CI
    make loop-delay VIEW=extracted         # the loop-delay table, outside CI
    make crossed           # the crossed corners, outside CI
    make dsm               # the modulator's RTL testbench against the model
    make dsm-netlist       # the modulator's synthesised netlist, build/dsm/hagro_dsm.v
    make dsm-gates         # the same testbench on that netlist
    make flow              # the modulator through the stock OpenROAD flow, in build/flow
    make cosim             # the synthesised modulator compiled for the osc bench's d_cosim
    make datasheet         # the datasheet's table and curves from build/signoff/hagro

`.ci/run` runs `make test`, `make layout`, `make xschem`, `make cosim` and `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.

## Benches

Every bench of `signoff/hagro.toml` runs at tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast_hot (ff, 1.98 V, 125 C, resistors and capacitors low),
with the whole circuit or the blocks named below as transistors. The comparator and the
half-cells are simulated from their extracted layouts (capacitance only), the bias, the DAC
and the trim bank from their schematics. Frequency benches start from `.ic` on the latch and
on X1 and X2, let V_C take its DC value, and drop the first two periods. The whole-circuit
benches use ngspice's KLU solver. Every bench runs at reltol = 1e-4, the DAC's DC sweep at
1e-6, and device bypass is left off (doc/failures.rst, Whole circuit). The logic's dsm and flow
benches run once, at no corner (Logic).

| bench | circuit and method | figures |
|---|---|---|
| osc | whole circuit at coarse code 44 (the trim at tt) with the synthesised modulator in Icarus through d_cosim at fine word 514 (code 128.5), clocked by CLK, CODE through kit buffers on a supply of their own; 650 ns, at least three periods measured down to 10 MHz; fails unless CODE moves in the measured periods | freq_mhz, run_current_ua, mean_code |
| pd | whole circuit with PD high, 300 ns transient, average over the last 200 ns | current_ua |
| wakeup | whole circuit at the codes of osc, PD released at 100 ns, record to 3 us, at least eight periods after the first 2 us down to 10 MHz; worst period from 2 us on against the mean of the last four | period_error_pct |
| startup | bias with both comparators after PD release, and through a 10 ms supply ramp with PD low, 1% settling; whole circuit through a 1 us ramp with PD low, failing unless CLK runs | bias_ns |
| trim | command: coarse code from a core-only ramp search at 1.8 V and 27 C, confirmed on the whole circuit, where a neighbouring code is run too unless the core predicts it at least 0.15% farther from 16 MHz than the best code measured; fine codes 0, 128 and 255 at the corner; 7-point supply and temperature grid at the trimmed codes, the grid and fine runs in one ngspice session for each supply; each whole-circuit record holds six periods of the expected frequency and 4% more; fine codes 0, 128 and 255 again at 1.62 V and 125 C, each record running 1 us before those six periods, with the change of the mean period from the first half of the measured periods to the second | fine_low_mhz, fine_high_mhz, fine_down_pct, fine_up_pct, drift_pkpk_pct, hot_down_pct, hot_up_pct, hot_settle_ppm |
| coarse | bias, one comparator, the half-cells and one trim bank; one discharge of cell 1 per coarse code in slots of 90 ns, V_C from a kit divider; 10 mismatch samples at tt, the nominal process at the other corners | step_max_pct |
| dac | DAC alone, DC sweep of all 256 codes; 5 mismatch samples at tt, the nominal process at the other corners | nonmonotonic_steps |
| jitter | command: coarse trim as in trim, then the calibrated estimate (Jitter estimate and its calibration) at -40, 27 and 125 C | period_estimate_ps, with each stage's share |
| model | command: the model's block simulations and one whole-circuit run at fine code 128 (Model) | mid_error_pct, with the parameters |
| codes | command: the model's block simulations with cell 1, on the DAC's mismatch sample (Model) | max_step_ppm, dithered_ppm |
| dsm | command, no corner: the RTL testbench against the model's modulator and the reset test in Icarus (Logic) | failures, reset_unknowns |
| flow | command, no corner: the stock OpenROAD flow on sky130hd and OpenSTA at the slow and fast corners (Logic) | violations, four slacks |

`signoff/hagro_comparator.toml` runs `benches/comparator.sp`: the extracted comparator with
the bias, IN falling at 20 mV/ns from VDD through 1 kohm, REF near 0.35 VDD from a kit
divider with its decap, OUT loaded with 10 fF as the latch loads it; the delay from IN
crossing REF to OUT at mid-supply. It runs at the three corners and
at ss_hot (ss, 1.62 V, 125 C, resistors and capacitors high) and ff_passives_high (ff, 1.98 V,
125 C, resistors and capacitors high). `signoff/hagro_halfcells.toml` runs
`benches/halfcells.sp`: the extracted half-cells at 1.8 V and 27 C with each X loaded by
176 fF (its comparator's input with wiring, the trim bank at code 0 and the wire), timing each
cell from its phase edge to a fixed 0.35 VDD.

## CPU time

The `.ci/run` that made the results took 13,450 CPU seconds (13,279 user and 170 system, from
`/usr/bin/time` around it, every child process included, the set-up steps too) and 34 min of
wall time on eight logical cores, with three trim runs of the same circuits beside it for its
last ten minutes. The architecture allows 10,000 CPU seconds for the whole sign-off. The CI run
of commit e7f606b, before the trim bench's settled records at 1.62 V and 125 C, took 10,002
CPU seconds and 5,177 s of wall time on two cores with nothing else running. Those records add
2,324 CPU seconds to the trim bench over the three corners (table below), so on two cores the
sign-off would take about 12,300 CPU seconds and 106 minutes, within CI's 120, an estimate from
these figures that was not run. The budget is missed and stands in `signoff/pending`
(cpu_budget). The `signoff run` of `signoff/hagro.toml` took 1,734 s of wall time for its
benches and 241 s for its three planted faults on eight cores, and each drawn block's
configuration under a minute.

CPU seconds (user and system) of each bench at each corner, from `/usr/bin/time` around
`signoff sim signoff/hagro.toml BENCH --corner CORNER -j 1`, up to four such runs at a time on
the 8-core machine. The trim bench, which gained its settled records at 1.62 V and 125 C in this
version, was run on the circuits of commit 43d07a1, three corners at a time, the last ten
minutes beside the CI run. The other figures are older runs of benches that this version
keeps: osc, coarse, model, codes, dsm and flow on commit 3292196, whose benches differ from
those of e7f606b only in the coarse bench's slots (100 ns there, 90 ns here), except osc at tt,
which was run earlier on the same bench, before the model was merged; the others on commit
7aeaddb. Those runs predate the DAC's segment shunt, four resistors and three wire loads beside
the tree's 1,020 transistors. At tt the coarse, dac and codes figures hold their
mismatch samples and one nominal run, and at the other corners the nominal run alone. Every
ngspice run is single-threaded.

| bench | tt | slow_cold | fast_hot | sum | run on |
|---|---|---|---|---|---|
| osc, with the modulator in Icarus | 232 | 218 | 332 | 782 | 3292196 |
| pd | 20 | 19 | 18 | 57 | 7aeaddb |
| wakeup | 669 | 566 | 780 | 2,015 | 7aeaddb |
| startup | 431 | 381 | 466 | 1,278 | 7aeaddb |
| trim | 1,662 | 1,767 | 1,679 | 5,108 | 43d07a1 |
| coarse (10 samples at tt) | 1,424 | 190 | 201 | 1,815 | tt on 3292196 with 100 ns slots, the others on 7aeaddb with 120 ns slots |
| dac (5 samples at tt) | 389 | 73 | 72 | 534 | 7aeaddb |
| jitter (three temperatures) | 324 | 253 | 276 | 853 | 7aeaddb |
| model | 132 | 136 | 162 | 430 | 3292196 |
| codes (5 samples at tt) | 138 | 43 | 42 | 223 | 3292196; at slow_cold and fast_hot a sixth of a run that held five samples too |
| dsm, once | 2 | | | 2 | 3292196 |
| flow, once | 214 | | | 214 | 3292196 |
| sum | | | | 13,311 | |

These separate runs add up to 13,311 CPU seconds, close to the CI run's 13,450 with its set-up
steps, while the earlier runs alone added up to more than the two-core CI run of e7f606b took,
most likely from the load of the runs beside them. The longest single run is trim at slow_cold, 1,767 CPU
seconds (29 minutes), above the architecture's 20 minutes for one run: its three settled
records at 1.62 V and 125 C, 1.4 us each, took it from 1,027 s. The whole-circuit runs carry most of the time, and in them the DAC's
transmission-gate tree (1,020 devices) carries most of each step: a copy of the osc deck at tt,
run once outside the project with the DAC replaced by a resistive divider, took 33 CPU seconds
against 157 s. The specification names the transmission-gate tree, so the tree stays. The
modulator added about 75 s at tt and 150 s at fast_hot to the osc bench: each CLK edge is an
event of the bridge into Icarus, and ngspice steps finely around it. With its grid and fine runs in
sessions the trim bench went from 2,981 to 2,784 s, and with slots of 100 ns instead of 120 the
coarse bench at tt from 2,027 to 1,424 s, part of that from a quieter machine. Slots of 90 ns
took a further 10% of the coarse bench's record. The coarse bench went from 76 s a run at slow_cold on the first cut's schematics to
190 s with the reworked comparator and both blocks extracted; Magic extracts every finger as a
device, 110 in the comparator against 27 in its schematic.

## Layout

Both drawn blocks are made by one short Magic script each, from the kit's device generators,
and `make layout` writes them to `build/layout/`. Every device is drawn from generators at its
schematic's finger width, so that each keeps the model bin that the schematic simulates. Each block has
its own configuration of kind analog: DRC in KLayout and in Magic's full rules, LVS in Netgen,
and its row on the extracted netlist (capacitance only). The pictures come from
`layout/render.py` (`make png`).

**Half-cells** (`layout/hagro_halfcells.tcl`, 51.6 by 73.0 um). The four MIM plates stand in a
2 x 2 common centroid (cell 1 top left and bottom right) above the six high_po segments
(w = 1.41, l = 33.5 um), which run across in the order dummy, R1A, R2A, R2B, R1B, dummy. Cell
1's string ends and switches sit on the left and cell 2's on the right, with the latch, phase
drivers and CLK buffer between the switches in one row of columns, each a PMOS over an NMOS.
Each X runs in metal 4 from its string and reset drain up a side to a bus in the gap between
the plate columns, and each lower plate reaches its bus under the other cell's bus in metal 3.

![half-cell layout](doc/layout_hagro_halfcells.png)

| pin | layer | place |
|---|---|---|
| X1, X2 | metal 4 | left and right edges, level with the resistor row |
| TRIP1, TRIP2 | metal 3 | left and right edges, in the logic row |
| PD, CLK | metal 4 | lower edge |
| VDD, VSS | metal 1 | rails across the whole width, VSS on the lower edge |

Magic counts about 18 fF per plate between a top plate's metal 4 and its bottom plate's metal
3, on top of the kit's MIM model, although the cap layer between them is at the top plate's
potential, so the extracted X load is pessimistic by about that much.

**Comparator** (`layout/hagro_comparator.tcl`, 52.0 by 106.4 um). Each input pair is a column
of groups, end dummy, A, B, B, A, end dummy, with every group's tail on its outer columns, so
that each drain column sees the same neighbours; the second pair likewise. The first-stage
loads run across in one row, dummy, XR1A, XR1B, dummy, with the two pole capacitors either
side, and the second-stage loads the same way. Stage A's wiring lies left of the centre line
and mirrors stage B's on the right. In the output row the NMOS of the output stage sit
together at the centre, and the second stage's outputs reach XM3A and XM3B from above,
mirrored, so that both see the same neighbours.

![comparator layout](doc/layout_hagro_comparator.png)

The planted layout fault (`tests/faults/resistor_segment_into_other_string.patch`) moves the
strap of R1A's right-hand end onto R2B, as a slip in a segment index would. The half-cells'
configuration applies it to a copy and requires its LVS to fail.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit per block, and the top cell `hagro.spice` that the benches include |
| `xschem/` | the schematics and symbols of the leaf cells |
| `rtl/` | the modulator |
| `benches/` | ngspice decks, the modulator's testbench and its d_cosim wrapper |
| `hagro/` | the model, measurement code, the command benches, the schematic check, the datasheet's generator, and the jitter calibration, loop-delay and crossed-corner runs |
| `flow/` | the modulator's stock-flow configuration, SDC and timing scripts |
| `layout/` | one Magic script per drawn block, and the script that draws its picture |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest, with its cases in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves, the design review table, the notes on design failures and the crossed corners |

## Status

The comparator and the half-cells are drawn and extracted, and every row of
`signoff/hagro.toml` is met at every corner on their extracted netlists: the transistor rows,
the model's agreement and code step, and the modulator's bench, reset test and flow. Jitter is
met on the calibrated estimate. `signoff run` ends SIGNOFF PASS for `hagro` and
`hagro_halfcells`, and SIGNOFF OPEN for `hagro_comparator`, whose delay row is missed after two
attempts. Also open, in `signoff/pending`: the sign-off's CPU time, 13,450 CPU seconds against
its budget of 10,000 (CPU time); the loop-delay budget (Loop delay); and the first stage's
noise share at fast_hot and 125 C, 2% above its budget.
