Coherent-sampling bench
-----------------------

The coherent-sampling bench (``benches/coherent.sp``) counts the ones that the comparator gives
over a 64-sample record of a sine and compares the count with that of an ideal comparator. The
ideal comparator has the offset and the sampling instant that the same run measures first, so
the count shows what the comparator gets wrong beyond a static offset and a fixed delay.

Stimulus
~~~~~~~~

The clock runs at 500 MHz and rises through vdd/2 at 0.2 ns + k x 2 ns. The inputs sit at a
common mode of vdd - 0.1 V, and half of the differential split is added to inp and half taken
from inn. During the record the split is a sine on bin 31 of 64 (31/64 x 500 MHz,
242.1875 MHz) with an amplitude of 120 mV, less a reference of 50 mV. The comparator therefore
decides the sign of 120 mV sin(...) - 50 mV - V_os. Each of q and qb carries 5 fF, as in the
overdrive bench. The transients use KLU and a 50 ps step.

On bin 31 the phase advances by 31 x 5.625 degrees from one decision to the next. Because 31
and 64 have no common factor, the 64 samples take every multiple of 5.625 degrees exactly once,
only in another order. The count of ones is therefore the number of k from 0 to 63 for which
120 mV sin(phase + k x 5.625 degrees) exceeds 50 mV + V_os, which you can work out by hand.

Offset and aperture delay
~~~~~~~~~~~~~~~~~~~~~~~~~

The control block of the deck first finds the offset as the offset bench does. It bisects a DC
split from -30 to +30 mV with ten halvings and then tries any end of the bracket that no
decision has confirmed. Each step is its own 4.15 ns transient with a warm-up decision at
0.2 ns and the reading at 2.2 ns, and q is read 1.95 ns after that edge. A time point is forced
every 20 ps from 2.18 to 2.5 ns, while the latch resolves.

It then finds the aperture delay, the time after the rising clock edge at which a small input
step stops changing the decision. The split steps from V_os - 5 mV to V_os + 5 mV with a 10 ps
ramp, timed at its middle. A step before the sampling instant leaves q high and a later one
leaves it low. The step time is bisected from 500 ps before to 500 ps after the edge at 2.2 ns
with nine halvings, which resolves 2 ps, and the ends are checked as for the offset. A negative
aperture delay means that the comparator samples the input before the clock edge, because the
preamplifier lags the input.

The deck fails, with a non-zero exit and no further figures, when q and qb are not on opposite
rails after a step, when an end of either bracket decides against its side, or when a bracket
has no switch point.

Phase
~~~~~

The ideal comparator samples at each rising edge plus the aperture delay. Since only the
phase within one 5.625 degree step matters, the deck tries 128 phases from 0 to 5.625 degrees
at the first sampling instant. It keeps the phase whose sample nearest the threshold
(50 mV + V_os) lies farthest from it. When that distance is under 2 mV, the deck prints
``coherent: no phase keeps every sample 2 mV from the threshold`` and exits with 1.

The record then runs two warm-up cycles and the 64 decisions from the edge at 4.2 ns, and it
stops at 132.19 ns, 10 ps before the edge after the last decision. The deck writes the
waveforms to ``coherent.txt`` and the offset, aperture delay, phase, amplitude and reference to
``coherent_setup.txt``. No time point is forced during the record. The offset bench found that
this can move a decision threshold by up to 0.12 mV, which the 2 mV margin covers.

Ideal comparator and count
~~~~~~~~~~~~~~~~~~~~~~~~~~

The post script ``benches/coherent.py`` reads both files from the run folder. It finds the 66
rising clock edges at vdd/2 and takes the sampling instants as the last 64 edges plus the
aperture delay. At each instant it interpolates v(inp) - v(inn), and the ideal decision is 1
where that sample exceeds V_os. q is read 20 ps before the next rising edge, where it must lie
within 10 % of vdd of its rail and qb on the other.

The post script exits with 1 and prints no figure in these cases:

- either file is missing, empty or unreadable, or the setup lacks an entry
- the record does not hold exactly 66 evenly spaced rising edges, or ends before the last reading
- the input at a sampling instant is more than 0.5 mV from the sine that the setup describes
- a sample lies less than 2 mV from V_os
- q and qb are not on opposite rails at a reading

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - meaning
     - from
   * - ``coherent_vos_mv``
     - offset found by the first bisection
     - deck
   * - ``aperture_ps``
     - sampling instant after the rising clock edge
     - deck
   * - ``phase_deg``
     - phase of the sine at the first sampling instant
     - deck
   * - ``least_margin_mv``
     - distance from V_os of the sample nearest to it
     - post script
   * - ``ones``, ``ideal_ones``
     - count of ones of q and of the ideal comparator over the 64 decisions
     - post script
   * - ``wrong_decisions``
     - decisions in which q differs from the ideal comparator
     - post script
   * - ``count_error``
     - magnitude of ``ones`` - ``ideal_ones``, held by the coherent_count row
     - post script

Only ``count_error`` has a row, which allows at most 1. Note that the count reacts little to
the sampling instant. A shift of every instant moves the 64 phases along their grid, and a
fixed arc of the circle always holds the same number of grid points give or take one. The count
of a comparator that samples at the falling edge therefore differs from the ideal count by at
most one, which the row allows.
``wrong_decisions`` compares each decision and shows such a fault. The expected failure in
``tests/test_coherent.py`` shows this on a synthetic record with V_os = 0.6 mV and phase 0,
where sampling at the falling edge gives ``count_error`` 1 and ``wrong_decisions`` 31.

Results
~~~~~~~

The figures below come from commit 6842114, with::

    signoff sim signoff/comparator.toml coherent --corner tt_1v80_27 --out /tmp/runs/coherent_tt2 -j 2
    signoff sim signoff/comparator.toml coherent --corner ss_1v60_125,ss_1v60_n40,ff_1v95_n40,ff_1v95_125 --out /tmp/runs/coherent_corners2 -j 2

on the extracted netlist, without mismatch. The tt run took 22 s on one core, and the other four
corners took 41 s on two.

.. list-table:: Coherent-sampling bench on the extracted netlist
   :header-rows: 1

   * - corner
     - V_os (mV)
     - aperture (ps)
     - phase (deg)
     - least margin (mV)
     - ones
     - ideal ones
     - wrong decisions
     - count_error
   * - tt_1v80_27
     - 0.615
     - -67.4
     - 0
     - 4.697
     - 23
     - 23
     - 0
     - 0
   * - ss_1v60_125
     - 0.498
     - -83.0
     - 0
     - 4.607
     - 23
     - 23
     - 0
     - 0
   * - ss_1v60_n40
     - 0.557
     - -69.3
     - 0
     - 4.646
     - 23
     - 23
     - 0
     - 0
   * - ff_1v95_n40
     - 0.850
     - -51.8
     - 0
     - 4.955
     - 23
     - 23
     - 0
     - 0
   * - ff_1v95_125
     - 1.025
     - -53.7
     - 0
     - 5.129
     - 23
     - 23
     - 0
     - 0
   * - limit
     -
     -
     -
     -
     -
     -
     -
     - 1

The offset at tt_1v80_27 equals the 0.615 mV of the offset bench. At every corner the
comparator samples 52 to 83 ps before the clock edge and decides every sample as the ideal
comparator does. Mismatch samples, transient noise and the crossings outside the five corners
were not run.

Stand-in runs
~~~~~~~~~~~~~

``tests/cases/coherent`` holds a behavioural comparator with a set threshold and a set delay
from the rising clock edge to its flop, and two planted variants. The stand-in forces a time
point every 5 ps, so its flop sees the input cross the threshold within 5 ps. You can run the
deck and the post script on them without signoff with::

    .venv/bin/python tests/cases/coherent/run.py [--cell comparator|falling|inverted] [--vdd 1.8] [--threshold-mv 3.7] [--aperture-ps 40]

which writes one folder a run under ``build/coherent_standin``. The tests in
``tests/test_coherent_deck.py`` run the same helper.

.. list-table:: Stand-in results at commit f1a0b4b
   :header-rows: 1

   * - stand-in
     - vdd (V)
     - set threshold, delay
     - V_os (mV)
     - aperture (ps)
     - phase (deg)
     - count_error
   * - ``comparator``
     - 1.8
     - +3.7 mV, 40 ps
     - 3.721
     - 38.1
     - 0
     - 0
   * - ``comparator``
     - 1.6
     - +8.0 mV, 150 ps
     - 7.998
     - 149.4
     - 2.8125
     - 0
   * - ``comparator``
     - 1.95
     - -12.2 mV, 5 ps
     - -12.217
     - 2.9
     - 0
     - 0
   * - ``falling`` (samples at the falling edge)
     - 1.8
     - +3.7 mV, 40 ps
     - fails, q is high with the step at the late end of the aperture bracket
     -
     -
     -
   * - ``inverted`` (q and qb exchanged)
     - 1.8
     - +3.7 mV, 40 ps
     - fails, q is high at the low end of the offset bracket
     -
     -
     -

The stand-in's input bridge adds 1 ps, so its aperture delay is 1 ps less than the set delay.
