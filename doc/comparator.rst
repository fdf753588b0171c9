Comparator
==========

Sizing
------

The sizes of the comparator core live in ``vinprim/sizes.py`` (``COMPARATOR``), which both the
schematic generator and the layout generator read. The devices were first sized with fewer,
wider fingers and then split into narrower fingers of the same W and L, so that the rows fit the
layout's height. The reference was first twelve load segments and is now six narrower segments
of the same total resistance, as described under Tail and reference. Every width below is the total over all
fingers, as the PDK's ``w`` counts it. The output stage is sized under Output stage.

.. list-table:: Core sizes
   :header-rows: 1

   * - device
     - role
     - fingers x finger width / length (um)
     - total W (um)
   * - M1, M2
     - input pair, nfet_01v8
     - 8 x 1.25 / 0.18
     - 10
   * - M9, M10
     - isolation switches, pfet_01v8
     - 8 x 2.0 / 0.15
     - 16
   * - M3, M4
     - cross-coupled pair, nfet_01v8
     - 8 x 1.0 / 0.18
     - 8
   * - M5, M6
     - track and latch switches, nfet_01v8
     - 8 x 1.25 / 0.15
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
     - reference, res_high_po_0p69
     - 6 segments of 3.78 um in series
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
   * - 8 x 1.25 / 0.18 (input pair)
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
V_GS8 is 0.905 V and one load segment is 960 ohm (low resistor corner, -40 °C). Twelve load segments
give R_B = 11.5 kohm, I_ref = 91 uA and a tail of 0.9 mA, which leaves 0.15 mA of the 1.2 mA
supply target for the output stage and the clock. M7 and M8 use L = 0.5 um to hold the mirror
ratio against the difference between V_DS7 and V_DS8. The reference is drawn as six
res_high_po_0p69 segments of 3.78 um, each 2306 ohm at tt, the same as two load segments
(1153 ohm each, from an operating-point run of both models in ngspice). The narrower segment is
allowed here because the reference sets only the swing, while the loads, whose mismatch sets the
offset, stay at 1.41 um. It halves the array's area.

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

**Input pair.** The 5 mV share needs W L = (6.75 / 5)^2 = 1.82 um2. Eight fingers of
1.25 x 0.18 um give 1.80 um2 and the measured 5.03 mV. L = 0.18 um keeps g_m / I_D at about 8
(2.78 mS at 0.34 mA, tt) in a small area.

**Latch.** The cross-coupled pair has W L = 1.44 um2, so its own offset is about
6.75 / sqrt(1.44) = 5.6 mV, assuming the same coefficient. Divided by the preamplifier gain
(1.78 at ss_1v60_n40, 2.56 at tt) that is 2.2 to 3.2 mV, within the 4.5 mV share. The three
shares add in quadrature to 5.9 mV at tt and 6.5 mV at ss_1v60_n40, against 7.5 mV.

**Regeneration.** At ss_1v60_125, the metastable operating point gives g_m3 = 1.72 mS, and
R' = 1.35 kohm (swing over tail current), so g_m3 - 1/R' = 0.98 mS. The fitted 32.4 ps then
implies C' = 32 fF from equation (5) of the comparator paper (Park and Flynn, "A Regenerative
Comparator Structure With Integrated Inductors", section II). That leaves the extracted netlist
room to double C' and still meet the 60 ps target.

**Isolation switches.** While tracking, M9 and M10 see V_SG of only about 1.3 V at
ss_1v60_n40, where the pfet_01v8 is weakest. At 8 um they dropped 0.65 V at 0.25 mA and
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
     - 684
     - 66.6
     - 0.748
     - 0.781
     - 19.6
     - 62.5
     - 2.55
     - 0.527
   * - ss_1v60_125
     - 459
     - 47.0
     - 0.503
     - 0.618
     - 32.4
     - 81.0
     - 2.32
     - 0.366
   * - ss_1v60_n40
     - 503
     - 47.9
     - 0.546
     - 0.637
     - 18.9
     - 74.0
     - 2.07
     - 0.366
   * - ff_1v95_n40
     - 934
     - 89.0
     - 1.020
     - 0.9
     - 14.5
     - 47.5
     - 2.59
     - 0.672
   * - ff_1v95_125
     - 845
     - 84.4
     - 0.925
     - 0.868
     - 21.5
     - 52.5
     - 2.20
     - 0.645

The tail current moves 2.03 times between ss_1v60_125 and ff_1v95_n40. tau_regen is the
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

The reference current is above its budget share. It is 89 uA at ff_1v95_n40 against 0.05 mA,
because a 50 uA reference would need about 29 load segments. The core still draws 1.02 mA there,
which leaves 0.18 mA of the 1.2 mA target for the output stage.

Layout
------

The cell ``comparator`` is drawn whole by ``vinprim.layout.comparator`` from the project's own
device layer and is mirror-symmetric about the vertical axis, with outp and outn, dp and dn, and
inp and inn exchanged by the mirror. You can write it with ``make views``, which puts it in
``build/gds/comparator.gds``. The blocks are stacked from the bottom as follows.

.. list-table:: Floorplan, bottom to top
   :header-rows: 1

   * - block
     - contents
     - ring
   * - tail
     - M7 and M8 in one row on the tail's finger shape, with M8 at its end; the clock inverter's
       nfet beside it; M5 halves either side of M6 in the row above
     - p-tap, vss
   * - input pair
     - common-centroid quad in two rows (A B over B A, each half a device), a dummy at each end
     - p-tap, vss
   * - cross-coupled pair
     - one row, A B A B, a dummy at each end
     - p-tap, vss
   * - pfets
     - M9, the inverter's pfet and M10 side by side in one n-well
     - n-tap, vdd
   * - resistors
     - one res_high_po array: dummy, three reference segments, RL2, RL1, three reference
       segments, dummy
     - none

Every finger row brings its sources and drains on met1 to met2 tracks on one side and its gates
to met2 tracks on the other. Two rows that face each other share the tracks between them where
their columns cannot cross, and the two quad rows keep separate tracks because they exchange dn
and dp column by column. Met3 risers join the blocks, and a riser drops a via2 only onto tracks
of its own net. Consecutive p-tap rings share one side, and every ring has the same width, so
the vss risers run over the rings' sides and tie each ring at its corners.

Each end dummy has its gate, source and drain on the net of its row's outer diffusion (sp, sl,
tail or vss), so LVS drops it. A dummy whose gate was on vss with its diffusion on sp was kept by
LVS as an extra device. The resistor dummies have both heads on vss.

The pins vdd, vss, clk, inp, inn, outp and outn are labelled on met3 in the top cell, and the
inner nets dn, dp, sp, sl, tail and bias carry met2 labels for the testbenches.

.. list-table:: Layout figures
   :header-rows: 1

   * - figure
     - value
     - limit or target
   * - bounding box
     - 15.85 x 46.62 um
     -
   * - area, guard rings included
     - 739.01 um2
     - 800 um2 limit, 600 um2 design target (missed)

The area comes from ``signoff run signoff/comparator.toml`` (figure comparator.area_um2), which
also passed the PDK's KLayout deck, Magic's full DRC, LVS in Netgen and RC extraction on this
layout. The 600 um2 design target is missed by 139 um2, mostly in the met2 tracks, of which each
row carries its own. Some asymmetries remain. clk and bias run up the left side and clkb and vdd
up the right, and in the pfet block the clk riser crosses the dn track while clkb crosses dp. The
offset bench will show whether they matter.

Output stage
------------

The output stage turns outp and outn into full-swing q and qb. A StrongARM latch with its nfet
inputs on outp and outn fires on clkd, which a second inverter makes from clkb, so clkd follows
clk after two inverter delays. A set-reset latch of two NAND2 gates holds q and qb while the
StrongARM resets. outp above outn pulls sb low and sets q, so q = 1 means that inp was above inn
at the rising edge of clk. The stage is its own subcircuit (``output_stage``, in
``vinprim/netlist/output_stage.py``) and its sizes are ``OUTPUT_STAGE`` in ``vinprim/sizes.py``.

.. list-table:: Output stage sizes, L = 0.15 um unless given
   :header-rows: 1

   * - devices
     - role
     - fingers x finger width (um)
   * - MS2, MS3
     - StrongARM inputs, nfet_01v8
     - 1 x 0.84
   * - MS1
     - StrongARM tail, nfet_01v8
     - 2 x 0.84
   * - MS4, MS5 and MS6, MS7
     - StrongARM cross-coupled nfets and pfets
     - 1 x 0.84
   * - MS8, MS9
     - reset pfets on sb and rb
     - 1 x 0.84
   * - MN1, MN2, MN5, MN6 and MN3, MN4, MN7, MN8
     - NAND2 nfets and pfets
     - 1 x 0.42 and 1 x 0.84
   * - MD1, MD2
     - clkd inverter, nfet_01v8 and pfet_01v8 (L = 0.25 um)
     - 1 x 0.42

The pfet of the clkd inverter is long so that the StrongARM fires late enough for the core's
split to stand well above the StrongARM's own offset. The StrongARM has no reset on its inner
nodes xs and xr, which charge to about vdd - V_T through the latch nfets while sb and rb are
reset.

You can repeat the sizing runs with::

    .venv/bin/python studies/output_stage/run.py

which simulates the schematic netlist at every corner, two at a time, and writes
``build/output_stage/summary.txt`` (a copy is kept in ``studies/output_stage/summary.txt``). The
testbench adds an ideal 25 fF capacitor from each of outp and outn to vss in place of the
extracted wiring, and 5 fF on each of q and qb. The split alternates between +5 and -5 mV at
vdd - 0.1 V from one cycle to the next, so that q toggles on every decision. The first decision
is warm-up and the next six are counted.

.. list-table:: Output stage on the schematic
   :header-rows: 1

   * - corner
     - right, +5 / -5 mV
     - clock-to-Q (ps)
     - clk to clkd (ps)
     - split at fire (V)
     - stage current (uA)
     - load on outp / outn (fF)
   * - tt_1v80_27
     - 3/3, 3/3
     - 311
     - 185
     - 0.586
     - 21.3
     - 1.27 / 1.21
   * - ss_1v60_125
     - 3/3, 3/3
     - 450
     - 254
     - 0.440
     - 19.0
     - 1.24 / 1.10
   * - ss_1v60_n40
     - 3/3, 3/3
     - 498
     - 277
     - 0.630
     - 17.6
     - 1.25 / 1.08
   * - ff_1v95_n40
     - 3/3, 3/3
     - 234
     - 146
     - 0.616
     - 23.2
     - 1.29 / 1.27
   * - ff_1v95_125
     - 3/3, 3/3
     - 248
     - 144
     - 0.218
     - 25.9
     - 1.29 / 1.32

Clock-to-Q runs from clk to the first of q and qb at vdd/2, worst over the counted decisions.
The split at fire is the smallest magnitude of outp - outn at the moment sb or rb falls below
0.9 vdd. The stage current is the average of the drain currents of the stage's pfets, whose
sources are all on vdd, so it includes the clkd inverter and leaves out the extra load on the
core's own clock inverter. The load is the input capacitance at 100 MHz with outp and outn at
vdd - 0.45 V and clkd low, and with outp at vdd - 0.1 V, outn at vdd - 0.8 V and clkd high,
whichever is larger. The schematic carries no junction areas, so the extracted stage will be
slower. Every device elaborates at tt, ss and ff, with the same non-fatal BSIM4 parameter
warnings (Eta0, A2, Pdibl1) that the core's devices give.

The cell ``output_stage`` (``vinprim.layout.output_stage``) places the nfets in a p-tap ring and
the pfets in an n-tap ring beside it, with the tops of all rows on one line. It draws no pins.
The builder returns the connection points below, in the cell's frame with the lower left corner
of its bounding box at the origin. ``make views`` writes it to ``build/gds/output_stage.gds``
with pins on those points, for its own DRC and LVS.

.. list-table:: Output stage connection points
   :header-rows: 1

   * - net
     - layer
     - x, y (um)
   * - outp, outn
     - met3 pad, 0.4 x 0.65 um
     - (1.63, 4.145), (3.07, 4.145)
   * - qb, q, clkb
     - met3 riser end at the bottom edge, 0.4 um wide
     - (5.29, 0.2), (6.04, 0.2), (9.145, 0.2)
   * - vss, vdd
     - met3 pad on the ring side
     - (0.295, 2.48), (14.895, 2.48)

The cell is 15.245 x 4.965 um (75.7 um2, rings included). It passes the PDK's KLayout deck,
Magic's DRC and LVS in Netgen with device sizes (19 devices, 7 ports) through the
``output_stage`` cell entry in ``signoff/comparator.toml``. The input pair and the outp and
outn connections are mirror images about the pair's axis, but the sb and rb tracks of the
StrongARM are not, and the rb riser passes 0.3 um from the outn pad.

Overdrive bench
---------------

The overdrive bench (``benches/overdrive.sp``) repeats the two overdrive tests of the comparator
paper (Park and Flynn, section V, Fig. 10) at a 500 MHz clock. The inputs sit at a common mode of
vdd - 0.1 V and carry a 250 MHz differential cosine plus an offset, with its peaks on the rising
clock edges (vdd/2 at 1 ns + k x 2 ns). The samples alternate between a large and a small value,
and each pattern runs for eight decisions. Two cycles of the first pattern come first as warm-up.

.. list-table:: Patterns
   :header-rows: 1

   * - decisions
     - samples (mV)
     - q
   * - 0 to 7
     - +200, +5
     - holds 1
   * - 8 to 15
     - +200, -5
     - toggles
   * - 16 to 23
     - -200, -5
     - holds 0
   * - 24 to 31
     - -200, +5
     - toggles

Each of q and qb carries 5 fF, which stands in for the input of the register file column's
output inverter and its route to the dout pin. The transient runs to 68.99 ns with a 50 ps
step. Everything follows ``{vdd}``, so the same deck serves the 1.4 V stretch row.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - meaning
     - from
   * - ``errors``
     - decisions whose q or qb is not within 10 % of vdd of its rail 20 ps before the next rising
       edge, over all 32 decisions
     - post script
   * - ``supply_ma``
     - average vdd current over the 32 decision cycles
     - deck
   * - ``tcq_ps``
     - largest delay from rising clk at vdd/2 to the later of q and qb at vdd/2, on the eight
       5 mV decisions that toggle the outputs
     - post script

The post script ``benches/overdrive.py`` reads ``overdrive.txt`` from the run folder. It fails
when the file is missing, empty or unreadable, when it does not find exactly 34 evenly spaced
rising edges, and when the input at an edge is more than 0.5 mV from its pattern value. A
decision that stays between the rails counts as an error. When q or qb does not cross vdd/2 on a
toggling decision, the script prints ``errors`` but leaves ``tcq_ps`` out, so signoff reports the
clock-to-Q row as not measured. The 5 mV decisions of the hold patterns do not move the outputs
and are not timed.

Note that the preamplifier follows the input with its own tracking time constant tau, so the
split that the latch sees at the edge lags the cosine. For a first-order response the offset
passes whole and the cosine's peak is divided by 1 + (2 pi 250 MHz tau)^2. By hand, the 5 mV
samples of the hold patterns then look like 5.9 mV and those of the toggle patterns like 4.0 mV
at tau = 62.5 ps (the schematic at tt), and 10.1 mV and 0.4 mV at tau = 150 ps. The toggle
patterns are therefore the hard half of the test when tracking is slow.

Stand-in runs
~~~~~~~~~~~~~

``tests/cases/overdrive`` holds a behavioural comparator with the same ports, built from
B-sources and XSPICE bridges around a D flip-flop, and four planted variants. You can run the deck
on them without signoff with::

    .venv/bin/python tests/cases/overdrive/run.py [--vdd 1.4] [CELL ...]

which writes one folder a stand-in under ``build/overdrive_standin``. The tests in
``tests/test_overdrive.py`` run the same helper.

.. list-table:: Stand-in results at 1.8 V
   :header-rows: 1

   * - stand-in
     - errors
     - tcq_ps
     - supply_ma
   * - ``comparator``
     - 0
     - 121
     - 0
   * - ``inverted`` (inverted sense)
     - 32
     - 121
     - 0
   * - ``stuck`` (keeps its decision within 10 mV of zero)
     - 8
     - not printed
     - 0
   * - ``slow`` (300 ps flip-flop delay in place of 100 ps)
     - 0
     - 321
     - 0
   * - ``resistor`` (``comparator`` with 1.8 kohm from vdd to vss)
     - 0
     - 121
     - 1.000 (V/R = 1.000)

Sign-off status
---------------

``make signoff`` ends in SIGNOFF OPEN. drc, lvs, pex and lock pass, and the area row is met. The
other binding rows stand on the pending list until the comparator testbenches are written, so no
electrical figure of the extracted netlist is claimed here. Only the schematic figures under
Sizing have been simulated.

The overdrive bench runs on the extracted netlist, but the cell has no output stage yet. signoff
connects the bench's q and qb to outp and outn by position, and these never reach the rails, so
every decision counts as unresolved and no clock-to-Q is printed. The supply_current row is met
at 0.48 to 0.95 mA over the five corners, which is the core's current without the output stage.
