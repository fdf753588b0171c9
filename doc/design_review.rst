Design review
=============

The plan was reviewed before any design work started. The reviewers had no
part in the plan and were given only the requirements and the plan. They
worked concrete cases through it at the worst corner, with real loads and
parasitics, using hand calculations and short ngspice runs on the PDK's
models. Only faults that could be shown with a failing case were reported.
The plan was then fixed for every finding, and no limit of the specification
was eased. Findings R3 and R6 were recomputed by hand when they were read.

In the tables, "with the comparator benches" and "with the register file"
mean that the covering test arrives with that part and has not been run yet.
Until then the part stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 26 17

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Kickback comes from the channel charge of the input pair, not from its
       C_gd.
     - Once the latch pulls the losing input device's drain below
       V_in - V_T, its channel stays inverted and its whole gate charge
       couples into the bitline. A pair sized for its offset share (W L
       about 1.3 um², A_VT about 5.8 mV um) gave 16 to 19 mV on 100 fF at
       ff_1v95_125 with ideal latch waveforms, and 33 mV with the swing set
       at 1.6 V. The C_gd estimate had given 7 mV.
     - high
     - pfet isolation switches on clk between the pair's drains and outp,
       outn, open while the latch regenerates. The swing is held near 0.9 V
       at ff_1v95.
     - kickback row at all five corners, with the comparator benches
   * - R2
     - The neutralising dummies were drawn with the wrong polarity.
     - M1 (gate inp) drains to outn, so a dummy from outn to inp adds to the
       coupling instead of cancelling it (16 to 54 mV on the review's bench).
     - high
     - Dummies run from outp to inp and from outn to inn, sized on the
       kickback bench.
     - kickback row, with the comparator benches
   * - R3
     - A write on one port disturbs a read on the other.
     - With four bitlines a column, a port A line runs beside a port B line
       over eight rows (about 2.2 to 2.7 fF). A full-swing write step moves a
       floating 25 to 60 fF bitline of the other port by 75 to 140 mV, more
       than the 60 mV read margin.
     - high
     - A vss shield between the two ports' bitline pairs in every column.
       The pattern writes on one port while the other reads another word,
       both ways round.
     - write_read and read_margin rows, with the register file
   * - R4
     - The CI time budget did not close within 60 minutes.
     - The budget left out the stretch rows and the fault reruns. The merit
       search at five corners, the 200 MHz pattern at three and the faults
       came to about 63 min on two cores, and ngspice took 1.8 CPU-s per
       second even with OMP_NUM_THREADS=1.
     - high
     - The merit and write_read_200mhz stretch rows run at tt only, each
       fault costs one run a corner, every configuration sets
       ``set num_threads=1`` under [spice], and one extracted pattern run is
       timed before the register file's budget is fixed.
     - the step times that CI prints, once CI is written; the pattern run
       timing, with the register file
   * - R5
     - The tail current spreads 1.9 times over the corners, not 1.6 times.
     - res_high_po at its high and low corners and its tc1 add a factor of
       1.46 to the supply term. Sized to 1.0 mA at ff_1v95_n40, the tail
       keeps 0.51 mA at ss_1v60_125 and tau_regen rises to about 55 to
       65 ps.
     - medium
     - Size with the measured spread, at most 1.2 mA at ff_1v95_n40, and aim
       tau_regen at 60 ps at ss_1v60_125. A constant-g_m or swing-referenced
       bias is the better choice if a row is lost to the spread.
     - supply_current and tau_regen rows at five corners, met in
       ``make signoff`` on commit 6ced2fc (1.156 mA, 76.1 ps). The 60 ps aim
       is missed, see the comparator guide, section Regeneration time
       constant
   * - R6
     - The coherent-sampling test could not be built as planned.
     - On bin 31 the samples are 5.625 degrees apart, so 100 mV against a
       50 mV reference gives at best 2.86 mV clearance, short of the planned
       3 mV. The comparator samples 30 to 60 ps after the edge, which alone
       moves the count by one, and a signed error is not bounded from below by
       a maximum alone.
     - medium
     - 120 mV amplitude against 50 mV plus the measured offset, the phase
       chosen after the offset is measured, the ideal comparator sampling at
       the aperture delay found in the same run, and count_error taken as a
       magnitude.
     - coherent_count row and the tests of its post script, with the
       comparator benches
   * - R7
     - The input range down to vdd - 0.3 V was never checked.
     - With both inputs at 1.3 V at ss_1v60_n40 the tail is left with 0.1 V
       and loses 37 to 46 percent of its current.
     - medium
     - The input common-mode range is vdd - 0.15 V to vdd, the benches run
       at vdd - 0.1 V, and the crossing study runs both ends.
     - the crossing study, not run yet
   * - R8
     - Two writes to one word in one cycle were allowed.
     - wea = web = 1 on the same address with opposite data holds both
       storage nodes low, and the cell settles on its mismatch.
     - medium
     - The access is forbidden, as in the PDK's 1rw1r macros, and the
       pattern avoids it.
     - stated in the register file guide, section Forbidden accesses; the
       datasheet statement, with the register file
   * - R9
     - A gate-length fault of one grid step is not always caught by LVS.
     - netgen with the PDK's setup flags 0.15 to 0.155 um and 0.3 to
       0.305 um, but not 0.5 to 0.505 um or 1.0 to 1.01 um.
     - medium
     - The fault moves every finger of a 0.15 um gate by 5 nm (3.3 percent).
     - length_past_tolerance fault, with the primitives
   * - R10
     - No bench measured clock-to-Q.
     - The Verilog view and the datasheet need the figure, and no bench
       printed it.
     - medium
     - The overdrive bench prints tcq_ps on the 5 mV decisions, recorded by
       a stretch row.
     - clock_to_q stretch row, measured in ``make signoff`` on commit
       6ced2fc (505 to 1145 ps over the corners)

Second review
-------------

A second reading of the fixed plan found three more cases. They were worked
from the plan's figures, and nothing was simulated. The plan was fixed for
each, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 26 17

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Read margin was measured on the bitline while the latch sees a lagged
       split.
     - The preamplifier tracks with a time constant of about R_L C', near
       23 ps with the plan's figures. A 60 mV bitline split reached 24 ps
       before the sense edge leaves only about 23 mV at the preamplifier,
       2.3 sigma at the offset limit.
     - high
     - The read-margin figure requires the 60 mV split at least five
       preamplifier time constants before the sense edge, at every corner.
       The 300 mV ceiling on the split is dropped, because with one input at
       vdd the higher input sets node sp, so a larger split does no harm.
     - split_before_sense, a row of the register file's own configuration,
       on the pending list until the register file is built. The locked
       read_margin row stays as it is. The preamplifier time constant
       measured on the comparator is given in the comparator guide, section
       Schematic sizing. On the schematic it is 47.5 to 81 ps over the
       corners, two to three times the estimate in this case, so the rule
       matters more than the case shows.
   * - S2
     - Write data was not defined as sampled.
     - A synchronous user changes dina 0.3 ns after the rising edge, and
       word 0 stores the next cycle's data.
     - high
     - dina and dinb are sampled at the rising edge and held while the clock
       is high (an input register). The pattern bench changes every input
       shortly after each edge.
     - the pattern bench, with the register file
   * - S3
     - Bitcell stability was never checked with mismatch.
     - At 5.8 mV um a 0.42 x 0.15 um device has a sigma of about 23 mV. A
       50 mV static margin is then 2.2 sigma, and about 3 percent of cells
       fail with both wordlines high.
     - high
     - A fixed-seed Monte Carlo run of one extracted bitcell at the worst
       corners measures the read noise margin with both wordlines high and
       the write margin. The mean of each must exceed five sigma.
     - the bitcell_read_snm and bitcell_write_margin rows of
       ``signoff/primitives.toml``, 40 fixed-seed samples of the extracted
       bitcell_tile_small at seven corners, each held to a sigma over mean
       of at most 0.2 (the mean at least five sigma), with the
       pulldown_shrunk fault

Review of the first layout
--------------------------

The first drawn core (commit 82b0d5e, no output stage) was simulated on its RC-extracted netlist
at the five corners before any bench of the project existed. The limits were left as they are.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 26 17

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Extraction triples C', so tau_regen misses its limit.
     - tau_regen at ss_1v60_125 is 32.4 ps on the schematic and 92.4 ps on
       the extracted core, before the output stage loads outp and outn. outp
       carries 22 fF of wiring, 5.7 fF of it to outn. Without that wiring the
       core reaches 48.5 ps.
     - high
     - Size on the extracted netlist, shorten outp and outn and keep them
       apart, and aim at 60 ps with the output stage in place.
     - tau_regen row at five corners and the shrink_cross_pair fault, met and
       caught in ``make signoff`` on commit 6ced2fc (76.1 ps). The 60 ps aim
       is missed, see the comparator guide, section Regeneration time
       constant
   * - K2
     - The isolation switches leave the input pair's drains floating, and
       kickback is 31 to 38 mV.
     - dp and dn share charge with sp while latching, and the switches
       reconnect them to the latched split at the falling edge, so the
       differential input moves twice by more than 30 mV at tt.
     - high
     - Hold dp and dn while latching and reset outp and outn before the
       switches reconnect, then size the neutralising dummies.
     - kickback row at five corners, met in ``make signoff`` on the files of
       commit 7ccba15 (6.3 to 11.2 mV), and in ``signoff run`` on those of
       commit 9404257 after the M5 and M11 resizing (5.3 to 10.8 mV) and of
       commit 081117d with M12 at two fingers (4.8 to 10.4 mV). The
       switches reconnect after outp and outn recover, from a second inverter,
       and the neutralising dummies were not drawn, see Review of the kickback
       fix below and the comparator guide, section Kickback fix
   * - K3
     - The output stage has almost no area left.
     - The core is 739 um2 against the 800 um2 limit, and the plan gave the
       output stage 100 um2.
     - medium
     - Compact the rings and tracks together with the cut in C'.
     - area row, met in ``make signoff`` on commit 6ced2fc (784.03 um2 with
       the output stage)

Review of the kickback fix
--------------------------

The kickback fix of K2 changes the circuit, so one reviewer read it before it was drawn. The
proposal was to drive the isolation switches from a second inverter (M13 and M14, clkb to a
new net iso) instead of from clk, so that the switches reconnect dp and dn only after outp and
outn have recovered through the loads. It came with netlist studies on copies of the extracted
core, where the switches' gates were tied to an ideal delayed clock. A clock delayed by 50 ps
on both edges brought the kickback bench to 5.7 to 7.8 mV at the five corners with the
eight-finger pair, and holding dp and dn with clamp pfets made it worse (about 21 mV).

The reviewer rewired copies of the extracted core with the inverter itself and 10 fF of assumed
wiring on iso, and ran the kickback and regeneration benches on them.

.. list-table:: Reviewer's runs, kickback at tt_1v80_27, ss_1v60_125, ss_1v60_n40, ff_1v95_n40 and ff_1v95_125
   :header-rows: 1

   * - variant
     - kickback (mV)
     - tau_regen at ss_1v60_125 (ps)
   * - 8-finger pair, switches on clk
     - 13.6, 11.6, 13.3, 14.9, 14.4
     - 76.2
   * - 16-finger pair, switches on clk
     - 18.2, 15.4, 16.1, 19.8, 19.6
     - 78.2
   * - 16-finger pair, driver pfet 1 x 2.0 um
     - 11.8, 9.6, 6.4, 14.2, 15.1
     - 89.9
   * - 16-finger pair, driver pfet 2 x 2.0 um
     - 7.7, 6.3, 5.1, 9.0, 8.8
     - 77.5
   * - 16-finger pair, driver pfet 2 x 2.0 um, M12 cut to 1 x 2.0 um
     - 7.1, 6.0, 6.0, 8.2, 8.5
     - 77.3

The verdict was approval with conditions. The fix acts on the falling edge only, and the
rising-edge kick stays as it was or grows. The second inverter delays iso by 151 to 270 ps on
the rising edge and 157 to 299 ps on the falling edge over the corners, far more than the
50 ps of the studies, and no size in the area reaches a 30 ps edge, so the driver is specified
by its delay and not by its edge rate. A centre pfet row that holds M12 at two fingers and the
driver's two fingers does not fit in 800 um2, so M12 is cut to one finger, which delays clkb.
The isolation switches then open two to five time constants into regeneration, so any
imbalance in the coupling of iso and the channel charge of M9 and M10 acts as offset. Its
conditions were:

1. Start from a driver of n 2 x 1.0 um and p 2 x 2.0 um with the 16-finger pair, and fit it by
   cutting M12 to one finger or by another layout within 800 um2.
2. Run iso up both sides of the axis and match its extracted coupling into outp and outn and into
   dp and dn.
3. Rerun kickback, tau_regen, the overdrive row at the slow corners, clock-to-Q, the supply,
   offset_sigma (40 samples) and offset_systematic on the extracted layout at every corner.

The drawn fix follows the first condition. With the driver's nfet at 2 x 1.0 um the overdrive
row missed four decisions at ss_1v60_n40 (decisions 17, 19, 21 and 23, the -5 mV decisions
after -200 mV), because M5 turns on at clkb while dp and dn are still isolated and the pair
pulls them apart. An nfet of 2 x 1.25 um, which takes the clock inverter's finger place on the
right of the switch row, shortens that gap, and the row holds. For the second condition iso
runs up risers at both sides of the axis, and the extracted netlist couples 0.617 and 0.615 fF
from iso into outp and outn and 0.604 and 0.599 fF into dp and dn. The third condition is met
by the sign-off run named in the comparator guide, section Kickback fix.

The first condition's other way was found later. Commit 081117d draws the centre pfet row as
clkb, vdd, iso, vdd, clkb, with M12 at two fingers outside the driver's two, and narrows the gaps
to M9 and M10 from 0.56 to 0.32 um, so the row fits within 800 um2 (798.11 um2, unchanged). It
is a sizing and placement change of the reviewed circuit. The outcome of the reruns of the third
condition is given in the comparator guide, section Tracking at the slow corners.

Review of the output stage change
---------------------------------

The output stage change of commit afe23b2 changes device types, so one reviewer read it. The
proposal was to make the six StrongARM nfets nfet_01v8_lvt under one LVTN shape, and to widen the
stage's pfet row from 0.84 to 1.26 um within the same outline. It came with netlist studies on
copies of the extracted stage of commit eb8e095 (see the comparator guide, section Output stage
changes) and with the candidate's views, which passed DRC, LVS and extraction. The candidate
was drawn before the review began, and it was committed while the review ran so that the
500-sample record and the crossings study could start. The reviewer worked on the candidate's own
extraction in a worktree of its own.

.. list-table:: Reviewer's runs on the candidate, extracted
   :header-rows: 1

   * - run
     - corner
     - candidate
     - commit eb8e095
   * - overdrive at 1.4 V, errors
     - ss_1v60_n40
     - 0
     - 7
   * - offset, 40 samples, sigma and unresolved samples
     - ss_1v60_n40, 40 samples each with the default seeds, ``--seed 2`` and ``--seed 3``
     - 6.45, 6.67 and 6.04 mV, none unresolved
     - 6.34 mV over 495 of 500
   * - sb - rb at the edge after a -100 or +100 mV decision, no mismatch
     - ss_1v60_125 and ss_1v60_n40 at 1.6 V
     - -1.7 and -0.8 mV, -1.0 and -2.3 mV
     - +4.8 and -9.1 mV, +26 and -41 mV
   * - the same
     - ss_1v60_125 and ss_1v60_n40 at 1.4 V
     - +19 and -22 mV, +549 and -556 mV
     - +90 and -116 mV, +844 and -860 mV
   * - input-referred shift of a 20 mV source in series with the gate of MS2
     - tt_1v80_27, ss_1v60_n40, ff_1v95_n40
     - -0.059, under 0.03, -0.029 mV
     - -0.088, -0.029, -0.029 mV
   * - hold for 200 ns with clk high, then 200 ns with clk low, input reversed
     - ff_1v95_125
     - q and qb held within 5 mV of their rails
     - not finished

The reviewer also ran the regeneration, kickback and coherent benches at the five corners, which
gave the figures of the sign-off run, and found the coherent bench's wrong decision 36 at
ss_1v60_125 to come from the core, whose outputs settle 601 mV apart with q following them. The
low-threshold stage does not decide before the core has split, since 20 mV at the StrongARM's
input moves the comparator's offset by no more than the bisection's 0.059 mV resolution. The
reviewer did not check the LVTN shape beside the NAND nfet row beyond the DRC decks, and did not
run the full sign-off, the figure of merit or the sf and fs corners.

The verdict was approval with conditions:

1. Do not cite the five seeds that the record left without a figure as proof, because a
   low-threshold copy draws its mismatch anew and the seeds name other samples.
2. Run the 500-sample record again on the candidate, and expect one or two samples without a
   figure. The unresolved band is 3 to 7 times narrower than before but not closed.
3. Say in the sizes that the reset leaves about 0.55 V between sb and rb at 1.4 V and
   ss_1v60_n40.
4. Give the offset_sigma row on the new draw (6.68 mV at tt_1v80_27).

The comparator guide follows the first, third and fourth conditions, in the sections Output
stage and Output stage changes, and the comment in ``vinprim/sizes.py`` follows the third. The
record of the second is in section Output stage changes. It left one sample without a figure, as
the reviewer expected, and commit 44cb8d9 then widened the NAND nfets and narrowed the clkd pfet
to narrow the unresolved band further. That step changes sizes only, within the reviewed circuit
and outline, and had no review of its own.

Review of the primitives plan
-----------------------------

The primitives plan was reviewed before the primitives were filed, independently of the plan's
authors. The review read the specification, the primitives, faults and budgets of the plan, the
three issues written from it, the locked limits and the signoff manual. It looked for failing
cases at the limits, at errors, at mode changes and against the budgets, checked points with
``signoff validate`` and three short operating-point runs on the PDK's models, and stopped at five
findings. P2 was then checked against the comparator's sizes and P5 against the extracted
comparator. The plan and the issues were changed for every finding, and no requirement or limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 26 17

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The CI budget did not close with the fault builds.
     - Every fault is planted in a copy and rebuilt with ``make views``
       (about 2 min), which the budget left out. The open bitline of the
       register file needs two entries, one for each row, and a pattern run
       can take 5 min, so ten runs come to about 25 min on two cores
       against 20. The comparator will hold three faults, not one. The
       total comes to about 69 min against 60.
     - high
     - A fault is rebuilt with the narrowest target (``make gds`` when the
       patch touches only the layout). A pattern run takes at most 3 min on
       a trimmed array where the specification allows it. ``.ci/run`` is
       timed on two cores after the first primitives, and the budget is
       set again from that timing.
     - the two-core timing of ``.ci/run`` with the fault builds counted,
       given in the Primitives guide, section Sign-off run time. A fault in
       the layout alone is rebuilt with ``make gds``
   * - P2
     - The comparator's loads and reference cannot be one array held to
       resistor_ratio.
     - The loads are 1.41 um wide and the reference is six segments of
       0.69 um. The ratio is 11.975 at tt, 11.881 at ss_1v60_n40
       (-0.79 percent) and 12.075 at ff_1v95_125 (+0.84 percent), against a
       0.5 percent row. Equal widths would double the area of the reference,
       and only 1.89 um2 is left.
     - high
     - The comparator's array holds the two loads at 1:1. The reference is
       drawn by the same generator as a single resistor and has no ratio
       figure. The comparator draws both in one row: the generator takes a
       segment shape for each further resistor, so the reference (C) shares
       the loads' dummies.
     - the resistors testbench holds resistor_ratio on resistor_array_small
       (the comparator's two loads at 1:1), resistor_array_medium,
       resistor_array_large and resistor_array_comparator (the comparator's
       loads with its reference in one row, ratio of the loads) at the five
       corners. The reference alone is drawn by the same generator as
       resistor_reference, a single resistor with no ratio figure
   * - P3
     - The ring-less mode that the comparator uses was never signed off.
     - The comparator's bias mirror sits in the tail ring that it shares
       with M5, M6 and the inverter. A ring of its own costs about 24 um2
       (798.11 um2 becomes about 822 um2), and a ring-less cell on its own
       fails Magic's LU.2 and LU.3.
     - high
     - Every pair, mirror and array is drawn as a ring-less core, and its
       signed-off cell is that core inside a ring from the guard ring
       generator. Sign-off then judges the core at three sizes. The mirror
       and the array get the mode as well.
     - every pair cell (pair_interdigitated_*, pair_common_centroid_* and
       cross_coupled_*) is a ring-less core placed inside a p-tap ring from
       the guard ring generator, and the drc and lvs rows of
       ``signoff run signoff/primitives.toml`` judge it at three sizes. The
       mirror and resistor array cells are drawn and judged the same way
   * - P4
     - The second calculation of the pair offset could fail on a correct
       bench.
     - A finger 2 percent wider moved the drain current by 1.5 to
       3.6 percent at tt, depending on width and length (binning and width
       bias), so 0.02 I_D / g_m missed by 14 to 81 percent.
     - medium
     - One finger of the same width is added (n to n + 1), and the offset is
       compared with I_D / (n g_m) within 20 percent.
     - ``tests/test_pair_bench.py``, which adds one finger to one device of a
       copy of the schematic of pair_interdigitated_medium
       (16 to 17 fingers of 1.25 x 0.18 um) and compares the figure of the
       offset deck with I_D / (n g_m)
   * - P5
     - The resistor size check would fail the signed-off comparator.
     - ``build/extracted/`` is written only by ``signoff extract``, which CI
       does not run. The extracted comparator has ten res_high_po against
       eight in the schematic, two of them dummies with every terminal on
       vss, and w appears only in the model name.
     - medium
     - The check reads the netlist that ``signoff run`` leaves under
       ``build/signoff/NAME/netlists/``, drops every resistor with both ends
       on one net, and reads w from the model name.
     - ``python -m vinprim.analysis.resistors``, which ``make signoff`` runs
       after the sign-off runs on the comparator's netlist with its two
       shorted dummies and on the four array cells, and its tests in
       ``tests/test_resistor_sizes.py``

Review of the bitcell and register-file plan
--------------------------------------------

Before the bitcell and the register file were filed, one reviewer who had no part in the plan
read the specification, the whole plan, the locked limits and the signoff manual. It looked for
failing cases in ordinary operation, at limits and mode changes, and against the budgets, with
hand calculations and short ngspice runs on the PDK's models (schematic bitcells at the plan's
sizes, 40 mismatch samples with seeds 1 to 40, a floating gate node, and the cost of one run of
each bitcell deck). It stopped at three findings. B2 and B3 were then read against the plan's
device counts and the pattern bench as planned, and the nominal read margins were recomputed at
eleven corners. The plan was changed for every finding, and no requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 26 17

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - CI runs past 60 minutes on two cores.
     - The steps that existed took about 36 minutes. The bitcell rows (two
       figures, seven corners, 40 samples) and their fault make about 840
       runs at 0.42 to 0.45 s plus 0.4 s of Python each, about 5.8 minutes.
       The register file at 3 minutes a run (three corners, the stretch row
       and two fault entries at three corners) adds at least 14.3 minutes.
       With DRC, LVS, extraction and rebuilds the total is about 62 minutes.
     - high
     - One deck prints both bitcell figures from ngspice vectors and
       measures, with no post script. The open-bitline fault keeps the one
       entry that the specification asks for (spec:write_read). The
       comparator's benches are brought within the plan's run-time budgets,
       which they missed.
     - the comparator guide's section Sign-off run time, with each bench's
       run time before and after, and the two-core timing of ``.ci/run`` in
       the primitives guide (section Sign-off run time). The register
       file's share is not timed yet, because the register file is not
       built.
   * - B2
     - The pattern's fallback cannot recover its budget.
     - The 16 comparators are 2,224 of about 3,036 devices. Trimming rows 1
       to 6 removes 432 devices, 14 percent. The estimate of 180 s a run
       equals the 3 minute budget, so a run of 3.5 minutes cannot be brought
       back by any allowed trim.
     - medium
     - One pattern run on a stand-in netlist (16 C-extracted comparators,
       the schematic array and a first periphery) is timed at ss_1v60_125
       before the floorplan is fixed, and the budget is set from it.
     - not covered yet. The timed stand-in run belongs to the register
       file's first step, which is not built.
   * - B3
     - The open-bitline fault escapes spec:read_margin.
     - Cut between the precharge and the comparator, the comparator's input
       is a gate on capacitors, which ngspice holds at 0 V through gmin
       (within 1 uV over 10 ns in the reviewer's run). The split magnitude
       is then 1.6 to 1.95 V on every read, so a split row passes, while a
       cut inside the array leaves the input at vdd and a split of 0.
       Whether the entry is caught depends on where the patch cuts.
     - medium
     - The split is signed (the line that must stay high minus the line
       that must fall) and read on the comparator's labelled input nets, so
       a missing or reversed split reads 0 or less at any cut.
     - not covered yet. The pattern bench and its post script belong to the
       register file, which is not built.
