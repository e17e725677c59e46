# Hagro datasheet

Hagro is a 16 MHz digitally controlled RC relaxation oscillator for the SkyWater 130 nm
process (sky130A, 1.8 V devices). It clocks a frequency-locked loop and is delivered as a
hard macro with a power-down pin. Each half period is the discharge of a MIM capacitor from
VDD through a poly resistor down to V_C, a tap of a resistor string on the same supply, so
the period depends on the string's ratio and not on VDD. A seven-bit MIM bank trims the
frequency once per part, an eight-bit string DAC tunes it by about +-5% (at least 5.47%
either way at each corner's own supply and temperature, and 5.09% at 1.62 V and 125 C), and a
second-order delta-sigma modulator dithers the DAC code for two more bits.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | power-down, active high; both cells reset, bias and string off |
| CODE0..CODE7 | in | fine code from the modulator, 128 is mid scale |
| TRIM0..TRIM6 | in | coarse code, set once per part |
| CLK | out | clock, about 50 fF of logic |

The modulator `hagro_dsm` is a separate synthesised block on sky130hd cells:

| pin | direction | function |
|---|---|---|
| CLK | in | Hagro's CLK |
| RESET_N | in | asynchronous reset, active low; CODE goes to 128 |
| FINE[9:0] | in | fine word, CODE averages FINE / 4; words below 4 or above 1015 are taken as 4 and 1015 |
| CODE[7:0] | out | to Hagro's CODE pins, changed on each rising CLK edge |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| CLK load | | 50 | | fF |

Figures are taken after a one-time coarse trim at the corner's process, 1.8 V and 27 C, with
no later fine correction. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, R
and C high) and fast_hot (ff, 1.98 V, 125 C, R and C low).

## Results

The table is written by `hagro/datasheet.py` (`make datasheet`) from the `.ci/run` of commit
43d07a1 on a clean clone, with eight logical cores, on 2026-12-21
(`build/signoff/hagro/spec/values.csv`).
Each cell is the worst value at that corner, over the temperatures of the jitter row and over
the mismatch samples where a row has them; rows with samples run them at tt alone. The rows
fine_range_down_hot and fine_range_up_hot take the fine range at 1.62 V and 125 C, where it is
narrowest, at each corner's process. The view column says what the figure comes from:

| view | meaning |
|---|---|
| circuit | the whole circuit or its blocks as transistors in ngspice, with the comparator and the half-cells from their extracted layouts (Magic, capacitance only) and the bias, DAC and trim bank from their schematics |
| model | the Python model, with its parameters from block simulations at the corner (same views as above) |
| model against the whole circuit | the model's frequency at fine code 128 against the whole circuit's |
| RTL in Icarus | the modulator's RTL testbench and reset test |
| stock flow, OpenSTA | the modulator through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners with a 5% derate |

The jitter rows are estimates from the comparators' `.noise` and the ramp slope, not a
transient noise simulation. The comparator's own delay row, judged in its own configuration,
is 3.64, 4.11 and 3.08 ns at tt, slow_cold and fast_hot against at most 3.2 ns on the
extracted layout, and is not met.

<!-- results table, written by hagro/datasheet.py -->
| row | limit | unit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|---|
| frequency_typical | min 15.2, max 16.8 | MHz | 16.01 |  |  | circuit |
| frequency_every_corner | min 10, max 24 | MHz | 16.01 | 12.14 | 21.6 | circuit |
| in_range_low | max 16 | MHz | 15.1 | 14.9 | 14.93 | circuit |
| in_range_high | min 16 | MHz | 16.94 | 16.7 | 16.7 | circuit |
| coarse_step, worst of 10 samples | max 2 | % | 0.9008 |  |  | circuit |
| fine_range_down | min 5 | % | 5.647 | 5.592 | 5.474 | circuit |
| fine_range_up | min 5 | % | 5.881 | 5.763 | 5.769 | circuit |
| vc_monotonic, worst of 5 samples | max 0 | steps | 0 |  |  | circuit |
| drift | max 4 | % | 1.703 | 2.433 | 1.186 | circuit |
| jitter | max 10 | ps rms | 6.568 | 7.26 | 6.173 | circuit |
| jitter_stretch (stretch) | max 5 | ps rms | 6.568 | 7.26 | 6.173 | circuit |
| wakeup | max 0.5 | % | 0.01169 | 0.02878 | 0.03162 | circuit |
| bias_startup | max 1000 | ns | 461.6 | 567.2 | 308.3 | circuit |
| running_current | max 500 | uA | 470.7 |  |  | circuit |
| power_down_current | max 5 | uA | 0.003934 | 0.002208 | 1.006 | circuit |
| model_agreement | max 1 | % | 0.04083 | 0.02199 | 0.1841 | model against the whole circuit |
| model_code_step, worst of 5 samples | max 600 | ppm | 508.2 |  |  | model |
| dithered_resolution (stretch) | max 120 | ppm | 118.9 | 118.5 | 116.3 | model |
| modulator_bench | max 0 | mismatches | 0 |  |  | RTL in Icarus |
| modulator_reset | max 0 | bits | 0 |  |  | RTL in Icarus |
| flow_violations | max 0 | violations | 0 |  |  | stock flow, OpenSTA |
| setup_slack_slow | min 0 | ns | 22.65 |  |  | stock flow, OpenSTA |
| hold_slack_slow | min 0 | ns | 0.4157 |  |  | stock flow, OpenSTA |
| setup_slack_fast | min 0 | ns | 29.04 |  |  | stock flow, OpenSTA |
| hold_slack_fast | min 0 | ns | 0.1935 |  |  | stock flow, OpenSTA |
| coarse_step_corners | max 2 | % |  | 0.9355 | 0.8649 | circuit |
| vc_monotonic_corners | max 0 | steps |  | 0 | 0 | circuit |
| fine_range_down_hot | min 5 | % | 5.146 | 5.095 | 5.291 | circuit |
| fine_range_up_hot | min 5 | % | 5.381 | 5.332 | 5.584 | circuit |
<!-- end of results table -->

## Curves

![Frequency against the fine code](datasheet_frequency_code.png)

Frequency against the fine code. The lines are the model at each corner's supply and
temperature, with the coarse code that the model trims; the dots are the whole circuit at
codes 0, 128 and 255 from the trim bench, at the code that the trim bench found.

![Frequency against temperature and supply](datasheet_frequency_temperature.png)

Frequency over the drift grid at fine code 128 and the trimmed coarse code, whole circuit
(trim bench).

![Spectrum of the dithered frequency](datasheet_dithered_spectrum.png)

Spectrum of the period-by-period fractional frequency at fine word 514 (code 128.5), on the
model at tt, after V_C has settled from reset. For a constant word the modulator repeats a
pattern of four codes (128, 129, 129, 128), so all of its power lies at a quarter and half of
the clock rate and none falls below them; V_C's pole (237 ns at tt) sets the size of the line.
The curves come from the model's parameters that the model bench wrote at each corner in the
same CI run (`model_corner.json`), and from the trim bench's printed figures.

## Layout

The comparator and the half-cells are drawn; the bias, DAC and trim bank are placed as
schematics with estimated wire loads.

![Comparator layout](layout_hagro_comparator.png)

![Half-cells layout](layout_hagro_halfcells.png)
