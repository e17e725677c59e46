# Hagro datasheet

Hagro is a 16 MHz digitally controlled RC relaxation oscillator for the SkyWater 130 nm
process (sky130A, 1.8 V devices). It clocks a frequency-locked loop and is delivered as a
hard macro with a power-down pin. Each half period is the discharge of a MIM capacitor from
VDD through a poly resistor down to V_C, a tap of a resistor string on the same supply, so
the period depends on the string's ratio and not on VDD. A seven-bit MIM bank trims the
frequency once per part, an eight-bit string DAC tunes it by about +-5.5%, and a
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

RESULTS_INTRO

<!-- results table, written by hagro/datasheet.py -->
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
model at tt. The modulator's noise shaping pushes the code's quantisation error towards half
the clock rate, and V_C's pole filters it.

## Layout

The comparator and the half-cells are drawn; the bias, DAC and trim bank are placed as
schematics with estimated wire loads.

![Comparator layout](layout_hagro_comparator.png)

![Half-cells layout](layout_hagro_halfcells.png)
