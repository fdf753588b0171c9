Comparator
==========

The comparator is a clocked regenerative comparator after the preamplifier and latch of the
comparator paper (Park and Flynn, "A Regenerative Comparator Structure With Integrated
Inductors", section II), drawn without its inductors. A resistively loaded input pair drives a
cross-coupled nfet latch, and an output stage turns the latched split into full-swing outputs. It
serves as the sense amplifier of the register file, and it must work from 1.6 to 1.95 V and from
-40 to 125 °C on its extracted netlist.

Operation
---------

While clk is low the comparator tracks its inputs. clkb is high, so the track switch M5 connects
the tail M7 to the common source sp of the input pair M1 and M2. The pair steers the tail current
through the isolation switches M9 and M10 into the loads RL1 and RL2, and outp and outn follow the
input with a gain of about 2.8 at tt_1v80_27. outp rises above outn when inp is above inn.

When clk rises, the latch switch M6 connects the tail to the sources (sl) of the cross-coupled
pair M3 and M4, which regenerates the split, and M5 turns off when clkb falls. The isolation driver
(M13 and M14) makes iso from clkb, so iso rises two inverter delays after clk and opens M9 and M10,
which cuts the drains dp and dn off from the regenerating outputs. When clk falls, the loads pull
outp and outn back towards vdd, and the isolation switches close only after they have recovered,
so dp and dn never take the latched split and the kick into the inputs stays small.

M8 is a diode fed from vdd through the reference RB, and M7 is ten fingers of the M8 finger, so
the tail carries about ten times the reference current. Both use L = 0.5 um to hold the ratio
against their different drain voltages. The swing I_tail R_L therefore follows the ratio of the
load to the reference resistor rather than the sheet resistance. The reference sets only the
swing and is drawn in the narrower res_high_po_0p69 to halve its area, while the loads, whose
mismatch adds to the offset, are res_high_po_1p41.

Output stage
~~~~~~~~~~~~

The output stage (subcircuit ``output_stage``) is a StrongARM latch with its input nfets MS2 and
MS3 on outp and outn, followed by a set-reset latch of two NAND2 gates. It fires on clkd, which a
second inverter (MD1 and MD2) makes from clkb, so clkd follows clk after two inverter delays, when
the core's split stands well above the StrongARM's own offset. outp above outn pulls sb low and
sets q. While clkd is low, MS8 and MS9 reset sb and rb to vdd and the NAND latch holds q and qb.
The inner nodes xs and xr have no reset and charge to about vdd - V_T through the latch nfets.

The six StrongARM nfets are low-threshold devices (nfet_01v8_lvt), because at ss_1v60_n40 an nfet
and a pfet threshold together come close to vdd, and with standard nfets sb and rb could both
stall near 0.8 V. The 1.26 um pfets reset sb and rb to within a few millivolts of each other by
the next edge at 1.6 V.

Sizes
-----

The schematic and the layout generators both read ``COMPARATOR`` and ``OUTPUT_STAGE`` in
``vinprim/sizes.py``. Every width is the total over all fingers, as the PDK's ``w`` counts it.

.. table:: Core sizes

   ========  =======================================  ================================  =======
   Device    Role and model                           Fingers x W / L (um)              Total W
                                                                                        (um)
   ========  =======================================  ================================  =======
   M1, M2    input pair, nfet_01v8                    16 x 1.25 / 0.18                  20
   M9, M10   isolation switches, pfet_01v8, gate iso  10 x 2.0 / 0.15                   20
   M3, M4    cross-coupled pair, nfet_01v8            8 x 2.0 / 0.15                    16
   M5        track switch, nfet_01v8, gate clkb       4 x 1.25 / 0.15                   5
   M6        latch switch, nfet_01v8, gate clk        8 x 1.25 / 0.15                   10
   M7        tail, nfet_01v8                          10 x 4.0 / 0.5                    40
   M8        bias diode, nfet_01v8                    1 x 4.0 / 0.5                     4
   M11, M12  clock inverter (clk to clkb), n and p    2 x 1.25 and 2 x 2.0 / 0.15       2.5, 4
   M13, M14  isolation driver (clkb to iso), n and p  2 x 1.25 and 2 x 2.0 / 0.15       2.5, 4
   RL1, RL2  loads, res_high_po_1p41                  one segment 2.97 long
   RB        reference, res_high_po_0p69              six segments 2.96 long in series
   ========  =======================================  ================================  =======

.. table:: Output stage sizes, L = 0.15 um

   ===================  ==============================================  ================
   Devices              Role and model                                  Fingers x W (um)
   ===================  ==============================================  ================
   MS2, MS3             StrongARM inputs, nfet_01v8_lvt                 1 x 0.84
   MS1                  StrongARM tail on clkd, nfet_01v8_lvt           2 x 0.84
   MS4, MS5             StrongARM cross-coupled nfets, nfet_01v8_lvt    1 x 0.84
   MS6, MS7             StrongARM cross-coupled pfets, pfet_01v8        1 x 1.26
   MS8, MS9             reset of sb and rb, pfet_01v8                   1 x 1.26
   MN1, MN2, MN5, MN6   NAND2 nfets, nfet_01v8                          1 x 0.84
   MN3, MN4, MN7, MN8   NAND2 pfets, pfet_01v8                          1 x 1.26
   MD1, MD2             clkd inverter, nfet_01v8 and pfet_01v8          1 x 0.42, 1 x 0.63
   ===================  ==============================================  ================

ngspice picks the PDK's BSIM4 bin from the total width, and several total widths fail the
parameter check of the ss section (among them 4 um at L = 0.15 and 0.18 um and 6 um at 0.15 um).
After any size change, run ``.venv/bin/python studies/sizing/run.py`` and check that every
device elaborates at tt, ss and ff.

Ports and nets
--------------

The pins are labelled on met3 in the top cell ``comparator``.

.. table:: Ports

   ========  =========  ==============================================================
   Port      Direction  Function
   ========  =========  ==============================================================
   vdd       supply     1.6 to 1.95 V
   vss       ground     ground, the p-tap guard rings and the substrate
   clk       input      tracks while low, decides at the rising edge
   inp, inn  input      differential input, common mode from vdd - 0.15 V to vdd
   q         output     1 when inp was above inn at the last rising edge of clk, valid
                        after clock-to-Q and held until the next decision
   qb        output     complement of q
   ========  =========  ==============================================================

Drive inp and inn from a low-impedance source, because with 1 kohm in series with each input the
small decision that follows a large one of opposite sign at the Nyquist frequency fails at
ss_1v60_125, in the overdrive patterns and in the 1.4 V row alike.

The inner nets below carry met2 labels, so the testbenches can probe them on the extracted
netlist as ``v(xdut.outp)``. clkb and iso, and the nets inside ``output_stage``, are not labelled.

.. table:: Labelled inner nets

   ==========  ==========================================================================
   Net         Connects
   ==========  ==========================================================================
   outp, outn  loads RL1 and RL2, drains of M3 and M4, switches M10 and M9, inputs of the
               output stage (MS2 and MS3)
   dp, dn      drains of M2 (gate inn) and M1 (gate inp), switches M10 and M9
   sp          sources of the input pair, drain of M5
   sl          sources of the cross-coupled pair, drain of M6
   tail        drain of M7, sources of M5 and M6
   bias        M8 diode, gate of M7 and the lower end of RB
   ==========  ==========================================================================

Layout
------

The cell ``comparator`` is drawn by ``vinprim.layout.comparator`` and is mirror-symmetric about
its vertical axis, with outp and outn, dp and dn, and inp and inn exchanged by the mirror. Its
area is 798.11 um2, guard rings included, with the blocks stacked as the table below gives.

Every device group is drawn by a library generator. The input quad is the common-centroid core of
pair_common_centroid_medium and the cross-coupled pair the core of cross_coupled_medium
(``vinprim.layout.pairs``), each routed on through its own tracks and risers. The bias mirror is
the mirror core of mirror_large's pattern (``vinprim.layout.mirrors.mirror_core``), flipped onto
its gate track, with its source and drain tracks at the heights of the tail block's shared tracks
and the slot nearest the row left for the switch row's clkb. The loads and the reference are one
row from the resistor array generator, the core of resistor_array_comparator: RL1 is resistor A,
RL2 resistor B and the reference resistor C, three 0.69 um segments either side; two arrays with
dummies of their own would not fit the 1.89 um2 that the area limit leaves. The rings come from
the guard ring generator (``vinprim.layout.rings.ring_cell``), and the p-tap rings share sides.
The switch row, the inverter and driver rows, the pfet block and the output stage are rows of
the library's finger row generator (``vinprim.devices.finger_row``), which no primitive cell of
its own covers. Against commit 1eda46d, a layout XOR differs in the resistor
block only: the reference sits 0.005 um higher, centred on the loads' line, its crossing track
0.15 um nearer the heads, and the array adds met2 pads on the free heads and dummy straps.

.. table:: Floorplan, bottom to top

   ==================  ======================================================================
   Block               Contents
   ==================  ======================================================================
   tail                M7 and M8 in one row, then M5 either side of M6, with M11 on the left
                       and M13 on the right, in a p-tap ring
   input pair          common-centroid quad in two rows, in a p-tap ring
   cross-coupled pair  one row, M4 left of the axis and M3 right of it, in a p-tap ring
   pfets               M9, a centre row (clkb, vdd, iso, vdd, clkb) with M12 and M14, and
                       M10, in one n-well with an n-tap ring
   resistors           resistor_array_comparator, RL1 and RL2 in the middle, reference
                       segments either side
   routing band        three met2 tracks that carry outn, outp and clkb to the output stage
   output stage        the ``output_stage`` cell, turned half a turn to face the core
   ==================  ======================================================================

Tracks of nets that the mirror maps onto themselves are symmetric about the axis, and clk, clkb
and iso rise on both sides. End dummies sit on one net each, so LVS drops them. The output
stage's inputs sit right of the axis, so outp's pad riser reaches down by outn's longer run. In
the stage, clkd couples 1.61 fF into rb against 0.82 fF into sb.

The output stage cell is 15.195 x 4.965 um (75.4 um2), its six low-threshold nfets in one row
under one LVTN shape. The picture was rendered from the GDS of commit bbb5ef4 with
``.venv/bin/python doc/pictures.py doc/pictures build/gds/comparator.gds``.

.. image:: pictures/comparator.png
   :alt: comparator layout, tail block at the bottom and the output stage at the top

Building and simulating
-----------------------

``make views`` writes the layouts to ``build/gds`` (``comparator.gds`` and ``output_stage.gds``)
and the schematic netlists to ``build/netlist``. You then run any bench on the RC-extracted
netlist with::

    signoff sim signoff/comparator.toml BENCH --corner CORNER[,CORNER...] [--samples N]

The corners are the specification's tt_1v80_27, ss_1v60_125, ss_1v60_n40, ff_1v95_n40 and
ff_1v95_125, with high resistors and capacitors at ss, low ones at ff and typical ones at tt.

Testbenches
~~~~~~~~~~~

Unless given otherwise, the benches clock the comparator at 500 MHz from a pulse source with 20 ps
edges on the clk pin, drive inp and inn from ideal voltage sources, place both inputs at a common
mode of ``vdd - cm_drop`` with ``cm_drop = 0.1``, and load q and qb with 5 fF each.

.. table:: Testbenches

   ==========  ===========================================================================  =================
   Bench       Stimulus and measurement                                                     Figures
   ==========  ===========================================================================  =================
   regen       One decision on a 5 mV split. The time that the magnitude of                 ``tau_ps``
               v(xdut.outp) - v(xdut.outn) takes to grow from 30 to 300 mV, over ln 10.
   overdrive   The two overdrive tests of the comparator paper (section V, Fig. 10), four   ``errors``,
               patterns of eight decisions (+200/+5, +200/-5, -200/-5 and -200/+5 mV) on a  ``supply_ma``,
               250 MHz cosine. A decision is wrong when q or qb is not within 10 % of vdd   ``tcq_ps``
               of its rail 20 ps before the next edge. Clock-to-Q runs from clk to the
               later of q and qb at vdd/2 on the 5 mV decisions that toggle q.
   kickback    Each input floats on 100 fF at the common mode plus or minus 2.5 mV from     ``vdiff_mv``
               0.5 ns before the edge. The largest change of v(inp) - v(inn) over 2 ns.
   offset      Bisects the DC split at which the decision changes, from -30 to +30 mV in    ``vos_mv``
               ten halvings (0.059 mV). Each step decides twice on its split and reads q
               1.95 ns after the second edge, and the run fails when q and qb are not on
               opposite rails.
   coherent    Finds the offset and the aperture delay, then counts the ones over 64        ``count_error``,
               decisions on a 120 mV sine on bin 31 of 64, less a 50 mV reference, against  ``aperture_ps``
               an ideal comparator with the measured offset and sampling instant.
   merit       Times one toggling 5 mV decision, then bisects the shortest clock period at  ``fc``
               which both overdrive patterns pass, between one and two such clock-to-Q
               delays, down to a bracket of 1 %. F_c is formed from the power, gain,
               swing and tau_regen there.
   guard_ring  The guard ring and dummy rule on the GDS (see Sign-off).                     ``unguarded``,
                                                                                            ``open_rings``,
                                                                                            ``missing_dummies``
   ==========  ===========================================================================  =================

The figure of merit is that of equation (13) of the comparator paper (section V), with P_m in the
form of Razavi's Design of Analog CMOS Integrated Circuits, which the paper's footnote 4 names::

    F_c = f_ms / P * ln(1 / P_m)                              (samples/J)
    P_m = V_swing / (A_v * V_range) * exp(-T_c / tau_regen)

Here f_ms is the inverse of the shortest passing period, P the vdd power there, V_range is
200 mV and T_c half the clock period, so F_c follows 1 / (2 tau_regen P) far more than the
period. The coherent count hardly reacts to a shift of the sampling instant, so read
``wrong_decisions`` for a comparator that samples at the wrong edge. Behavioural stand-ins under
``tests/cases`` run the overdrive, coherent and merit decks without signoff, for example
``.venv/bin/python tests/cases/overdrive/run.py``.

Sign-off
--------

Run the sign-off job with::

    make signoff

It builds the views, runs ``signoff run signoff/comparator.toml`` and ``signoff run
signoff/primitives.toml``, and checks the res_high_po sizes and values, which signoff's LVS does
not cover. The comparator is signed off only when the last line of its run is ``SIGNOFF PASS``;
``make signoff`` also accepts ``SIGNOFF OPEN`` (every failure on the pending list), which is not
a sign-off. The run checks DRC and LVS, extracts the comparator, and runs the benches on the
extracted netlist at the five corners against the specification's limits.

.. table:: Rows

   =========================  ========================================  ==================  ===========
   Row                        Figure                                    Limit               Corners
   =========================  ========================================  ==================  ===========
   overdrive                  ``overdrive.errors``                      0 decisions         five
   supply_current             ``overdrive.supply_ma``                   1.5 mA              five
   tau_regen                  ``regen.tau_ps``                          90 ps               five
   offset_systematic          ``offset.vos_mv``, no mismatch            -2 to +2 mV         five
   offset_sigma               ``offset.vos_mv``, 40 fixed-seed samples  sigma 10 mV         tt_1v80_27
   kickback                   ``kickback.vdiff_mv``                     20 mV, goal 12 mV   five
   coherent_count             ``coherent.count_error``                  1 sample            five
   area                       bounding box, rings included              800 um2             none
   guard_ring                 ``guard_ring.unguarded``                  0 pairs             none
   open_rings                 ``guard_ring.open_rings``                 0 rings             none
   missing_dummies            ``guard_ring.missing_dummies``            0 row ends          none
   decisions_1v4 (stretch)    ``overdrive.errors`` at 1.4 V             0 decisions         five
   clock_to_q (stretch)       ``overdrive.tcq_ps``                      none                five
   figure_of_merit (stretch)  ``merit.fc``                              none                tt_1v80_27
   =========================  ========================================  ==================  ===========

The 12 mV kickback goal keeps the aim of the kickback fix, so a change that gives back part of
the fix fails although the specification's limit would still pass it.

RC extraction does not see a guard ring, and LVS drops a shorted dummy, so the project checks
both with its own rule. The guard_ring row runs ``rules/guard_ring.py`` on the GDS, finds the
input pair and the cross-coupled pair, and requires each inside a closed, contacted p-tap ring
on vss. The open_rings row requires every ring of the comparator and its output stage to be one
closed, contacted loop on its net, and the missing_dummies row requires a dummy at each end of
the input quad's rows, the cross-coupled row, the mirror row and the resistor row. The primitives
guide describes the rule (section Guard ring and dummy rule). No corner changes the GDS, so the
rows need no simulation. Each fault is a patch that signoff plants in a copy of the
project, and the copy must fail the row named.

.. table:: Faults

   =================  ====================================================  ==============  ==========
   Fault              Change                                                Rebuild         Must fail
   =================  ====================================================  ==============  ==========
   shrink_cross_pair  cross-coupled pair cut from 8 x 2.0 um to 6 x 1.0 um  ``make views``  tau_regen
   isolation_on_clk   M9 and M10 driven from clk instead of iso             ``make views``  kickback
   ring_deleted       p-tap ring around the cross-coupled pair left out     ``make gds``    guard_ring
   =================  ====================================================  ==============  ==========

Sign-off results
----------------

The figures below come from ``signoff run signoff/comparator.toml``, run by ``.ci/run`` on a
clean clone of commit 25ea816 with every process pinned to two cores. The run ended in
``SIGNOFF PASS``, met the kickback goal, found 0 unguarded pairs, 0 open rings of 6 and 0
missing dummies in 5 judged rows, and caught all three faults. Every figure is from the
RC-extracted netlist.

============================  ==========  ===========  ===========  ===========  ===========
Figure                        tt_1v80_27  ss_1v60_125  ss_1v60_n40  ff_1v95_n40  ff_1v95_125
============================  ==========  ===========  ===========  ===========  ===========
overdrive errors              0           0            0            0            0
supply (mA)                   0.917       0.645        0.647        1.209        1.156
tau_regen (ps)                47.1        75.2         59.0         34.9         46.2
systematic offset (mV)        -0.146      -0.088       0.088        -0.381       0.322
kickback (mV)                 8.27        6.75         4.84         10.43        9.92
coherent count error          0           1            0            0            0
clock-to-Q (ps)               592         899          916          441          506
errors at 1.4 V               0           0            0            0            0
offset sigma (mV)             5.82
F_c (samples/J)               5.14e12
============================  ==========  ===========  ===========  ===========  ===========

The offset sigma is over the 40 fixed-seed samples at tt_1v80_27, and F_c was found at a
shortest passing period of 690.59 ps and 1.99 mW. The area is 798.11 um2. Every binding row is
met, and so is the 1.4 V row at every corner. With the testbenches' 20 ps clk edge, clock-to-Q
stays below half the clock period at every corner. A slower clk edge, such as a clock buffer from
the PDK's standard cells gives, lengthens clock-to-Q past half the period at ss_1v60_125 and
ss_1v60_n40, so q is not yet valid at the falling edge there. The coherent bench found aperture
delays of -24.4 to -53.7 ps, so the comparator samples its input before the clock edge, because
the preamplifier lags the input.

Preamplifier time constant
--------------------------

While clk is low the comparator tracks, and outp - outn follows the input with the preamplifier's
time constant. The register file places its sense edge with this figure, because the latch sees
the bitline split only after that lag. The preamp bench (``benches/preamp.sp``) holds clk low,
steps the input from -5 to +5 mV at 0.5 ns with a 10 ps ramp, and writes the outputs. Its post
script (``benches/preamp.py``) fits the log of the part of the output's change that remains while
it falls from 60 to 5 percent, and prints ``tau_ps`` and the tracking ``gain``. It fails when the
output moves against the input, has not settled to 0.2 percent of its change by the end of the
record, or the record is missing or unreadable. The stretch row preamp_tau runs it at tt_1v80_27
in every sign-off run.

The table comes from ``signoff sim signoff/comparator.toml preamp`` at the five corners on commit
6832d9b, on the RC-extracted netlist.

============  ==========  ===========  ===========  ===========  ===========
Figure        tt_1v80_27  ss_1v60_125  ss_1v60_n40  ff_1v95_n40  ff_1v95_125
============  ==========  ===========  ===========  ===========  ===========
tau (ps)      103.9       136.2        136.9        77.5         86.4
gain          2.73        2.33         2.61         2.95         2.36
============  ==========  ===========  ===========  ===========  ===========

The hand figure R_L C' at tt_1v80_27, with R_L = 963 ohm from the load's drawn squares (section
Resistor sizes of the primitives guide) and C' = 23.9 fF, the extracted wiring capacitance on
outp with its 2.7 fF to outn counted twice, is 23.0 ps. That is a quarter of the bench's figure,
because the extracted wiring is the smaller part of C'. The devices on outp (the cross-coupled
pair's drain and gate, the isolation switch, the load's own body and the output stage's input)
add the rest. As a second simulation, ``studies/preamp_check/second.py`` sweeps the differential
admittance of the outputs on the same extracted netlist with clk low. At tt_1v80_27 it gives
R' = 821.8 ohm (the load in parallel with the input pair's output) and C' = 115.3 fF at 100 MHz,
so R' C' = 94.8 ps, 8.8 percent below the bench's 103.9 ps. ``tests/test_preamp_check.py``
holds the two within 20 percent, which a factor of two would miss.

Sign-off run time
-----------------

Every bench runs with KLU and a pivot tolerance of 0.1 (``.option klu pivrel=0.1``). With
Sparse 1.3 a time point of the RC-extracted comparator costs about five times as much, and with
KLU's default tolerance of 0.001 the overdrive patterns at tt_1v80_27 took about 25 Newton
iterations a time point, against about 3.5 with either Sparse or the wider tolerance, and ran
eight times as long as with Sparse. Each bench caps the time step at what its figure needs:

.. table:: Time steps

   =========  ==========================================================================
   Bench      Step
   =========  ==========================================================================
   regen      5 ps cap. A 0.5 ps step gave tau_ps within 0.1 % at every corner.
   kickback   5 ps cap. A 2 ps cap gave vdiff_mv within 0.03 mV at every corner.
   overdrive  50 ps, as before. Every figure equals the Sparse run's at every corner.
   offset     20 ps cap throughout (see below).
   coherent   20 ps cap in the offset and aperture searches, 50 ps in the 64-sample record.
   merit      a fortieth of the trial period in the searches, 5 ps in the latch cycle.
   =========  ==========================================================================

The offset bench bisects from -30 to +30 mV in ten halvings, which ends on the same 0.059 mV grid
as the earlier eleven halvings from -60 to +60 mV, and caps the step at 20 ps from the start.
The warm-up decision leaves a memory in the comparator that moves the reading by up to 0.3 mV,
so that decision needs the same step as the reading. The earlier deck, with 50 ps steps and
forced points every 20 ps after the reading edge only, was up to 0.29 mV away from a copy with a
2 ps cap at the five corners and the 40 samples. The 20 ps cap is within one halving (0.059 mV)
of the 2 ps copy everywhere, and a 25 ps cap was up to two halvings away. As a second
simulation, the same deck under Sparse 1.3 gave the same offset at all five corners and at 35
of the 40 samples, the other five within three halvings (0.18 mV at most), and a sigma of 5.817
against 5.817 mV.

The merit bench times one toggling 5 mV decision and searches between one and two such
clock-to-Q delays, and it stops once the bracket is within 1 % of its passing period. F_c moves
by less than a third of the period's relative change here, because it follows
1 / (2 tau_regen P) more than the period, so F_c is known to well within 1 %.

The table gives the time of each run, from the start of ngspice to the end of its post script,
under ``signoff sim`` with six runs at a time on six otherwise idle cores of an eight-core
machine, while ``.ci/run`` used the other two. Before is commit d7382da, whose benches equal
those of commit 72dae21, and after is commit 25ea816. The plan's budget is 30 s for a bench run
at one corner and 10 s for one offset sample.

.. table:: Run time of one bench run (s)

   ==========================  ======  ==========  ===========  ===========  ===========  ===========
   Bench                       Commit  tt_1v80_27  ss_1v60_125  ss_1v60_n40  ff_1v95_n40  ff_1v95_125
   ==========================  ======  ==========  ===========  ===========  ===========  ===========
   regen                       before  56.0        55.2         54.6         54.6         57.2
   \                           after   1.9         2.1          2.2          2.1          2.0
   overdrive                   before  41.8        40.0         39.9         41.8         38.9
   \                           after   12.8        12.8         13.1         13.7         13.0
   overdrive at 1.4 V          before  43.2        40.0         40.8         42.5         38.2
   \                           after   13.9        12.8         13.0         13.4         13.6
   kickback                    before  35.7        34.7         36.3         35.4         34.4
   \                           after   3.5         3.8          3.7          3.6          3.5
   offset, no mismatch         before  13.1        15.3         15.3         15.7         21.0
   \                           after   10.5        11.1         11.3         12.3         10.5
   offset, one sample          before  13.5
   \                           after   10.5
   coherent                    before  165.6       176.5        172.0        185.1        169.8
   \                           after   48.2        51.3         49.9         53.1         47.6
   merit                       before  476.7
   \                           after   73.4
   ==========================  ======  ==========  ===========  ===========  ===========  ===========

The offset sample is the mean of six samples at tt_1v80_27. Three benches stay over the plan's
budget. An offset sample takes 10.5 s against 10 s, because 20 transients of 2 ns each at a
20 ps cap are what the figure's accuracy needs. The coherent bench takes about 50 s against
30 s, of which about 27 s are the 64-sample record of 132 ns at the earlier 50 ps step, which
was kept because its near-threshold decision 36 at ss_1v60_125 depends on the step. The merit
bench takes 73 s, of which seven pattern runs of 34.5 periods take nearly all. Both are run
once a corner, and merit at tt_1v80_27 only.

In the same two-core ``.ci/run``, the comparator's ``signoff run`` took about 515 s against the
plan's 15 minutes: 495 s for the spec rows and 25 s for the three faults with their builds.

Every figure of the run above was held against the figures of commit 72dae21 (section Sign-off
results of that commit) at every corner. tau_regen moved by 0.04 % at most, clock-to-Q by
0.01 ps, the supply current by less than 0.01 %, kickback by 0.03 mV, the 40-sample sigma from
5.827 to 5.817 mV (0.2 %), and F_c from 5.1420e12 to 5.1436e12 (0.03 %). Every count is equal.
The offsets and aperture delays below moved by more than 0.05 mV or 2 ps:

.. table:: Figures that moved

   ====================================  ===========  ======  ======  ==========================
   Figure                                Corner       Before  After   Cause
   ====================================  ===========  ======  ======  ==========================
   systematic offset (mV)                tt_1v80_27   -0.264  -0.146  step error of the old deck
   systematic offset (mV)                ff_1v95_n40  -0.322  -0.381  step error of the old deck
   systematic offset (mV)                ff_1v95_125  0.088   0.322   step error of the old deck
   coherent bench's offset (mV)          ff_1v95_n40  -0.322  -0.381  step error of the old deck
   coherent bench's offset (mV)          ff_1v95_125  0.029   -0.557  KLU against Sparse 1.3
   coherent bench's aperture delay (ps)  ff_1v95_n40  -22.5   -24.4   the offset above
   coherent bench's aperture delay (ps)  ff_1v95_125  -24.4   -36.1   the offset above
   ====================================  ===========  ======  ======  ==========================

The 2 ps copy of the offset deck gives -0.146, -0.439 and 0.381 mV at the three corners, so the
new figures are nearer to it. The coherent bench's own offset search at ff_1v95_125 gives
-0.557 mV under KLU and 0.264 mV under Sparse 1.3, with either a 20 ps or a 2 ps cap, while the
offset bench gives 0.322 mV under both. The figure shifts under KLU with gmin and reltol too,
so at that corner the search is not decided to better than about 1 mV under KLU. The count is
not affected, because its least margin there is 3.55 mV, and the offset and aperture are only
the ideal comparator's setup.

Corner crossings
----------------

The specification's corners pair each transistor corner with one end of the supply and
temperature ranges. The crossings study runs the regeneration and overdrive benches on the
extracted netlist at the combinations in between, which ``signoff/crossings.toml`` defines as
corners of their own under the specification's limits. The study is not part of CI. Run it with::

    make crossings

which runs ``signoff sim signoff/crossings.toml regen overdrive --corner CROSSINGS -j 2 --out
build/crossings`` on every crossing, then writes ``build/crossings_table.rst`` with
``studies/crossings/table.py table``. ``CROSSINGS_OUT`` sets another run folder. The target fails
when a run prints no figure.

ss_1v95_n40 and ff_1v60_125 cross only the supply and temperature. The twelve skewed corners run
sf and fs at 1.6 and 1.95 V with typical resistors and capacitors, at -40, 27 and 125 °C, since
tau_regen is longest when hot and the pfets are weakest when cold. The PDK's sf corner slows the
pfet and speeds the nfet up. ss_1v60_125_rclow and ff_1v95_n40_rchigh swap only the
resistors and capacitors, and the _cm_low and _cm_high corners place the inputs at vdd - 0.15 V
and at vdd. The table below was made with ``make crossings`` in a clean clone of commit
bbb5ef4, where every device group of the core comes from the library. The runs on commits
44cb8d9 and 1afb88d gave the same table to the printed digits and the same counts at 1.4 V.

===================  ======  ======  ======  ===================  ======  ======  ======
Crossing             tau     supply  tcq     Crossing             tau     supply  tcq
                     (ps)    (mA)    (ps)                         (ps)    (mA)    (ps)
===================  ======  ======  ======  ===================  ======  ======  ======
ss_1v95_n40          41.5    0.965   602     sf_1v60_n40          47.2    0.742   786
ff_1v60_125          62.6    0.811   654     sf_1v60_27           55.3    0.751   741
ss_1v60_125_rclow    74.4    0.741   887     sf_1v60_125          65.2    0.743   738
ff_1v95_n40_rchigh   36.4    0.996   448     sf_1v95_n40          36.4    1.095   523
tt_1v80_27_cm_low    47.2    0.915   592     sf_1v95_27           41.1    1.082   528
tt_1v80_27_cm_high   46.8    0.920   593     sf_1v95_125          48.1    1.052   562
ss_1v60_125_cm_low   75.0    0.642   899     fs_1v60_n40          54.7    0.704   728
ss_1v60_125_cm_high  75.3    0.649   899     fs_1v60_27           60.6    0.704   742
ss_1v60_n40_cm_low   59.2    0.645   916     fs_1v60_125          71.7    0.692   796
ss_1v60_n40_cm_high  58.7    0.650   916     fs_1v95_n40          38.8    1.044   508
ff_1v95_n40_cm_low   35.0    1.207   441     fs_1v95_27           43.4    1.031   534
ff_1v95_n40_cm_high  34.6    1.211   442     fs_1v95_125          51.0    1.002   595
ff_1v95_125_cm_low   46.3    1.154   505
ff_1v95_125_cm_high  45.8    1.159   509
===================  ======  ======  ======  ===================  ======  ======  ======

Every crossing meets every row and makes no wrong decision. The longest tau_regen is 75.3 ps
(ss_1v60_125_cm_high), the largest supply current 1.211 mA (ff_1v95_n40_cm_high) and the longest
clock-to-Q 916 ps. The table script also checks that the input common mode of every overdrive run
stays within 1 mV of ``vdd - cm_drop``. At 1.4 V, which the table leaves out, 24 crossings make no error and two make 4
(sf_1v60_n40 and sf_1v95_n40, the same run once the supply is 1.4 V). The kickback, offset and
coherent benches were not run at the crossings.

Offset record
-------------

``make mc`` runs the offset bench on 500 fixed-seed mismatch samples at tt_1v80_27 and at
ss_1v60_n40, where the 40-sample runs gave the largest sigma. It is not part of CI, and
``MC_SAMPLES`` and ``MC_CORES`` set the count and the parallel runs. The record below was made with
``make mc MC_CORES=5`` in a clean clone of commit bbb5ef4, which ran::

    signoff sim signoff/comparator.toml offset --corner tt_1v80_27,ss_1v60_n40 --samples 500 -j 5 --out build/mc

and then ``studies/offset_mc/record.py``, which wrote ``studies/offset_mc/record.txt``.

.. table:: Offset over 500 fixed-seed samples, commit bbb5ef4

   ===========  =======  =========  ==========  ====================  ================
   Corner       Samples  Mean (mV)  Sigma (mV)  Worst sample (mV)     No mismatch (mV)
   ===========  =======  =========  ==========  ====================  ================
   tt_1v80_27   500      -0.125     6.336       -23.174 (sample 470)  -0.264
   ss_1v60_n40  499      +0.124     6.116       -23.057 (sample 470)  0.088
   ===========  =======  =========  ==========  ====================  ================

The record is incomplete by one sample: at ss_1v60_n40, seed 460 read q at 0.096 V and qb at
1.32 V on a split of 8.496 mV, the eleventh halving, so the bench gave no figure (the weakness
listed under Missed design targets). The record of commit 44cb8d9, before the resistor block was
drawn by the library, gave 6.300 mV at tt_1v80_27 and 6.093 mV at ss_1v60_n40 on 500 samples
each. Judge the offset on the extracted netlist only, because it holds every finger as a device
of its own and so takes the narrow-width terms of the PDK's mismatch model in full.

Missed design targets
---------------------

Every binding row is met, but these design targets and checks are not.

- tau_regen at ss_1v60_125 is 75.2 ps against the 60 ps design target and the specification's
  90 ps limit (see Regeneration time constant).
- The coherent count error is at its limit of 1 at ss_1v60_125. Decision 36, 3.99 mV below the
  threshold on the falling side of the sine, goes wrong because the core tracks slowly and samples
  a slewing input 25 to 35 ps earlier than the bench's step aperture (edited copies of the
  coherent deck, run with ngspice outside signoff on commit bbb5ef4; their scripts are not in the
  repository). Loads cut to 0.8 times did not cure it and raised tau_regen to 84.0 ps.
- The area is 798.11 um2 against the 600 um2 design target, so any change that adds area has
  1.89 um2 left.
- The supply at ff_1v95_n40 is 1.209 mA, just above the 1.2 mA that the sizing aimed at.
- The offset bench can still read q off its rails for a split very near the threshold. About one
  sample without a figure is expected in five records of 500; the record of commit bbb5ef4 lost
  one (ss_1v60_n40, seed 460).
- At 1.4 V the crossings sf_1v60_n40 and sf_1v95_n40 make 4 errors, which were not looked into.
- The clkd coupling into rb, twice that into sb, acts as an offset of the StrongARM that the
  core's gain must exceed. Mirror-image sb and rb tracks need room that the stage lacks.

Design record
-------------

This section keeps the steps that set the signed-off design. The git log keeps the rest. A figure
is from ``signoff sim`` or ``signoff run`` on ``signoff/comparator.toml`` at the commit named, on
the extracted netlist, unless a study is named.

Schematic sizing
~~~~~~~~~~~~~~~~

The first core (commit 82b0d5e) was sized by hand on the schematic. The pair mismatch study
(``studies/pair_mismatch/run.py``, 400 samples a shape) gave an A_VT of 6.75 mV um against the
5.8 mV um assumed, and the sanity runs (``studies/sizing/run.py``) gave tau_regen of 14.5 to
32.4 ps and a tracking gain of 2.07 to 2.59 over the corners.

Regeneration time constant
~~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction nearly tripled tau_regen. The first layout gave 95.4 ps at ss_1v60_125 against 32.4 ps
on the schematic, with 22.1 fF of wiring on outp, 5.7 fF of it to outn. The rework of commit
6ced2fc widened the cross-coupled pair to 8 x 2.0 / 0.15 um, fitted every track to its strips,
split the cross-coupled pair at the axis, added the output stage, and divided the loads and the
reference by 1.2 with 20 um isolation switches.

.. table:: tau_regen at ss_1v60_125

   =======  ===============================================  ========
   Commit   Change                                           tau (ps)
   =======  ===============================================  ========
   82b0d5e  first layout, no output stage                    95.4
   6ced2fc  rework on the extracted netlist                  76.1
   7ccba15  kickback fix                                     81.2
   9404257  M5 at four fingers, M11 at 2 x 1.25 um           76.3
   081117d  M12 at two fingers                               75.4
   44cb8d9  low-threshold output stage, NAND and clkd sizes  75.2
   bbb5ef4  resistors, mirror and rings from the library     75.2
   =======  ===============================================  ========

Three findings set the figure. The isolation switches see a V_SG of only vdd - I_tail R_L / 2
while tracking, which limits the tail current, and wider switches take back the gain with their
capacitance. The fit window lies in the large-signal region, so equation (5) of the comparator
paper gives 52.5 ps on commit 6ced2fc against the bench's 76.1 ps (``studies/eq5/run.py``). The
output stage and its route add about 10 ps, and wiring on outp and outn 24 ps. Cross-coupled pairs
of 12, 20 and 24 um gave 80.4, 76.9 and 80.2 ps, and 4 x 4.0 um 71.9 ps at 814.7 um2, over the
area limit. A constant-g_m bias or a separate latch would change the circuit and needs a review.

Kickback fix
~~~~~~~~~~~~

The first layout kicked the bitlines by 29.7 to 36.4 mV and the core of commit 6ced2fc by 11.6
to 15.0 mV (15.6 to 20.1 mV with the 16-finger input pair). At the falling edge the isolation
switches reconnected dp and dn to the latched split, and the input pair's gate-drain capacitance
carried a step of about 390 mV onto the bitlines; at both edges the clk track coupled 1.11 fF into
the gate track of inp and 0.86 fF into that of inn. Commit 7ccba15 drives M9 and M10 from the
isolation driver (2 x 1.25 um nfet; 2 x 1.0 um missed four decisions at ss_1v60_n40) in place of
clk, and lays a vss shield on met2 over the ring sides that the input block shares (0.997 and
0.985 fF). Neutralising capacitors were not drawn, since they add a kick at the rising edge. ``make
signoff`` on commit 7ccba15 gave 6.3 to 11.2 mV, within the 12 mV aim, at a cost of tau_regen
(81.2 against 77.3 ps), up to 0.04 mA of supply, and area (798.11 against 784.03 um2). The change
was reviewed before it was drawn (see the design review, section Review of the kickback fix).

Tracking at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 500-sample record of commit 7ccba15 gave a sigma of 24.9 mV at ss_1v60_n40, with 161 samples
without a figure. After clk fell, M5 waited for clkb, which the single M12 finger lifted slowly,
and then dragged sp, dp and dn down, so dp sat at 0.47 V with the input pair in triode 50 ps
before the edge. Commit 9404257 cut M5 to four fingers and widened M11 to 2 x 1.25 um: all of 60
samples at ss_1v60_n40 then gave a figure, with a sigma of 7.50 mV. The crossing sf_1v60_n40 still
made 8 errors until commit 081117d gave M12 two fingers in a centre row of clkb, vdd, iso, vdd,
clkb within the same area. ``signoff run`` on that commit met every binding row (tau_regen
75.4 ps, kickback 4.83 to 10.42 mV, worst systematic offset -0.322 mV against -1.318 mV). One
isolation finger less on each side brings the errors back.

Output stage changes
~~~~~~~~~~~~~~~~~~~~

The first output stage (commit 081117d) had standard nfets and narrower pfets. Its record left 5
samples at ss_1v60_n40 without a figure, because the StrongARM stalled with sb and rb near 0.8 V,
the overdrive bench made 7 errors at 1.4 V there, and at ss_1v60_125 sb and rb kept a memory of
the previous decision. Commit afe23b2 made the six StrongARM nfets low-threshold and widened every
pfet to 1.26 um in the same outline, which cleared the errors at 1.4 V, cut clock-to-Q at
ss_1v60_n40 from 1056 to 874 ps and ended the memory; its record gave sigmas of 6.284 mV (500
samples, tt_1v80_27) and 6.098 mV (499, ss_1v60_n40). It was read by one reviewer, who approved it
with conditions (design review, section Review of the output stage change). Commit 44cb8d9
widened the NAND nfets to 0.84 um and narrowed the clkd pfet to 0.63 um, a size change without a
review of its own: the record became complete, clock-to-Q fell from 639, 1028, 954, 471 and
545 ps to the signed-off figures, and the merit bench's shortest period from 825 to 690.63 ps.
