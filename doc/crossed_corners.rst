Crossed corners
===============

The locked corners pair the slow process with a low supply, the cold end and high resistors
and capacitors, and the fast process with the opposite of each. A block that fails only where
these cross would not show there. Each block's shortest bench was therefore run once at nine
crossed corners, on the circuits, benches and configurations of commit 887269f. The comparator
and the half-cells are simulated from their extracted layouts (Magic, capacitance only), and
the bias, DAC and trim bank from their schematics. No circuit, limit or bench was changed.

What was run
------------

==================  =======  ======  ===========  ========================
corner              process  supply  temperature  resistors and capacitors
==================  =======  ======  ===========  ========================
ss_hot              ss       1.62 V  125 C        high
ff_cold             ff       1.98 V  -40 C        low
ff_low_supply       ff       1.62 V  125 C        low
ss_passives_low     ss       1.62 V  -40 C        low
ff_passives_high    ff       1.98 V  125 C        high
sf_cold, fs_cold    sf, fs   1.62 V  -40 C        typical
sf_hot, fs_hot      sf, fs   1.98 V  125 C        typical
==================  =======  ======  ===========  ========================

The benches, and the rows that judge them:

- osc, the whole circuit at fine code 128 and coarse code 37 (frequency_every_corner; the
  running current is printed but its row holds at tt alone)
- startup, the bias after release and after a slow supply ramp, and CLK after the whole
  circuit's ramp (bias_startup)
- dac, all 256 codes at the nominal process (vc_monotonic_corners)
- coarse, one discharge per coarse code at the nominal process (coarse_step_corners)
- pd, the whole circuit in power-down (power_down_current)
- comparator, the bench of the comparator's own configuration (trip_delay)
- halfcells, the bench of the half-cells' own configuration (discharge_in_trim_range)

``make crossed`` runs ``hagro/crossed.py``. It writes ``build/crossed/hagro.toml``,
``hagro_comparator.toml`` and ``hagro_halfcells.toml``, each of which includes the
configuration of the same name in ``signoff/`` and adds the nine corners, checks each with
``signoff validate``, and then runs ``signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1``
for every pair, two at a time. Each run's folder is ``build/crossed/runs/CORNER_BENCH``, and
the run names in the tables below are these folders. ``make crossed CROSSED="ss_hot osc"``
reruns a subset.

The included configurations behave as follows:

- An include nests. ``build/crossed/hagro.toml`` reaches the locked limits through
  ``signoff/hagro.toml``, and the decks carry its ``reltol=1e-4`` and its layout keys.
- The added corners join the included ones, and ``signoff validate`` accepts the result.
- ``--corner`` replaces the corners of every row. frequency_typical and running_current, which
  hold at tt alone, are then judged at each crossing too. Those verdicts mean nothing and are
  left out here.
- ``--samples 0`` leaves out the sampled rows coarse_step and vc_monotonic, so the rows
  coarse_step_corners and vc_monotonic_corners judge the nominal process at the crossing.
- The half-cells' row fixes 1.8 V and 27 C, so its figure follows the process and the
  passives alone. ss_hot repeats slow_cold there, and ff_cold and ff_low_supply repeat
  fast_hot.

For comparison, the locked corners were run on the same commit with
``signoff sim signoff/hagro.toml osc``, ``signoff sim signoff/hagro_comparator.toml comparator``
and ``signoff sim signoff/hagro_halfcells.toml halfcells``, into ``build/crossed/locked/``.

Results
-------

Every row is met at every crossing except the comparator's delay. Each figure below comes
from the run named beside it.

**osc.** The frequency must lie between 10 and 24 MHz.

==================  =========  ===========  =======  ======================
corner              MHz        current, uA  verdict  run
==================  =========  ===========  =======  ======================
ss_hot              12.663     445.7        met      ss_hot_osc
ff_cold             22.877     523.2        met      ff_cold_osc
ff_low_supply       22.758     604.9        met      ff_low_supply_osc
ss_passives_low     21.887     475.2        met      ss_passives_low_osc
ff_passives_high    13.173     471.9        met      ff_passives_high_osc
sf_cold             16.695     386.8        met      sf_cold_osc
fs_cold             16.676     394.1        met      fs_cold_osc
sf_hot              16.456     554.6        met      sf_hot_osc
fs_hot              16.783     556.9        met      fs_hot_osc
==================  =========  ===========  =======  ======================

At the locked corners the same commit gives 16.806 MHz and 466.9 uA at tt, 12.801 MHz at
slow_cold and 22.599 MHz at fast_hot (run locked/osc). ss_hot and ff_cold therefore set the
ends of the untrimmed range, 12.663 and 22.877 MHz, and ff_cold is 4.7% inside the upper limit.
Note that the tt figure lies 0.006 MHz above the 16.8 MHz of frequency_typical.

**startup.** The bias must settle within 1000 ns, and CLK ran after the whole-circuit ramp at
every crossing.

==================  =======  =======  ======================
corner              ns       verdict  run
==================  =======  =======  ======================
ss_hot              692.2    met      ss_hot_startup
ff_cold             444.7    met      ff_cold_startup
ff_low_supply       583.7    met      ff_low_supply_startup
ss_passives_low     257.7    met      ss_passives_low_startup
ff_passives_high    468.8    met      ff_passives_high_startup
sf_cold             502.3    met      sf_cold_startup
fs_cold             522.2    met      fs_cold_startup
sf_hot              232.4    met      sf_hot_startup
fs_hot              267.1    met      fs_hot_startup
==================  =======  =======  ======================

**dac.** No code step may be flat or falling. The smallest step is printed beside the count.

==================  =====  ===================  =======  ======================
corner              steps  smallest step, uV    verdict  run
==================  =====  ===================  =======  ======================
ss_hot              0      308.7                met      ss_hot_dac
ff_cold             0      348.9                met      ff_cold_dac
ff_low_supply       0      286.5                met      ff_low_supply_dac
ss_passives_low     0      299.4                met      ss_passives_low_dac
ff_passives_high    0      357.8                met      ff_passives_high_dac
sf_cold             0      290.6                met      sf_cold_dac
fs_cold             0      291.0                met      fs_cold_dac
sf_hot              0      358.8                met      sf_hot_dac
fs_hot              0      359.0                met      fs_hot_dac
==================  =====  ===================  =======  ======================

**coarse.** The largest step between adjacent coarse codes must be at most 2%.

==================  =======  =======  ======================
corner              step, %  verdict  run
==================  =======  =======  ======================
ss_hot              0.972    met      ss_hot_coarse
ff_cold             0.843    met      ff_cold_coarse
ff_low_supply       0.893    met      ff_low_supply_coarse
ss_passives_low     0.759    met      ss_passives_low_coarse
ff_passives_high    1.003    met      ff_passives_high_coarse
sf_cold             0.876    met      sf_cold_coarse
fs_cold             0.877    met      fs_cold_coarse
sf_hot              0.880    met      sf_hot_coarse
fs_hot              0.942    met      fs_hot_coarse
==================  =======  =======  ======================

**pd.** The supply current in power-down must be at most 5 uA.

==================  =======  =======  ======================
corner              uA       verdict  run
==================  =======  =======  ======================
ss_hot              0.035    met      ss_hot_pd
ff_cold             0.0036   met      ff_cold_pd
ff_low_supply       0.544    met      ff_low_supply_pd
ss_passives_low     0.0022   met      ss_passives_low_pd
ff_passives_high    1.006    met      ff_passives_high_pd
sf_cold             0.0020   met      sf_cold_pd
fs_cold             0.0021   met      fs_cold_pd
sf_hot              0.092    met      sf_hot_pd
fs_hot              0.483    met      fs_hot_pd
==================  =======  =======  ======================

**comparator.** The delay from IN crossing REF to OUT must lie between 1.7 and 3.2 ns.

==================  =======  =======  ========================
corner              ns       verdict  run
==================  =======  =======  ========================
ss_hot              4.259    missed   ss_hot_comparator
ff_cold             2.754    met      ff_cold_comparator
ff_low_supply       2.568    met      ff_low_supply_comparator
ss_passives_low     2.883    met      ss_passives_low_comparator
ff_passives_high    3.965    missed   ff_passives_high_comparator
sf_cold             3.307    missed   sf_cold_comparator
fs_cold             3.368    missed   fs_cold_comparator
sf_hot              3.673    missed   sf_hot_comparator
fs_hot              3.209    missed   fs_hot_comparator
==================  =======  =======  ========================

The same commit gives 3.439 ns at tt, 3.854 ns at slow_cold and 2.943 ns at fast_hot (run
locked/comparator), so the row already misses at two locked corners and stands in the pending
list.

**halfcells.** Each cell's discharge at 1.8 V and 27 C must lie between 13.0 and 26.4 ns.

==================  =======================  =======  ========================
corner              cell 1 / cell 2, ns      verdict  run
==================  =======================  =======  ========================
ss_hot              22.331 / 22.318          met      ss_hot_halfcells
ff_cold             14.025 / 14.012          met      ff_cold_halfcells
ff_low_supply       14.025 / 14.012          met      ff_low_supply_halfcells
ss_passives_low     13.826 / 13.817          met      ss_passives_low_halfcells
ff_passives_high    22.659 / 22.642          met      ff_passives_high_halfcells
sf_cold             17.989 / 17.971          met      sf_cold_halfcells
fs_cold             17.989 / 17.971          met      fs_cold_halfcells
sf_hot              17.989 / 17.971          met      sf_hot_halfcells
fs_hot              17.989 / 17.971          met      fs_hot_halfcells
==================  =======================  =======  ========================

The locked corners give 17.99 ns at tt, 22.33 ns at slow_cold and 14.02 ns at fast_hot (run
locked/halfcells). ss_passives_low is the shortest, 6% above the lower bound.

What failed
-----------

**Comparator delay at ss_hot and ff_passives_high.** The row misses at six crossings, and at
ss_hot (4.26 ns) and ff_passives_high (3.97 ns) by more than at any locked corner. To find
where the time goes, the deck of each comparator run was rerun with a measure of the moment
the first stage's outputs OUT1A and OUT1B cross, which splits the delay into the first-stage
pole's lag and the stages after it. At ss and 1.62 V the kit's resistor and capacitor
corners were also set apart, from the deck of ss_passives_low_comparator. The bias unit's
current was read from a copy of its mirror.

====================================  =====  ===========  =============  ========  ===========
case                                  pole   after pole   delay, ns      unit, uA  from run
====================================  =====  ===========  =============  ========  ===========
ss, -40 C, res low, cap low           1.45   1.44         2.88           4.78      ss_passives_low_comparator
ss, -40 C, res low, cap high          1.63   1.44         3.07           4.78      ss_passives_low_comparator
ss, -40 C, res high, cap low          1.88   1.73         3.61           3.38      ss_passives_low_comparator
ss, -40 C, res high, cap high         2.11   1.74         3.85           3.38      ss_passives_low_comparator
ss, 125 C, res low, cap low           1.70   1.47         3.17           6.81      ss_passives_low_comparator
ss, 125 C, res high, cap high         2.46   1.80         4.26           4.81      ss_passives_low_comparator
ff_low_supply                         1.23   1.34         2.57           6.46      ff_low_supply_comparator
ff_cold                               1.47   1.28         2.75           4.95      ff_cold_comparator
tt                                    1.89   1.55         3.44           4.72      locked/comparator
ff_passives_high                      2.50   1.46         3.97           4.80      ff_passives_high_comparator
====================================  =====  ===========  =============  ========  ===========

The pole's lag runs from 1.23 to 2.50 ns across the corners. The high_po sheet moves the load
resistors XR1A and XR1B by -15 to +14%, which moves the lag by 0.43 to 0.48 ns, and the MIM
corner adds 0.18 to 0.23 ns. From -40 to 125 C the lag grows by 0.25 to 0.35 ns, against the
0.14 to 0.20 ns that the resistors' own temperature coefficients (9.4% over the range) would
give. The stages after the pole slow by about 0.3 ns with the resistors high, because the bias
unit is a weak-inversion beta multiplier whose current follows kT/R (3.38 against 4.78 uA at
-40 C), and hardly move with temperature. At ss_hot and ff_passives_high the pole alone
therefore takes 2.46 and 2.50 ns of the 3.2 ns, which leaves the stages after it 0.74 and 0.70
ns, against the 1.80 and 1.46 ns they take now and the 1.5 ns that the row's reason allows
them.

A smaller pole capacitor alone does not close this. With XC1A and XC1B cut from 8 by 8 to
6 by 6 um in the extracted netlist, the lag at ss_hot fell only from 2.46 to 2.06 ns
(delay 3.85 ns), because the MIM is less than half of the node's capacitance. The rest is
device and wiring capacitance on OUT1A and OUT1B, about 40 fF of it wiring.

Since this run, ss_hot and ff_passives_high are corners of the comparator's own
configuration, so that its row is held where it is worst, and the row stays in the pending
list. Closing it there needs the pole node sized for resistors and capacitors high at 125 C.
A lag of 1.7 ns there needs the node's RC about 30% below that of this commit, taken from the
devices and wiring on the node as well as from the MIM. The noise bandwidth then rises by the
same factor, about 1.45, which the jitter budget (architecture, Comparator noise and the
jitter estimate) must carry. The pole capacitors were later made 10 by 8 um for the first
stage's noise, which lengthens the lag (design review, R-3).

**DAC sweep at ff and -40 C (bench).** The row is met, but the run took 1,543 CPU seconds
against 51 to 67 at the other ss and ff crossings. That is above the 20 minutes allowed to one
run (architecture, Corners and benches) and close to signoff's limit of 30. At ff_cold every
one of the 256 points needed ngspice's dynamic gmin stepping (22 points at sf_cold, 4 at
fs_cold, none elsewhere). The deck of ff_cold_dac, cut to 32 codes, took 204 s as it is, 163 s
with the idle XSPICE element removed and 217 s at reltol = 1e-5, with gmin stepping at every
point in all three. Neither the warm start nor the tight tolerance is therefore the cause. The
cause is not found yet. If ff at -40 C becomes a corner of the DAC's row, the sweep must first
be made to converge without gmin stepping there.

Not run
-------

- trim, wakeup and jitter, which take 600 to 1,300 CPU seconds a corner. The jitter row
  already runs ss at 125 C through its own temperature points.
- The mismatch samples of coarse_step and vc_monotonic, which stay at tt.
- The running current's row, which holds at tt alone. At ff_low_supply, sf_hot, fs_hot and
  ff_cold the whole circuit draws 523 to 605 uA at the default codes.

CPU time
--------

CPU seconds of each run, from ``/usr/bin/time`` around ``signoff sim`` with two runs at a time
on a shared machine. Each figure includes signoff's extraction of the drawn blocks, a few
seconds a run.

==================  =====  =======  =====  ======  ==  ==========  =========  =====
corner              osc    startup  dac    coarse  pd  comparator  halfcells  total
==================  =====  =======  =====  ======  ==  ==========  =========  =====
ss_hot              321    432      57     161     24  11          5          1011
ff_cold             523    666      1543   165     56  14          6          2973
ff_low_supply       511    548      67     156     26  9           4          1322
ss_passives_low     535    604      51     140     27  10          5          1370
ff_passives_high    330    466      57     147     24  12          4          1040
sf_cold             399    481      240    161     25  9           5          1320
fs_cold             388    484      138    127     24  10          5          1176
sf_hot              352    451      55     123     21  10          4          1017
fs_hot              339    498      59     170     26  11          5          1108
==================  =====  =======  =====  ======  ==  ==========  =========  =====

The 63 runs took 12,337 CPU seconds, 3,698 of them in osc and 4,631 in startup. The reference
runs at the locked corners took 1,639 s (osc, three corners), 25 s (comparator) and 9 s
(half-cells).
