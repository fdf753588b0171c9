Comparator
==========

Sizing
------

The sizes of the comparator core live in ``vinprim/sizes.py`` (``COMPARATOR``), which both the
schematic generator and the layout generator read. Every width below is the total over all
fingers, as the PDK's ``w`` counts it. The output stage is not part of this sizing.

.. list-table:: Core sizes
   :header-rows: 1

   * - device
     - role
     - fingers x finger width / length (um)
     - total W (um)
   * - M1, M2
     - input pair, nfet_01v8
     - 4 x 2.5 / 0.18
     - 10
   * - M9, M10
     - isolation switches, pfet_01v8
     - 4 x 4.0 / 0.15
     - 16
   * - M3, M4
     - cross-coupled pair, nfet_01v8
     - 4 x 2.0 / 0.18
     - 8
   * - M5, M6
     - track and latch switches, nfet_01v8
     - 4 x 2.5 / 0.15
     - 10
   * - M7
     - tail, nfet_01v8
     - 10 x 4.0 / 0.5
     - 40
   * - M8
     - bias diode, nfet_01v8
     - 1 x 4.0 / 0.5
     - 4
   * - M11, M12
     - clock inverter, nfet_01v8 and pfet_01v8
     - 1 x 0.65 / 0.15 and 1 x 1.3 / 0.15
     - 0.65 and 1.3
   * - RL1, RL2
     - loads, res_high_po_1p41
     - 1 segment of 3.8 um
     -
   * - RB
     - reference, res_high_po_1p41
     - 12 segments of 3.8 um in series
     -

Mismatch coefficient
~~~~~~~~~~~~~~~~~~~~

The pair coefficient was measured on the PDK's ``tt_mm`` models at 27 °C. Each sample is one
nfet_01v8 pair on an ideal 0.7 mA tail with both drains at 1.35 V, and a servo sets the gate
difference that balances the two drain currents. The run used 100 fixed seeds (1 to 100) with
four pairs of each shape in every deck, so each shape has 400 samples. You can repeat it with::

    .venv/bin/python studies/pair_mismatch/run.py

which writes ``build/pair_mismatch/summary.txt``.

.. list-table:: Pair mismatch, 400 samples a shape
   :header-rows: 1

   * - shape (fingers x W / L, um)
     - W L (um2)
     - sigma of the gate difference (mV)
     - 95 % interval (mV)
     - A_VT (mV um)
   * - 4 x 2.5 / 0.18 (input pair)
     - 1.80
     - 5.03
     - 4.68 to 5.38
     - 6.75
   * - 4 x 1.1 / 0.3
     - 1.32
     - 5.86
     - 5.45 to 6.27
     - 6.73

A_VT is sigma(dV) sqrt(W L) with W L of one device. It is higher than the 5.8 mV um that the
architecture assumed, because the PDK scales its threshold mismatch up at short length (by
about 1.35 at 0.18 um). Note that ngspice ignores ``rndseed`` in ``.spiceinit`` for the models'
``AGAUSS`` draws, so the deck sets ``.option seed``. Without it the same seed gave a different
sample on every run.

Hand calculation
~~~~~~~~~~~~~~~~

**Tail and reference.** M7 is ten fingers of the M8 finger, so the tail current is about ten
times the reference current (vdd - V_GS8) / R_B. At ff_1v95_n40, where the current is highest,
V_GS8 is 0.905 V and one load segment is 960 ohm (low resistor corner, -40 °C). Twelve segments
give R_B = 11.5 kohm, I_ref = 91 uA and a tail of 0.9 mA, which leaves 0.15 mA of the 1.2 mA
supply target for the output stage and the clock. M7 and M8 use L = 0.5 um to hold the mirror
ratio against the difference between V_DS7 and V_DS8.

**Headroom.** With the inputs at vdd - 0.15 V at ss_1v60_n40, node sp settles at 0.45 V and the
tail node at 0.37 V, against a V_DSAT of 0.15 V for M7. M7 keeps 497 uA of the 500 uA it carries
at vdd - 0.1 V. M5 drops 0.12 V at 0.69 mA (tt), which the headroom absorbs.

**Swing.** The swing I_tail R_L is the mirror ratio times (vdd - V_GS8) times R_L / R_B, which
is 10 x 1.045 V / 12 = 0.87 V at ff_1v95. It follows the ratio of two matched resistor chains
and not the sheet resistance. The simulated swing is 0.91 V, slightly higher because V_DS7 is
below V_GS8.

**Loads.** A res_high_po segment is a head of 345.8 ohm um / (w + 0.156 um) and a body of
325 ohm/sq x (l + 0.247 um) / w in the PDK's model. At w = 1.41 um and l = 3.8 um that is
221 ohm plus 933 ohm, 1154 ohm nominal. The narrower 0.69 um segment would take about half the
area, but its head mismatch (6.3 % / sqrt(w)) gives sigma(dR/R) = 4.0 % between the loads. With
I_D / g_m = 123 mV for the input pair at tt, that refers 5 mV to the input, above the 3 mV
share. At 1.41 um, sigma(dR/R) is 1.7 % and the input-referred share is 2.1 mV.

**Input pair.** The 5 mV share needs W L = (6.75 / 5)^2 = 1.82 um2. Four fingers of
2.5 x 0.18 um give 1.80 um2 and the measured 5.03 mV. L = 0.18 um keeps g_m / I_D at about 8
(2.78 mS at 0.34 mA, tt) in a small area.

**Latch.** The cross-coupled pair has W L = 1.44 um2, so its own offset is about
6.75 / sqrt(1.44) = 5.6 mV, assuming the same coefficient. Divided by the preamplifier gain
(1.78 at ss_1v60_n40, 2.56 at tt) that is 2.2 to 3.2 mV, within the 4.5 mV share. The three
shares add in quadrature to 5.9 mV at tt and 6.5 mV at ss_1v60_n40, against 7.5 mV.

**Regeneration.** At ss_1v60_125, the metastable operating point gives g_m3 = 1.72 mS, and
R' = 1.35 kohm (swing over tail current), so g_m3 - 1/R' = 0.98 mS. The fitted 30.8 ps then
implies C' = 30 fF from equation (5) of the comparator paper (Park and Flynn, "A Regenerative
Comparator Structure With Integrated Inductors", section II). That leaves the extracted netlist
room to double C' and still meet the 60 ps target.

**Isolation switches.** While tracking, M9 and M10 see V_SG of only about 1.3 V at
ss_1v60_n40, where the pfet_01v8 is weakest. At 4 x 2.0 um they dropped 0.65 V at 0.25 mA and
pushed the input pair into triode, so the tracking gain fell to 0.01. At 16 um the drop is
0.15 V. Their channel charge, about 10 fC each, lands on dn and dp at the rising edge of clk
as a common-mode step, and the gate overlap to the inputs is not part of it.

**Clock inverter.** The first-cut inverter (0.65 um and 1.3 um at 0.15 um) drives the gate of
M5, about 15 fF, and was kept.

Model bins
~~~~~~~~~~

Note that ngspice picks the PDK's BSIM4 bin from the total width, and several total widths fail
the parameter check in the ss section with a negative Pclm or Drout, among them 4 um at
L = 0.15 and 0.18 um and 6 um at 0.15 um. A 5 um cross-coupled pair at 0.15 um ran, but its g_m
at 0.3 mA moved between 0.8 and 5.7 mS over the corners. Every device above elaborates at tt, ss and
ff, and the g_m of each nfet at a fixed current was compared over the corners. Re-run the sanity runs after any size change.

Sanity runs
~~~~~~~~~~~

The sanity runs simulate the schematic netlist from ``vinprim.netlist.build`` with ideal sources,
one ngspice thread, and no mismatch. The clock runs at 500 MHz with 20 ps edges, and the
inputs sit at vdd - 0.1 V with a 5 mV split. You can repeat them with::

    .venv/bin/python studies/sizing/run.py

which writes ``build/sizing/summary.txt`` and one folder a corner.

.. list-table:: Schematic sanity runs
   :header-rows: 1

   * - corner
     - tail (uA)
     - reference (uA)
     - supply, 500 MHz (mA)
     - swing (V)
     - tau_regen (ps)
     - tracking 63 % (ps)
     - gain
     - tail node at vdd - 0.15 V (V)
   * - tt_1v80_27
     - 685
     - 66.6
     - 0.749
     - 0.783
     - 19.1
     - 62.5
     - 2.56
     - 0.533
   * - ss_1v60_125
     - 458
     - 46.8
     - 0.502
     - 0.618
     - 30.8
     - 81.0
     - 2.36
     - 0.375
   * - ss_1v60_n40
     - 500
     - 47.6
     - 0.543
     - 0.634
     - 18.1
     - 73.0
     - 1.78
     - 0.374
   * - ff_1v95_n40
     - 940
     - 89.5
     - 1.026
     - 0.906
     - 14.4
     - 47.5
     - 2.57
     - 0.674
   * - ff_1v95_125
     - 851
     - 85.0
     - 0.931
     - 0.874
     - 21.3
     - 52.5
     - 2.19
     - 0.647

The tail current moves 2.05 times between ss_1v60_125 and ff_1v95_n40. tau_regen is the
inverse log slope of v(outp) - v(outn) while its magnitude grows from 30 mV to 300 mV in the
first latch phase. The swing is the split 30 ps before the falling clock edge. The supply
current is the average vdd current over five cycles after one of warm-up. The tracking time is
the 63 % time of outp - outn after a 5 mV differential step with clk held low, and the gain is
the settled change over the step.

The PDK's ``.lib`` sections tie the resistor and capacitor corners to nominal. The runs
therefore compose each corner from the PDK's own parameter files, with high resistors at the ss
corners and low resistors at the ff corners, as the specification's corners name them.

What was not modelled
~~~~~~~~~~~~~~~~~~~~~

- Layout parasitics. These figures are for the schematic, and the extracted netlist will be
  slower.
- The output stage. Its current (0.15 mA budget) and its load on outp and outn are missing.
- Mismatch in the sanity runs, and the offset and kickback benches.
- The current that the clock source supplies into the gates of M6, M9, M10 and the inverter,
  which does not flow from vdd.
- The crossings outside the specification's corners (ss with low resistors, ff with high).

The resistor array is over its area budget. The loads and the reference are fourteen segments
of 1.41 x 3.8 um, each about 8.2 um long with its heads, and the array with a dummy at each end
takes about 250 um2 against the 100 um2 budget. A smaller array needs a larger reference
current or narrower, less well matched segments.
