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
  sky130_fd_pr__res_high_po_1p41, so the schematic names that model too. In the kit's
  combined models, which every bench loads, it is the generic res_high_po at w = 1.41 and
  reads the same (10.99 kohm for l = 46.5 um at tt and 27 C). The older library under
  libs.tech/ngspice reads 1.8 to 4.1% higher, which first made the two look different.
- **Slow corner beyond the coarse trim.** With the reworked comparator (about 120 fF on each
  X with its wiring, and a loop of 3.5 to 4.5 ns at 1.8 V and 27 C) and both blocks
  extracted, the core ramp search at ss, resistors and capacitors high, found code 1, below
  the floor of 4. Each segment is now 33.5 um long (15.9 kohm a cell at tt), which puts the
  search at codes 45, 8 and 113 at tt, slow_cold and fast_hot, and at 44, 8 and 111 once the
  comparator's pole capacitors grew to 10 by 8 um. The half-cell bench gives
  17.98, 22.32 and 14.01 ns from the phase edge to 0.35 VDD with the bank at code 0.
- **Middle nodes on the VSS strap.** Below about 41 um the straps joining each cell's two
  segments, drawn inside the pads, landed on the metal 2 VSS strap beside the logic row, and
  LVS found both middle nodes on VSS. A strap that would meet the VSS strap or a VSS-end line
  is now drawn outside the pads. Lengths from 32 to 42.5 um pass DRC and LVS.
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

Comparator, first cut
---------------------

The first cut's comparator (a folded second stage with an active clamp) was replaced by the
one designed for noise. These notes explain the parts of it that the bias still carries.

- **Bias core in strong inversion.** It moved the first stage's output level from 0.31 to
  0.75 V across corners. The core is back in weak inversion.
- **Start-up overshoot.** The first start-up device drove the bias to 6 times its final
  current. At w = 0.42, l = 4 the peak is 1.4 to 1.8 times.
- **lvt length.** pfet_01v8_lvt has no model bin below l = 0.35, so every such device is at
  least that long.
- **Jitter at the hot end (first attempt).** The first cut's estimate missed 10 ps rms at
  tt 125 C and at fast_hot, and was not credible elsewhere: it divided the noise at the
  clamped decision node by that node's DC gain, which counts the input noise only below the
  node's 4 MHz pole. Its clamp also closed a loop in the decision path. The comparator was
  redesigned for noise (next section).

Comparator designed for noise
-----------------------------

- **Second pair squeezed by a low-threshold mirror.** A pfet_01v8_lvt second pair over an
  nfet_01v8_lvt mirror (w = 8, l = 0.5) left the pair 0.18 V (TAIL2 at 0.79 V, the mirror at
  0.61 V at tt) and a gain of 5.
- **Second-stage output held under its tail.** With a PMOS pair and a mirror load, OUT2
  cannot rise above TAIL2, about 0.9 V, which is barely the next inverter's threshold. The
  stage took 3.0 ns at tt. A common-source stage after the mirror fixed the level but not the
  time.
- **Mirror-loaded second stage integrates its own noise.** A seeded transient-noise run of
  the core at tt with 22.7 nV/rtHz at that stage's input gave 6.8 ps rms of period jitter
  from it alone, an effective noise bandwidth of 264 MHz against a small-signal bandwidth of
  5 MHz at the trip point, and 65% of its noise came from the mirror. The second stage now
  has resistor loads and a pole of its own near 450 MHz, so that its noise bandwidth is
  defined, and the only high-gain node (OUT3) sits behind it, where its noise is divided by
  the gain of both stages.
- **Delay after extraction.** The drawn comparator took 3.79, 4.17 and 3.47 ns from IN
  crossing REF to OUT at tt, slow_cold and fast_hot, against 2.82, 3.07 and 2.66 ns on the
  schematic (see Comparator layout). The output stage's tail now has six units (28 uA), and
  XM4 is nfet_01v8_lvt w = 4, l = 0.15 against a one-unit pull-up, so that it switches low in
  OUT3's swing instead of near its top. The extracted delay then was 3.44, 3.85 and 2.94 ns,
  and with the pole capacitors later grown to 10 by 8 um it is 3.64, 4.11 and 3.08 ns, and
  4.50 and 4.18 ns at ss_hot and ff_passives_high (CI run of commit 7aeaddb). It is still
  above the 3.2 ns of the comparator's own row at four of those five corners (second
  attempt, in ``signoff/pending``).
- **First stage's noise over its bandwidth at ff and 125 C.** With the calibrated factor of
  1.40 on the first stage's bandwidth, the extracted comparator with pole capacitors of 8 by
  8 um put the first stage's share at ff and 125 C above its budget of 8e-9 V^2 (89.4 uV
  rms), though the jitter row itself was met. The pole capacitors are now 10 by 8 um, which
  gave 87.6 uV there at the same factor. The larger plate lengthens the pole's lag and with
  it the comparator's delay (Comparator layout). The calibration run again on the 10 by 8 um
  design measured a first-stage factor of 1.49, and at that factor the share at ff and 125 C
  is 90.4 uV (8.2e-9 V^2), 2% above the budget; a factor measured from about 50 periods
  scatters by some 20% (design review, Jitter calibration).
- **Trim floor after the rework (R-8).** The longer loop and the wider input pair moved the
  trim at tt from code 36 to code 15 with the timing resistor unchanged, so slow_cold could
  not reach 16 MHz. The timing resistor went from 22.0 to 15.9 kohm in two steps (see the
  half-cell layout notes), and the enable switch from 12 to 14 um to keep its on-resistance
  near 0.5% of R.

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
- **Delay after extraction.** From IN crossing REF to OUT at mid-supply the extracted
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
  between them is at the top plate's potential. The output stage was then reworked for the
  extracted load (see Comparator designed for noise).
- **Delay at the crossed corners (open).** At ss, 1.62 V and 125 C with resistors and
  capacitors high the extracted comparator took 4.26 ns, and at ff, 1.98 V and 125 C with
  them high 3.97 ns, against 3.85 ns at slow_cold on the same netlist (pole capacitors of
  8 by 8 um). The first-stage pole alone lags 2.46 and 2.50 ns there, against 1.89 ns at tt
  and 1.23 ns at ff, 1.62 V, 125 C with them low. The load resistors' sheet and temperature
  coefficient and the MIM corner all enter its time constant, and the bias current, which
  follows kT/R, slows the later stages by about 0.3 ns when the resistors are high. A MIM of
  6 by 6 um in place of 8 by 8 cut the lag at ss and 125 C only to 2.06 ns, since the MIM is
  less than half of the node's capacitance. Both hot corners with the passives high are now
  corners of the comparator's own configuration, where its delay row stays pending.

DAC
---

- **Fine range widened by the units alone (R-11).** Tap units of 6 by 2.2 um in place of 3 by
  1 um widened alpha's span by 9% and took fine_range_down at fast_hot from 5.05 to 5.52%,
  but every code step grew with it, and the dithered resolution (a stretch row of 120 ppm)
  went to 124.6, 130.2 and 117.2 ppm at tt, slow_cold and fast_hot (trim and codes benches,
  extracted comparator and half-cells). The range was short hot and the step coarsest cold,
  so the span must grow with temperature.
- **Fine range short at 1.62 V and 125 C.** There the range below the mid code was 4.886% at
  tt and 4.890% at fast_hot, and 5.005% at slow_cold (trim bench, settled records, extracted
  comparator and half-cells). The n+ lower leg raises alpha as it warms, so ln(alpha(128) /
  alpha(0)) fell from 0.0685 at 27 C to 0.0657 at 125 C at tt, and at the low supply the
  comparator's delay moves with V_C and takes part of the span. The corners' own benches
  never ran hot below 1.98 V. An n+ shunt across the tap segment now carries 35% of its
  current and raises the span's TC from about 70 to 240 ppm/K, and the units grew to 4.8 by
  2.57 um. The range below mid there is 5.146, 5.095 and 5.291% (same bench). Scaled from
  the DAC's operating points, widening the span alone by the 4% that tt allows would have
  lifted slow_cold's dithered resolution to about 124 ppm, and n+ shares of 45 to 65% took
  the slow process's range at 125 C below the 35% share's, because n+ moves less with the
  resistor corner than poly does.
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
  reltol = 1e-4, where the scatter is about 0.01% apart from single short periods (below).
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
- **Silent trrandom current sources.** In ngspice 45 a current source with a trrandom value
  drew nothing: a 22 kohm and 1.2 pF node fed by one showed 0 V rms, where kT/C is 59 uV. The
  transient-noise runs drive a voltage-controlled current source from a trrandom voltage on
  a node of its own.
- **Noise floor from V_C's source.** With V_C fed through 20 kohm onto its 7 pF decap, the
  comparators' kickback moved V_C from period to period over a 140 ns time constant, and the
  noise-free run's period spread was 2.19 ps rms at tt. Fed through 1 kohm, as the core ramp
  benches are, the floor is 0.52 ps.
- **Single short periods.** At tt and fast_hot a single period now and then comes out
  0.05 to 0.14% short, anywhere in a record, and which periods do so changes with the
  matrix solver and with the step sequence. None were seen at slow_cold's own supply and
  temperature. They set the wakeup figure at tt and fast_hot: the same waveform judged with
  its record cut at 2.8 to 3.6 us gave 0.05 to 0.10% at tt and 0.05 to 0.09% at fast_hot.
  A frequency from three or four periods moves by up to about 0.07% for the same reason.
  No fix, because every such figure is far inside its limit, but a change of a bench is
  judged against this scatter.
- **V_C started at code 0 under the modulator.** The first osc run with the modulator in
  Icarus ran 0.8% slow at tt (15.871 MHz at a mean code of 128.43). d_cosim's outputs are
  all low at the operating point, before Icarus has run, so the DAC's operating point was
  that of code 0, and V_C then crept up through the tap resistance and the decap for the
  whole record (0.589 V at the start, 0.629 V after 630 ns). The bench now carries CODE7
  inverted out of Icarus and inverts it back with a kit inverter, so the operating point
  sees the reset code 128, and RESET_N falls after time zero, because the kit's flip-flop
  models ignore a reset level held from the start. The same run then gave 16.003 MHz.

Model
-----

- **One loop delay for the whole bank.** The model's first cut had one t_loop at each supply
  and temperature, and missed the whole circuit by 0.91% at slow_cold. The comparator's delay
  depends on the ramp's slope at the trip, so t_loop moves by +0.5 ns over the coarse bank at
  slow_cold and by -1.0 ns at fast_hot. The model bench now fits R C and t_loop at coarse
  codes 0 and 127, and both are linear in the code between them.
- **Kickback on V_C.** Fitted so, the model was still 0.69% off at fast_hot. A whole-circuit
  run with V_C probed showed V_C 12 mV below its tap at the first trip and 7.7 mV below by the
  twelfth, recovering through its 210 ns pole: the comparators' input pairs pull on V_C near
  the trip, and the decap holds the dip. The core ramps had fed V_C through 1 kohm and saw a
  4.3 mV dip. They now take V_C through the DAC's own resistance and decap, both from the DAC
  run, and the error at fast_hot is 0.20%. About 0.2% of that is the linear fit between the
  bank's ends.

Run time
--------

The first four were met on the schematics of the first cut, before the blocks were drawn,
the last with both blocks extracted.

- **Benches past the 30-minute limit.** On a shared 2.0 GHz machine the trim bench at tt
  stopped at 30 minutes after 8 of its 10 whole-circuit runs (1,625 CPU seconds), and the
  wakeup bench at tt stopped there too. Given more time they took 1,973 and 1,452 CPU
  seconds, and trim at fast_hot took 2,308 s over 39 minutes. A whole-circuit run spent
  98 of its 232 s in Sparse 1.3 factoring and solving the matrix. The whole-circuit decks
  now use KLU (111 s for the same run), the trim bench confirms its seed with one
  whole-circuit run where the core predicts both neighbours clearly farther from 16 MHz,
  and every whole-circuit record ends soon after the last edge that it needs.
- **Larger maximum step.** The transient's maximum step is its tstep of 0.5 ns. With a
  maximum step of 1 ns the whole circuit at tt ran 0.07% slow, and with 2 ns 0.13% slow,
  for 26% and 13% less time. Gear integration ran 0.03% slow and took 23% longer. The
  step stays at 0.5 ns with trapezoidal integration.
- **Conditional parts in the start-up deck.** ``.if`` blocks that would have kept the whole
  circuit out of the 10 ms ramp stopped ngspice while it read the kit: any ``.if`` in a
  deck that includes the kit gave undefined kit parameters (``rrdl``, ``crdlm2`` and
  more). The whole circuit stays in the slow-ramp run, at zero supply.
- **KLU in the DAC sweep.** With KLU and reltol = 1e-6, the DAC bench's DC points failed
  Newton and gmin stepping, most of them source stepping too, and ngspice fell back to a
  transient operating point for each. The sweep at slow_cold had not finished after
  9 minutes, against 87 s with Sparse 1.3. The DAC bench keeps Sparse 1.3. So does the
  coarse bench, where KLU saved only 14% and moved single discharges by up to 42 ps, which
  its step figure would carry, and the jitter bench, whose ``.noise`` KLU breaks.
- **CPU time after the blocks were drawn.** The sign-off's benches took about 7,700 CPU
  seconds on the first cut's schematics after the cuts above. With the reworked comparator
  and both blocks extracted, the CI run of commit 7aeaddb took 10,519 CPU seconds, against
  the 8,000 allowed. Two causes were measured. The DAC's transmission-gate tree, 1,020 devices
  that are static while CODE is fixed, carries about four fifths of every whole-circuit
  run: a copy of the osc deck at tt took 33 CPU seconds with the DAC replaced by a divider,
  against 157 s as the bench runs it. And
  Magic extracts every finger as a device, 110 in the comparator against the schematic's 27,
  which took the coarse bench from 76 to 190 s a run. The specification names the
  transmission-gate tree, so the tree stays. A maximum step of 2 ns, tried on the coarse,
  wakeup and start-up decks, saved 11 to 25% but moved single discharges by up to 36 ps and
  the start-up figure from 462 to 570 ns at tt, and was not taken. Not yet fixed; listed in
  ``signoff/pending`` (cpu_budget).

- **Whole-circuit runs as sessions.** The trim bench ran each of its 13 or so whole-circuit
  records as its own ngspice run. Its drift grid and fine-range runs now share one ngspice
  session for each supply: the pins are driven from sources that the session alters, and
  ``option temp`` sets the temperature between runs. A session at 27 C then 125 C gave
  periods equal to those of separate runs to every printed digit. The saving is small,
  because with the sign-off's start-up file a whole-circuit run spends only about 4 CPU
  seconds reading the kit and solving its operating point, against 46 s for a 260 ns
  transient at tt (a session of two such runs took 91 s, two runs 100 s). A first timing
  made without that start-up file had put 54 s on reading the kit, and that figure does
  not hold for the benches. The transient, and in it the DAC's 1,020 tree devices, remains
  what costs.
- **Coarse bench slots.** Each code's slot went from 120 to 100 ns and then to 90 ns. The
  longest discharge, code 127 at slow_cold, ends 79 ns into its slot, so the code still
  changes after the trip. The largest step moved from 0.941% to 0.945% and then 0.935% at
  slow_cold, and from 0.872% to 0.865% at fast_hot: V_C's divider and decap recover from the
  comparator's kickback between discharges, and have less time to do so in a shorter slot.

Planted faults
--------------

- **Layout fault patch out of date.** The half-cells' planted layout fault was written
  against the layout script before the middle-node straps gained their rule for short
  segments (see Half-cell layout). After that change its hunk no longer applied, and the
  faults check of the half-cells' configuration failed in CI with a patch error, before
  LVS could judge the fault. The patch was taken again against the current script, with the
  same slip (R1A's right-hand strap on R2B). Any edit of a layout script near a patched line
  now means taking its fault patch again.
