Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan. Each finding below is a failing case that they worked through by hand, the change
that answered it, and the bench that now shows it. A second reading of the plan added R-1 and
R-2. The first cut was then read as netlists and waveforms and its benches rerun outside CI,
which gave R-3 to R-5, and a reading of the revised plan gave R-6 to R-9.

Status is taken from the CI run named in the README's results (the ``.ci/run`` of commit
43d07a1 on a clean clone with eight logical cores), where the comparator
and the half-cells are simulated from their extracted layouts (capacitance only) and the
bias, the DAC and the trim bank from their schematics, unless a row names another run.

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
     - met: CLK runs at every corner (osc 12.14 to 21.60 MHz), wakeup error at most 0.032%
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
     - The osc bench runs the modulator's synthesised netlist (the stock flow's synthesis,
       sky130hd cells) in Icarus through d_cosim at fine word 514, clocked by CLK through a
       bridge, with CODE reaching the DAC through kit buffers. The model carries V_C's
       pole. The model bench's whole-circuit run at fine code 128 drives the pins directly:
       at fine word 512 the modulator's output is 128 in every period, so that run is the
       same circuit at the same code.
     - osc with the modulator, model_agreement
     - met: CODE took 128 and 129 over the measured periods at every corner, and osc gave
       16.008, 12.140 and 21.601 MHz at tt, slow_cold and fast_hot; the model agrees with the
       whole circuit at fine code 128 within 0.041, 0.022 and 0.184%
   * - DR-4
     - The six-bit bank could not reach 16 MHz at the fast corner (16.3 to 16.9 MHz at code
       63), and its step at code 0, slow_cold, was 1.9 to 2.0%.
     - major
     - Seven bits, a unit near 1.2% of C0, and the timing resistor sized for the trim range
       (R-8).
     - trim (in_range_low, in_range_high), coarse (10 mismatch samples)
     - met: fine code 0 at most 15.10 MHz and 255 at least 16.70 MHz after the trim at every corner; coarse step at most 0.90% over 10 samples at tt and 0.94% at the other corners (slots of 90 ns)
   * - DR-5
     - The temperature null needs 830 ppm/K between the string's legs. p+ diffusion reaches
       745 and leaves 83 ppm/K of slope.
     - major
     - The lower leg is n+ diffusion with a short high_po trim segment, sized for the
       smallest peak to peak over -40 to 125 C. The bow is budgeted at 1.4%.
     - trim (drift at all three corners)
     - met: drift 1.70, 2.43 and 1.19% at tt, slow_cold and fast_hot
   * - DR-6
     - Gate delay at ss, -40 C, 1.6 V is 1.66 to 1.85 times typical, so a 2 to 3 ns loop
       swings 0.6 to 1.0 ns and the drift total reaches 3.6 to 5.2%.
     - major
     - t_loop outside the pole at most 1.5 ns at tt and 2.0 ns at slow_cold, switches two or
       three gates from the comparator, swing at most 0.35 ns (R-6).
     - trim (drift), ``make loop-delay VIEW=extracted``
     - drift met (DR-5). The loop budget is missed; see R-6
   * - DR-7
     - Diode loads put the first comparator stage's output near 0.87 V at slow_cold, which
       left the second pair's tail 0.09 to 0.13 V.
     - major
     - Resistive loads on both stages of the comparator designed for noise, the first
       stage's output near 0.44 V.
     - osc and trim at slow_cold, jitter at slow_cold
     - met: the whole circuit runs and trims at slow_cold, and jitter there is at most 7.26 ps
   * - DR-8
     - At ss, 1.62 V and 125 C an untrimmed code read 10.7 to 13.6 ps, and the kT/C of a
       2 pF decap on VC added 4.9 ps that the budget left out.
     - major
     - A 5 to 7 pF decap on VC, the comparator designed for noise (R-3), and a jitter bench
       that trims first and takes REF from the DAC.
     - jitter at -40, 27 and 125 C at every corner
     - met on the calibrated estimate: at most 7.26 ps (R-3)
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
     - met: bias within 1% at most 567 ns after release or ramp, CLK runs after the whole-circuit ramp, power-down current at most 1.01 uA
   * - DR-10
     - At the plan's own rate, wakeup over 8 us and trim's 17 whole-circuit runs passed the
       30-minute limit for one run.
     - major
     - See R-5.
     - CI wall time, README CPU table
     - see R-5
   * - R-1
     - A start-up bench that ramps the supply over 1 to 2 us lets 50 fF of stray coupling
       inject about 80 nA and start the bias. At a 10 ms ramp the same coupling gives 8 pA
       and a weak start-up stays at zero current, while the row passes and checks only CLK.
     - major
     - The bias with both comparators is ramped over 10 ms with PD low at every corner, and
       its 1% settling is taken from the end of the ramp, against the current after a PD
       release. The whole-circuit ramp stays as a functional check.
     - startup (bias_startup)
     - met: the 10 ms ramp settles within 1% at every corner; bias_startup at most 567 ns
   * - R-2
     - With no layout, every row passes on schematics with estimated wire loads. At
       slow_cold the trim lands near code 8, about 100 fF of margin on X. If the drawn
       half-cell and comparator add 200 fF more than estimated, code 0 runs about 9% slow
       and the fine range no longer reaches 16 MHz.
     - major
     - The comparator and half-cells get configurations of kind analog with DRC, LVS and
       extracted simulation, and their extracted netlists replace the schematics in every
       bench. R, C and the bank were resized after extraction (R-8).
     - ``hagro_comparator`` and ``hagro_halfcells`` configurations, every bench of ``hagro``
     - met: both blocks drawn, DRC clean and LVS matched in CI; every transistor row of ``hagro`` is taken on their extracted netlists
   * - R-3
     - The first cut's jitter bench divided the noise at the comparator's high-gain decision
       node by that node's DC gain, which counts the input noise only below the node's
       4 MHz pole. A seeded transient-noise run of the core at tt gave 24.3 ps rms where the
       bench printed 4.0 ps.
     - blocker
     - The comparator is redesigned for noise: a wide first pair (113 uA) with resistor
       loads and a drawn MIM pole near 60 to 90 MHz, a second stage with resistor loads and
       a pole of its own, and the only high-gain node behind both. The jitter bench refers
       ``.noise`` to the timing node through a source in series with the comparator's
       input and integrates each stage's share to its own bandwidth times a factor from a
       seeded transient-noise calibration (below).
     - jitter at -40, 27 and 125 C at every corner, ``make jitter-transient``
     - met: at most 6.57, 7.26 and 6.17 ps at tt, slow_cold and fast_hot, each at 125 C, with the factor of 1.49. The first stage's share is at most 90.4 uV rms, at
       fast_hot and 125 C: 8.2e-9 V^2, 2% above the budget of about 8e-9 V^2 (87.6 uV at the
       earlier factor of 1.40), listed in ``signoff/pending`` (first_stage_noise)
   * - R-4
     - The first cut's output clamp closed a loop through the decision path whose gain fell
       from 26,000 at tt to 59 at fast_hot and 125 C, and no bench showed its stability.
     - major
     - No feedback loop in the decision path: the stages run forward from the inputs to OUT,
       and OUT is held low while the bias is off (bias detect on VBN).
     - the comparator's own configuration, jitter, pd, startup, wakeup
     - met: the comparator has no loop to show stable; power-down current at most 1.01 uA, and the start-up and wake-up rows met
   * - R-5
     - The first cut's benches took 9,650 CPU seconds before the model, the logic and the
       drawn blocks, against a 2-core machine with 120 minutes for CI and 30 for one run.
     - major
     - Whole-circuit decks on KLU, shorter records (osc 650 ns, wakeup 2.9 us after
       release, six periods a trim run), one trim confirmation run where the core decides,
       the trim's grid and fine runs in one ngspice session per supply, and coarse slots of
       90 ns.
     - README, CPU time, and CI's wall time
     - missed: the CI run of commit 43d07a1 took 13,450 CPU seconds on eight logical cores
       against 10,000. The trim bench's settled records at 1.62 V and 125 C added 2,324 s, so
       on two cores it would take about 106 minutes (an estimate, not run), within 120; the
       longest run is trim at slow_cold, 1,767 s. The DAC's transmission-gate tree carries
       most of each whole-circuit step (README, CPU time). Listed in ``signoff/pending``
       (cpu_budget)
   * - R-6
     - A loop of 4.5 ns at slow_cold with 1.6 ns in the pole leaves a gate path that swings
       like gates, 0.68 to 0.99 ns, and the drift reaches 4.1 to 5.1%.
     - major
     - The loop outside the pole is kept short: the comparator's stages after the pole, its
       output stage's high-gain node switching a strong device, and two or three gates to
       the switches. Budget 1.5 ns at tt, 2.0 ns at slow_cold, swing at most 0.35 ns.
     - drift, ``make loop-delay VIEW=extracted`` (README, Loop delay)
     - drift met (DR-5). The budget is missed on the extracted blocks: outside the pole 2.03 ns at tt and 2.26 ns at slow_cold at 1.8 V and 27 C, swings 0.38, 0.48 and 0.36 ns at tt, slow_cold and fast_hot. Listed in ``signoff/pending`` (loop_delay), with the comparator's own delay row, which carries this budget, after two attempts
   * - R-7
     - The first-stage pole sits at the second stage's input, so the second stage's noise is
       not filtered by it, and a calibration with sources only at the input cannot see it.
     - major
     - The second stage has its own line in the budget (45 uV), its share is integrated to
       its own bandwidth, and the calibration puts a source at its input, behind the pole.
     - jitter, ``make jitter-transient``
     - met: the second stage's share at most 44.7 uV; its factor is 1 (measured 0.506 and 0.617 on the present design)
   * - R-8
     - The 100 MHz pole lags each ramp by about 1.6 ns, so slow_cold would trim below the
       floor of code 4.
     - major
     - The timing resistor went from 22.0 to 17.5 kohm with the rework and to 15.9 kohm
       after extraction, and the pole capacitors are sized for noise, not for delay.
     - in_range_low and in_range_high at slow_cold, the trim code printed by trim
     - met: the trim lands at codes 44, 8 and 112 at tt, slow_cold and fast_hot
   * - R-9
     - A second-order modulator's output runs from the word's integer part to two above it,
       so fine words 1021 to 1023 all give 255, up to 340 ppm of error, and an error-feedback
       form fed with the clamped code winds up. An RTL bench that compares the RTL with the
       model's copy of the same modulator passes either way.
     - minor
     - The word is limited to 4..1015 inside the modulator, where the unclamped code stays
       in 0..255 whatever the error history, the error is taken from the unclamped level,
       and the clamp only guards. The RTL bench checks the 256-period mean of every constant
       word against FINE / 4 of the limited word within 1/256 of a code, at 4, 5, 1014 and
       1015 among others.
     - dsm (modulator_bench, modulator_reset), the planted fault
       ``dsm_second_feedback_dropped``
     - met: failures 0 and reset_unknowns 0; the planted fault fails modulator_bench in
       signoff's faults check
   * - R-11
     - At 1.62 V and 125 C the range below mid was 4.89% at tt and fast_hot.
     - major
     - An n+ shunt across the tap segment raises the span's TC.
     - trim (fine_range_down_hot, fine_range_up_hot)
     - met: at least 5.09% below and 5.33% above

Jitter calibration
------------------

Two runs of ``make jitter-transient`` (``hagro/noise_transient.py``) on the core with the
schematic comparator and half-cells, each at tt, 27 C and at slow_cold, 125 C, the worst
point of the estimate. Seed 7, trrandom step 50 ps, 3.6 us, the first two periods dropped,
53 or 54 periods measured. The densities are those of the same ``.noise`` that the jitter
bench runs: the first stage's in series with the comparator's input, the second stage's at its
input behind the pole, and 4kT/R at each timing node. A stage's factor is the noise
bandwidth that its measured per-trip noise implies (its variance over the injected density)
over that stage's pole.

.. list-table::
   :header-rows: 1

   * - Run
     - Point
     - Period jitter, ps rms: floor, first, second, resistor, all
     - Poles, MHz
     - Factors, first and second
   * - First run, pole capacitors 8 by 8 um (circuits of commit 887269f)
     - tt, 27 C, code 59
     - 0.96, 3.88, 2.20, 2.68, 4.41
     - 96.6, 453.9
     - 0.943, 0.553
   * - 
     - slow_cold, 125 C, code 19
     - 0.89, 5.95, 2.77, 3.57, 7.32
     - 75.2, 357.0
     - 1.404, 0.640
   * - Second run, pole capacitors 10 by 8 um (commit 7aeaddb)
     - tt, 27 C, code 57
     - 0.95, 4.00, 2.10, 2.53, 4.95
     - 86.0, 453.8
     - 1.157, 0.506
   * - 
     - slow_cold, 125 C, code 18
     - 1.00, 5.78, 2.74, 3.51, 7.34
     - 67.1, 357.0
     - 1.487, 0.617

The jitter bench takes the largest factor of the run on the present design, and never less
than 1: 1.49 for the first stage and 1.0 for the second. The second stage's measured factor is
below 1 at both points, so its share is counted to its full pole. An rms taken over about 50
periods has a standard error near 10%, so a measured factor, which goes with the square,
scatters by about 20%: the first run's 1.40 and the second's 1.49 agree within it.

At slow_cold and 125 C the estimate at factor 1.49 is 7.26 ps on the extracted blocks, where
the transient run of all sources together gave 7.34 ps on the schematic blocks with the noise
floor of 1.00 ps inside it. The coarse codes differ from the jitter bench's (57 and 18
against 44 and 7) because the transient runs use the schematic half-cells, whose load on X is
lighter.
