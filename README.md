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
A seven-bit MIM bank trims the frequency once per part, and CODE[7:0] tunes it by about +-6%.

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

Each figure below is from `signoff sim signoff/hagro.toml BENCH --corner CORNER`, run one bench
and one corner at a time on 2026-12-20, with the first cut's circuits, benches and
configuration: the decks that `signoff run` runs in CI, which gave the same figures in its
`build/signoff/hagro/spec/values.csv`. All are simulations of the schematics with estimated
wire loads. None is from a layout or from the model. The half-cells' schematic has changed
since: its timing resistor is the kit's fixed-width model with segments of 42.5 um, and its
wire loads are gone (see Layout). The rows below have not been rerun on it. After the change
the trim bench's coarse search found code 14 at slow_cold (16.03 MHz) and 108 at fast_hot
(15.96 MHz), against 6 and 90 on the first cut. Both runs then stopped at the 30-minute limit
for one run, on a machine shared with other runs, before their fine codes and drift grid.
Corners: tt is tt, 1.8 V, 27 C; slow_cold is ss, 1.62 V, -40 C, R and C high; fast_hot is ff, 1.98 V, 125 C,
R and C low. The specification runs coarse_step and vc_monotonic over mismatch samples at tt,
and the figure there is the worst sample; the project's rows coarse_step_corners and
vc_monotonic_corners hold the same benches to the same limits at the nominal process of the
other two corners.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| frequency_typical | 15.2 to 16.8 MHz, tt only | 15.824 | | | met |
| frequency_every_corner | 10 to 24 MHz | 15.824 | 11.639 | 22.168 | met |
| in_range_low | at most 16 MHz | 15.013 | 14.758 | 15.013 | met |
| in_range_high | at least 16 MHz | 16.926 | 16.718 | 16.882 | met |
| coarse_step (tt), coarse_step_corners | at most 2%; 10 samples at tt | 1.435 | 1.279 | 1.224 | met |
| fine_range_down | at least 5% | 5.869 | 6.126 | 5.724 | met |
| fine_range_up | at least 5% | 6.125 | 6.341 | 6.012 | met |
| vc_monotonic (tt), vc_monotonic_corners | 0 steps; 5 samples at tt | 0 | 0 | 0 | met |
| drift | at most 4% peak to peak | 2.335 | 2.602 | 2.120 | met |
| jitter, -40 / 27 / 125 C | at most 10 ps rms | 3.29 / 4.01 / 21.47 | 3.71 / 4.37 / 6.60 | 2.98 / 12.20 / 41.76 | missed at tt 125 C and fast_hot 27 and 125 C, pending |
| wakeup | at most 0.5% | 0.098 | 0.029 | 0.095 | met |
| bias_startup | at most 1000 ns | 852 | 309 | 423 | met |
| running_current | at most 500 uA, tt only | 289.4 | | | met |
| power_down_current | at most 5 uA | 0.0041 | 0.0022 | 1.09 | met |
| model_agreement | at most 1% | | | | no bench: the model is not built, pending |
| model_code_step | at most 600 ppm | | | | no bench: the model is not built, pending |

The jitter stretch row (5 ps) is missed wherever jitter exceeds 5 ps; it gates nothing. The
logic's rows (modulator bench and reset, flow violations and slacks) have no design yet and
stand in `signoff/pending`. The coarse codes found by the trim bench are 36 at tt, 6 at
slow_cold and 90 at fast_hot; at mid fine code they give 15.949, 15.721 and 15.925 MHz. The
jitter figure is an estimate from `.noise` at the comparator's trip point and the ramp slope,
not a transient noise run.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches of
  `signoff/hagro.toml` at every corner and holds each figure to its limit. Its last line is
  the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
  that failed is listed in `signoff/pending`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Magic 8.3, Netgen 1.5 and KLayout 0.30 for the drawn blocks. Debian 13 has no Magic package,
  so the machine must bring its own. The layout picture needs KLayout's Python module in
  `$PYTHON_EXE`.
- Python 3.11 or later. The Makefile installs pytest, numpy and matplotlib from PyPI into
  `build/venv`.

## Commands

The main commands:

    make osc     # main job: the whole circuit at tt, printing frequency and supply current
    make test    # pytest of the measurement code
    make layout  # every drawn block from its script into build/layout/CELL.gds
    make png     # the layout pictures doc/layout_CELL.png

The first two do their own set-up on a fresh machine. The last two need Magic, and KLayout's
Python module, on the machine (see Tools).
`make signoff` runs the whole sign-off, which is what `.ci/run` does for every configuration in
`signoff/`. `make sim BENCH=trim CORNER=slow_cold` runs one bench at one corner while designing.

## Benches

Every bench runs at tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 125 C, resistors and capacitors low), with the whole circuit
or the blocks named below as transistors. Frequency benches start from `.ic` on the latch and
on X1 and X2, let V_C take its DC value, and drop the first two periods.

| bench | circuit and method | figures |
|---|---|---|
| osc | whole circuit at fine code 128 and coarse code 37, 1 us | freq_mhz, run_current_ua |
| pd | whole circuit with PD high, 300 ns transient, average over the last 200 ns | current_ua |
| wakeup | whole circuit, PD released at 100 ns, 3.5 us; worst period from 2 us on against the mean of the last four | period_error_pct |
| startup | bias with both comparators after PD release, and through a 10 ms supply ramp with PD low, 1% settling; whole circuit through a 1 us ramp with PD low, failing unless CLK runs | bias_ns |
| trim | command: coarse code from a core-only ramp search at 1.8 V and 27 C, confirmed on the whole circuit; fine codes 0, 128 and 255 at the corner; 7-point supply and temperature grid at the trimmed codes | fine_low_mhz, fine_high_mhz, fine_down_pct, fine_up_pct, drift_pkpk_pct |
| coarse | bias, one comparator, the half-cells and one trim bank; one discharge of cell 1 per coarse code, V_C from a kit divider; 10 mismatch samples at tt, the nominal process at the other corners | step_max_pct |
| dac | DAC alone, DC sweep of all 256 codes; 5 mismatch samples at tt, the nominal process at the other corners | nonmonotonic_steps |
| jitter | command: coarse trim as in trim, then comparator 1 held at its DC trip point by a current into X1, with the half-cell's R and C; the trip point is found with V_C from a source at the DAC's own DC output, and the noise runs with REF from the DAC; `.noise` at the decision node and on V_C, and the ramp slope, at -40, 27 and 125 C. It is an estimate, not a transient noise run | period_estimate_ps |

## CPU time

CPU seconds of each bench at each corner, as `/usr/bin/time` gave them for the `signoff sim`
runs that made the results above. Up to eight benches ran at once on the 8-core machine, and a
bench with samples runs them side by side, so wall times were longer than a bench alone takes.
Every ngspice run is single-threaded.

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| osc | 295 | 229 | 352 |
| pd | 14 | 14 | 11 |
| wakeup | 808 | 643 | 998 |
| startup | 316 | 250 | 477 |
| trim | 1206 | 1163 | 1243 |
| coarse (10 samples at tt) | 675 | 67 | 67 |
| dac (5 samples at tt) | 248 | 54 | 39 |
| jitter (three temperatures) | 142 | 152 | 194 |

The sum is about 9,650 CPU seconds, about 20 minutes on 8 cores if every core stays busy.
`signoff run` hands the runs to the machine's cores one per run. Its wall time in CI is
recorded in the design review (DR-10).

## Layout

The half-cells are drawn by `layout/hagro_halfcells.tcl` from the kit's device generators, 52.0
by 73.0 um. The four MIM plates stand in a 2 x 2 common centroid (cell 1 top left and bottom
right) above the six high_po segments, which run across in the order dummy, R1A, R2A, R2B,
R1B, dummy. Cell 1's string ends and switches sit on the left and cell 2's on the right, with
the latch, phase drivers and CLK buffer between the switches in one row of columns, each a PMOS
over an NMOS. Each X runs in metal 4 from its string and reset drain up a side to a bus in the
gap between the plate columns, and each lower plate reaches its bus under the other cell's bus
in metal 3. Every device is one finger of its schematic width, so that each keeps the model
bin that the schematic simulates.

![half-cell layout](doc/layout_hagro_halfcells.png)

| pin | layer | place |
|---|---|---|
| X1, X2 | metal 4 | left and right edges, level with the resistor row |
| TRIP1, TRIP2 | metal 3 | left and right edges, in the logic row |
| PD, CLK | metal 4 | lower edge |
| VDD, VSS | metal 1 | rails across the whole width, VSS on the lower edge |

`signoff/hagro_halfcells.toml` judges the drawn block alone: DRC in KLayout and in Magic's
full rules, LVS in Netgen, and one row on the extracted netlist (capacitance only).
`benches/halfcells.sp` loads each X with 86 fF for its comparator, the trim bank at coarse
code 0 and the wire, and times each cell from its phase edge to a fixed 0.35 VDD. The row
runs at 1.8 V and 27 C, where the coarse code is found, and its bounds are the times that
leave that code between 4 and 127.

| row, at 1.8 V and 27 C | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| discharge_in_trim_range, cell 1 / cell 2 | 13.0 to 26.4 ns | 20.75 / 20.73 | 25.97 / 25.96 | 16.02 / 16.00 |

Magic counts about 18 fF per plate between a top plate's metal 4 and its bottom plate's metal
3, on top of the kit's MIM model, although the cap layer between them is at the top plate's
potential. The extracted X load is therefore about 36 fF high, which makes the row pessimistic
at the slow end. The whole `signoff run` of this configuration takes about 34 CPU seconds.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit per block, and the top cell `hagro.spice` that the benches include |
| `benches/` | ngspice decks |
| `hagro/` | measurement code, and the trim and jitter benches that write their own decks |
| `layout/` | one Magic script per drawn block, and the script that draws its picture |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest, with its waveform cases in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table and the notes on design failures |

## Status

This is a first cut, judged on schematics with estimated wire loads. The half-cells are drawn
and signed off alone, but the whole-circuit benches still simulate their schematic.
The jitter row misses at the hot end (see Results). The Python model, the delta-sigma modulator
and its flow, the xschem views and the datasheet are not built. All of these are listed in
`signoff/pending`, so `signoff run` ends SIGNOFF OPEN, not PASS: the design is not signed off.
