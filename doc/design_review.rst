Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan. Each finding below is a failing case that they worked through by hand, the change
that answered it, and the bench that now shows it. A second reading of the plan added R-1 and
R-2. Status is taken from the runs that made the README's results, on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - A rising comparator output into a NAND latch, whose inputs are active low, left both
       phases high at every corner, so both cells discharged and CLK stopped.
     - blocker
     - Active-high TRIPs set and reset a NOR latch built of two 3-input gates, PD on one and
       a grounded spare on the other. Power-down presets the latch for cell 1.
     - osc, wakeup
     - met: CLK runs at every corner (osc 11.64 to 22.17 MHz), wakeup error at most 0.10%
   * - DR-2
     - A frequency bench started from ``.op`` with PD released has no consistent operating
       point. Newton lands on a metastable latch and the measures run on a stalled start.
     - blocker
     - ``.ic`` without ``uic`` on the latch, X1 and X2; VC takes its own DC value. The first
       two periods are dropped and the period measurement refuses a short record.
     - osc, trim, pytest ``test_truncated_waveform_fails``
     - met: osc, wakeup and trim start so at every corner; pytest passes
   * - DR-3
     - CODE changes every period in the product but stayed fixed in every whole-circuit run.
     - major
     - The osc bench and the model's mid-code run will drive CODE from the synthesised
       modulator through d_cosim.
     - osc with the modulator, model_agreement
     - open: the modulator is not built, listed in ``signoff/pending``
   * - DR-4
     - The six-bit bank could not reach 16 MHz at the fast corner (16.3 to 16.9 MHz at code
       63), and its step at code 0, slow_cold, was 1.9 to 2.0%.
     - major
     - Seven bits, a unit near 1.2% of C0 = 0.89 pF, R of 22 kohm.
     - trim (in_range_low, in_range_high), coarse (10 mismatch samples)
     - met: fine code 0 at most 15.01 MHz and 255 at least 16.72 MHz after the trim at every corner; coarse step at most 1.44% over 10 samples at tt and 1.28% at the other corners
   * - DR-5
     - The temperature null needs 830 ppm/K between the string's legs. p+ diffusion reaches
       745 and leaves 83 ppm/K of slope.
     - major
     - The lower leg is n+ diffusion with a short high_po trim segment, sized for the
       smallest peak to peak over -40 to 125 C. The bow is budgeted at 1.4%.
     - trim (drift at all three corners)
     - met on the schematic: drift 2.34, 2.60 and 2.12% at tt, slow_cold and fast_hot
   * - DR-6
     - Gate delay at ss, -40 C, 1.6 V is 1.66 to 1.85 times typical, so a 2 to 3 ns loop
       swings 0.6 to 1.0 ns and the drift total reaches 3.6 to 5.2%.
     - major
     - t_loop at most 1.5 ns at tt and 2.0 ns at slow_cold, switches two or three gates from
       the comparator, swing at most 0.35 ns.
     - trim (drift)
     - drift met (above). The loop delay is not a row and has no bench of its own; in a schematic bench of the comparator alone, run while it was designed and not kept in the project, it swung 0.42 to 0.51 ns over the corners, above the 0.35 ns aimed at
   * - DR-7
     - Diode loads put the first comparator stage's output near 0.87 V at slow_cold, which
       left the second pair's tail 0.09 to 0.13 V.
     - major
     - Resistive first-stage loads put its output common mode near 0.2 to 0.4 V.
     - osc and trim at slow_cold, jitter at slow_cold
     - met: the whole circuit runs and trims at slow_cold, and jitter there is at most 6.60 ps
   * - DR-8
     - At ss, 1.62 V and 125 C an untrimmed code read 10.7 to 13.6 ps, and the kT/C of a
       2 pF decap on VC added 4.9 ps that the budget left out.
     - major
     - A 5 to 7 pF decap on VC, comparator noise at most 80 uV rms, and a jitter bench that
       trims first and takes REF from the DAC.
     - jitter at -40, 27 and 125 C at every corner
     - open: jitter misses at tt 125 C (21.5 ps) and at fast_hot 27 and 125 C (12.2 and 41.8 ps); listed in ``signoff/pending``
   * - DR-9
     - Unbiased comparators after release could hold a latch state with both cells
       discharging, a slow supply ramp with PD low gave no preset at all, and the start-up
       bench watched only the bias.
     - major
     - Both TRIPs asserted reset both cells, which clears them. Comparator outputs are low
       while unbiased. The start-up bench also runs the whole circuit through a supply ramp
       with PD low and fails unless CLK runs. The start-up circuit draws nothing in
       power-down.
     - startup, wakeup, pd
     - met: bias within 1% at most 852 ns after release or ramp, CLK runs after the whole-circuit ramp, power-down current at most 1.09 uA
   * - DR-10
     - At the plan's own rate, wakeup over 8 us and trim's 17 whole-circuit runs passed the
       30-minute limit for one run.
     - major
     - wakeup runs 3.5 us, trim seeds its code by a core-only ramp search and confirms it
       within one code, the drift grid has 7 points, tstep is 0.5 ns.
     - CI wall time, README CPU table
     - the benches take about 9,650 CPU seconds in all (README, CPU time), about 20 minutes on 8 cores
   * - R-1
     - A start-up bench that ramps the supply over 1 to 2 us lets 50 fF of stray coupling
       inject about 80 nA and start the bias. At a 10 ms ramp the same coupling gives 8 pA
       and a weak start-up stays at zero current, while the row passes and checks only CLK.
     - major
     - The bias with both comparators is ramped over 10 ms with PD low at every corner, and
       its 1% settling is taken from the end of the ramp, against the current after a PD
       release. The whole-circuit ramp stays as a functional check.
     - startup (bias_startup)
     - fixed: the 10 ms ramp settles within 1% at every corner; bias_startup at most 852 ns
   * - R-2
     - With no layout, every row passes on schematics with estimated wire loads. At
       slow_cold the trim lands near code 8, about 100 fF of margin on X. If the drawn
       half-cell and comparator add 200 fF more than estimated, code 0 runs about 9% slow
       and the fine range no longer reaches 16 MHz.
     - major
     - The comparator and half-cells get configurations of kind analog with DRC, LVS and
       extracted simulation, and their extracted netlists replace the schematics in the
       whole-circuit, coarse and jitter benches. R, C and the bank are resized then.
     - the drawn comparator and half-cells, ``hagro_halfcells`` (discharge_in_trim_range)
     - open: the half-cells are drawn and pass their own configuration, with the timing
       segments cut from 46.5 to 42.5 um for the extracted load. Their netlist is not yet in
       the whole-circuit benches, and the comparator is not drawn, listed in
       ``signoff/pending``
