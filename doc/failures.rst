Design failures
===============

Each note gives what failed in simulation, its cause, and the fix now in the design. Those
under Half-cell layout were met on the drawn half-cells, all others on schematics.

Half-cells and trim bank
------------------------

- **Floating trim plates.** With the bank's off bits left floating, as first planned, the
  periods at tt and coarse code 0 ran 2.3%, 0.9% and 0.13% long at the 1st, 3rd and 20th
  period. The first discharge pulled each floating bottom plate to about -0.5 V, where the
  off NMOS conducts in reverse, and the plates crept back over about 1.5 us. An hvt PMOS on
  each bit, on while the bit is off, now ties the bottom plate to X, so an off bit carries
  no charge.
- **Power-down leakage.** pfet_01v8 at l = 0.15 leaks about 206 nA/um at ff, 1.98 V and
  125 C. Every PMOS that is off in power-down, and the reset switch, is now hvt
  (about 0.9 nA/um).
- **hvt bins at ff and -40 C.** pfet_01v8_hvt between 3.5 and 6 um wide drove as little as
  half the current per micron of its neighbours, which made ff slower than tt. Those widths
  are avoided and the NOR stack uses standard-VT devices of 4 um.
- **Slow reset.** A 10 um reset PMOS took 4.4 ns to bring X within 1 mV of VDD. At 16 um it
  takes 2.9 ns at tt.

Half-cell layout
----------------

- **Fixed-width resistor model.** Magic extracts the timing segments as
  sky130_fd_pr__res_high_po_1p41, so the schematic now names that model too. It does not
  simulate the same as the generic res_high_po at w = 1.41. At l = 46.5 um and 1 V across one
  segment it read 10.95 kohm at tt and 27 C against 10.74 kohm. Over -40 to 125 C it read
  1.8 to 2.0% higher at tt, 3.9 to 4.1% higher with the resistors high and 0.7 to 0.9% lower
  with them low.
- **Slow corner beyond the coarse trim.** With that model and the extracted wiring, the
  half-cell bench at ss, resistors and capacitors high, 1.8 V and 27 C gave 28.36 ns from the
  phase edge to 0.35 VDD with the bank at code 0. The trim then has to go below code 4 to
  reach 16 MHz, since at most 26.4 ns leaves room for code 4 with the planned loop of up to
  3.55 ns. At the three corners the extraction added 6.1 to 7.7% to the schematic's time. Each
  segment is now 42.5 um long (20.1 kohm a cell at tt), which gives 25.97 ns there, 20.75 ns
  at tt and 16.02 ns at ff.
- **Well notches.** Each generated PMOS brings its own n-well, and wells of unequal height
  left notches narrower than 1.27 um between neighbours (nwell.2a). One well now covers the
  whole PMOS row.
- **Shared guard rings.** Devices abutted at their generated pitch share a ring side, and
  where their heights differ the two rows of tap contacts come closer than 0.17 um
  (licon.2). The columns are now 2.1 um apart, each device in its own ring.
- **Metal 3 beside the MIM plates.** The metal 3 that carries each lower plate under the
  other cell's bus came within 0.59 um of the bottom plates and 0.79 um of the cap layer,
  against 1.2 and 1.34 um (capm.2b, capm.11). The top plates of the two columns are now 8 um
  apart.

Comparator and bias
-------------------

- **Squeezed second pair.** A plain second stage with an NMOS mirror near 0.6 V pushed the
  subthreshold pair into triode, for a gain of about 3. The second stage is now folded.
- **Trip from the rail.** The high-gain second-stage output rested at its rail before each
  crossing and cost 2 to 3 ns. An active clamp now holds it just below its balance level,
  fed from the second tail so that it adds no supply current. A cascode on the clamp's sense
  device removed the Miller capacitance that slowed its release.
- **Fold reference against the clamp.** A resistor fold reference rose with temperature
  while the clamp level fell, so at fast_hot the fold passed the clamp and the sinks sat in
  triode. An NMOS diode reference tracks the clamp and cut the delay by about 0.25 ns.
- **Bias core in strong inversion.** It moved the first stage's output level from 0.31 to
  0.75 V across corners. The core is back in weak inversion, and the sinks have their own
  strong-inversion diode.
- **Output glitch after release.** OUT rose to 1.9 V about 30 ns after power-down release,
  from the bias overshoot. A hold, released about 0.2 us after the bias is detected, now
  keeps OUT low.
- **Start-up overshoot.** The first start-up device drove the bias to 6 times its final
  current. At w = 0.42, l = 4 the peak is 1.4 to 1.8 times.
- **lvt length.** pfet_01v8_lvt has no model bin below l = 0.35, so every such device is at
  least that long.

- **Jitter at the hot end (open, first attempt).** The jitter estimate misses 10 ps rms at
  tt 125 C (21.5 ps) and at fast_hot 27 and 125 C (12.2 and 41.8 ps). At its trip the
  decision node DETECT must sit at the output buffer's threshold, which is 1.0 to 1.1 V at
  ff and hot. There the gain from X to DETECT through the clamped second stage falls to
  1,900 and 59, against 26,000 at tt 27 C, and the noise at DETECT refers to the input as
  209 and 707 uV rms. The next attempt takes the decision outside the clamp's loop.

Comparator layout
-----------------

These were met on the drawn comparator and its extracted netlist (capacitance only).

- **Drain columns beside the dummies.** The first extraction gave OUT1A 54.8 fF of wiring
  capacitance against 53.8 fF on OUT1B, the whole difference to TAIL1. A's groups end the
  column, and their outer drain columns faced the dummies' tail columns, where B's faced a
  drain column of their own net. Every group now has the tail on its outer columns.
- **Second-stage outputs on a shared track.** OUT2A and OUT2B first ran to XM3B and XM3A on
  one track of the output row, where each crossed the stubs of different nets (OUT4 and OUT
  on one side, UNBIASED on the other), and OUT2A read 22.8 fF against 22.4 fF. The feeds now
  run above the row and drop onto the gates, mirrored, and the two then read 19.79 and
  19.77 fF.
- **Dummy gate ties.** The ties from the end dummies' outer columns to their gate bars ended
  0.05 um from the bars' ends (m1.2). The bars now run over the dummies' end columns.
- **Delay after extraction (open).** From IN crossing REF to OUT at mid-supply the extracted
  comparator took 4.00, 4.41 and 3.65 ns at tt, slow_cold and fast_hot, against 2.82, 3.07
  and 2.66 ns on the schematic. Metal 1 on the pairs' drain columns now covers only the part
  under the drain straps, the output row's signal columns likewise, and the NMOS of the output
  stage sit together at the centre, which gives 3.79, 4.17 and 3.47 ns. The loop budget
  leaves the comparator 3.2 ns at slow_cold and 2.85 ns at tt. Removing each node's wiring
  capacitance from the extracted netlist at tt shows where the time goes:

  ========================  =================  ========
  node                      wiring, fF         delay, ns
  ========================  =================  ========
  OUT1A, OUT1B              39.7 each          0.32
  OUT2A, OUT2B              16.6 each          0.28
  OUT3                      5.7                0.33
  OUT4                      8.2                0.18
  MIRROR                    5.2                0.10
  ========================  =================  ========

  About 7 fF of each first-stage figure is Magic's count between a MIM's top-plate metal 4
  and its bottom plate (7.0 fF for one 8 um plate extracted alone), although the cap layer
  between them is at the top plate's potential. The stages after the pole have to be
  reworked for the extracted load. The sizes stay as designed until then.
- **Delay at the crossed corners (open).** At ss, 1.62 V and 125 C with resistors and
  capacitors high the extracted comparator took 4.26 ns, and at ff, 1.98 V and 125 C with
  them high 3.97 ns, against 3.85 ns at slow_cold on the same netlist. The first-stage pole
  alone lags 2.46 and 2.50 ns there, against 1.89 ns at tt and 1.23 ns at ff, 1.62 V, 125 C
  with them low. The load resistors' sheet and temperature coefficient and the MIM corner all
  enter its time constant, and the bias current, which follows kT/R, slows the later stages
  by about 0.3 ns when the resistors are high. A MIM of 6 by 6 um in place of 8 by 8 cut the
  lag at ss and 125 C only to 2.06 ns, since the MIM is less than half of the node's
  capacitance. The rework has to meet the row at both hot corners with the passives high
  (Crossed corners, What failed). The sizes stay as designed until then.

DAC
---

- **Tree resistance.** Minimum-width low-VT NMOS gates gave 6.7 kohm per level at slow_cold.
  At w = 2 they give 0.7 to 0.9 kohm.
- **Select edges.** Bit drivers with wp = 2.5 wn rose in 0.8 to 1.3 ns at slow_cold. With
  wp near 4 wn every edge is within 0.46 ns.
- **Header leakage.** A header PMOS at l = 0.15 leaked about 7 uA in power-down at
  fast_hot. It is now 0.25 um long.
- **False steps in the DC sweep.** A warm-started sweep at reltol = 1e-3 left V_C errors
  larger than one LSB and reported 4 to 7 non-monotonic steps on a monotonic string. The
  bench runs at reltol = 1e-6.

Whole circuit
-------------

- **Numerical period error.** At ngspice's default reltol of 1e-3 the whole circuit ran
  0.8% fast, with 0.6% of scatter from period to period. Every bench now runs at
  reltol = 1e-4, where the scatter is about 0.01%.
- **Device bypass.** With ngspice's device bypass on in every run, the trim bench's drift
  grid at ff, 1.62 V and -40 C gave 14.74 MHz, with periods still falling from 70.6 to
  65.8 ns at 450 ns. Run again without bypass, the same deck gave 15.73 MHz, with
  periods steady at 63.57 ns. The drift at fast_hot read 8.6%. The jitter bench's DC sweeps
  at the same corner jumped between two operating points from one step to the next, and its
  noise run crashed. Bypass is now off in every bench.
- **Latch left to Newton in a DC bench.** The jitter bench set the half-cells' latch by a
  ``.nodeset`` with both TRIP inputs low, where the latch is bistable. A DC point that had
  to restart could land with cell 1 in reset. TRIP2 is now held high, so the latch has one
  state, with cell 1 discharging.
- **Trip point left by a sweep.** The jitter bench first ran its noise analysis straight
  after the DC sweeps that found the trip point. In the last run of that deck, which also
  had bypass on, the operating point that the sweeps left put DETECT 0.4 mV off a fresh one
  at tt and 125 C, and the noise there read 20% low. The
  trip point is now found in a deck of its own, with V_C from a source at the DAC's DC
  output, and the noise deck solves its operating point fresh at that current. The fresh
  point was checked against one at reltol = 1e-6, and agreed within 1 uV.
- **Repeated time stamps.** ngspice prints time to 11 digits, and at a source's breakpoint
  it took steps closer than that. One coarse sample at slow_cold had two rows at the same
  printed time, and the reader refused it as time that does not increase. Equal times are
  now read. Time that runs backwards still fails.
