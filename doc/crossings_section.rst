Corner crossings
----------------

The specification's five corners pair each transistor corner with one end of the supply and
temperature ranges, and with the resistor and capacitor corner that moves the same way. The
ranges also allow the combinations in between, which the sign-off run never reaches. The
crossings study runs the two shortest benches that show the comparator working, the
regeneration bench and the overdrive bench, once at each such crossing on the extracted
netlist. It is run by hand and is not part of CI.

Crossings
~~~~~~~~~

The crossings are corners of their own in ``signoff/crossings.toml``. That configuration
includes the specification's limits, so every limit below is the specification's and is read
from one place.

.. list-table:: Crossings
   :header-rows: 1

   * - group
     - corners
     - transistors, supply and temperature
     - resistors and capacitors
   * - slow and cold at high supply
     - ss_1v95_n40
     - ss, 1.95 V, -40 °C
     - high
   * - fast and hot at low supply
     - ff_1v60_125
     - ff, 1.6 V, 125 °C
     - low
   * - skewed transistors
     - sf_1v60_n40 to fs_1v95_125 (12)
     - sf and fs, 1.6 V and 1.95 V, -40 °C, 27 °C and 125 °C
     - typical
   * - passives against transistors
     - ss_1v60_125_rclow, ff_1v95_n40_rchigh
     - ss at 1.6 V and 125 °C, ff at 1.95 V and -40 °C
     - low for ss, high for ff
   * - input common mode
     - the five specification corners with the suffix _cm_low or _cm_high (10)
     - as the specification corner
     - as the specification corner

ss_1v95_n40 and ff_1v60_125 keep the resistor and capacitor corner that the specification pairs
with their transistors, so only the supply and temperature are crossed. The two passive
crossings take the supply and temperature of the matching specification corner (ss_1v60_125
and ff_1v95_n40) and swap only the resistors and capacitors.

The skewed corners run at both temperature ends as well as at 27 °C. The skew weakens the nfet
in sf and the pfet in fs, and the two bind at opposite ends: tau_regen is set by the nfet
cross-coupled pair and is longest when hot, while the pfet isolation switches and the output
stage are weakest when cold. A single temperature would therefore leave one of the two cases
out. The eight extra corners cost a few minutes, and the only crossing that fails
(sf_1v60_n40) is one of them.

Input common mode
~~~~~~~~~~~~~~~~~

The inputs may sit anywhere from vdd - 0.15 V to vdd, while the benches use vdd - 0.1 V. Both
decks place the inputs at ``vdd - cm_drop`` and set ``.param cm_drop = 0.1`` themselves, so a
corner can move the common mode with ``params = {cm_drop = 0.15}`` (the _cm_low corners) or
``params = {cm_drop = 0}`` (the _cm_high corners). The sign-off runs set no cm_drop, so their
inputs stay at vdd - 0.1 V. signoff writes a corner's parameters both before and after the deck, and the
checks below show that the corner's value takes effect.

This was checked on the runs themselves. The table script reads the waveform of every overdrive
run and fails unless the mean of v(inp) and v(inn) stays within 1 mV of vdd - cm_drop over the
whole run, and unless v(vdd) is the corner's supply. All 26 overdrive runs pass this check.
The regeneration deck writes no waveform, so three of its run decks from the earlier run
described under Results (tt_1v80_27_cm_low, tt_1v80_27_cm_high and ss_1v60_n40_cm_low) were
copied with ``.meas tran vinp_level find v(inp) at=0.5n`` and the same for inn added, and run
again with ``ngspice -b``. They gave 1.6525 and 1.6475 V, 1.8025 and 1.7975 V, and 1.4525 and
1.4475 V, with the same tau_ps as before.

Running the study
~~~~~~~~~~~~~~~~~

Run it with::

    make crossings

The target runs ``signoff sim signoff/crossings.toml regen overdrive`` on every crossing of the
configuration (``studies/crossings/table.py corners`` lists them), two runs at a time, into
``build/crossings``. It then writes the table to ``build/crossings_table.rst`` with
``studies/crossings/table.py table``. Set ``CROSSINGS_OUT`` to use another run folder. On a
shared machine of eight cores the whole study took 17.5 minutes.

A figure outside its limit is printed in bold and named in the last column. tcq_ps belongs to a
stretch row without a limit and is never flagged. A figure that a run did not print is shown as
not measured, and the target then fails after writing the table. Note that signoff leaves every
figure of a row out of ``spec/values.csv`` when one run printed none, so the script reads such
figures from each run's own log. Because the specification's limits are included, signoff also
repeats the overdrive bench at 1.4 V at every crossing for the decisions_1v4 stretch row. Those
runs are printed in ``build/crossings.txt`` but are not in the table.

Results
~~~~~~~

The table was made at commit 38f4971 with ``make crossings``, which ran
``signoff sim signoff/crossings.toml regen overdrive --corner CROSSINGS -j 2 --out
build/crossings`` with the 26 crossings in place of CROSSINGS, and then
``studies/crossings/table.py table --runs build/crossings``. An earlier run of the same
signoff command at commit 08ae035, with the same benches, configuration and circuit, gave the
same ``spec/values.csv``.

.. list-table:: Corner crossings on the extracted netlist
   :header-rows: 1

   * - crossing
     - R and C
     - common mode (V)
     - tau_ps
     - errors
     - supply_ma
     - tcq_ps
     - outside the limits
   * - ss_1v95_n40
     - high
     - 1.85
     - 38.2
     - 0
     - 0.913
     - 698
     - none
   * - ff_1v60_125
     - low
     - 1.50
     - 62.7
     - 0
     - 0.771
     - 742
     - none
   * - sf_1v60_n40
     - typical
     - 1.50
     - 45.5
     - **8**
     - 0.715
     - **not measured**
     - overdrive (at most 0 decisions), tcq_ps not measured
   * - sf_1v60_27
     - typical
     - 1.50
     - 55.1
     - 0
     - 0.717
     - 829
     - none
   * - sf_1v60_125
     - typical
     - 1.50
     - 65.0
     - 0
     - 0.706
     - 846
     - none
   * - sf_1v95_n40
     - typical
     - 1.85
     - 34.0
     - 0
     - 1.046
     - 581
     - none
   * - sf_1v95_27
     - typical
     - 1.85
     - 38.8
     - 0
     - 1.031
     - 593
     - none
   * - sf_1v95_125
     - typical
     - 1.85
     - 45.4
     - 0
     - 0.998
     - 629
     - none
   * - fs_1v60_n40
     - typical
     - 1.50
     - 54.3
     - 0
     - 0.665
     - 887
     - none
   * - fs_1v60_27
     - typical
     - 1.50
     - 61.6
     - 0
     - 0.665
     - 910
     - none
   * - fs_1v60_125
     - typical
     - 1.50
     - 73.9
     - 0
     - 0.652
     - 976
     - none
   * - fs_1v95_n40
     - typical
     - 1.85
     - 35.7
     - 0
     - 0.988
     - 601
     - none
   * - fs_1v95_27
     - typical
     - 1.85
     - 41.2
     - 0
     - 0.975
     - 636
     - none
   * - fs_1v95_125
     - typical
     - 1.85
     - 48.7
     - 0
     - 0.944
     - 698
     - none
   * - ss_1v60_125_rclow
     - low
     - 1.50
     - 72.1
     - 0
     - 0.718
     - 1086
     - none
   * - ff_1v95_n40_rchigh
     - high
     - 1.85
     - 35.8
     - 0
     - 0.937
     - 508
     - none
   * - tt_1v80_27_cm_low
     - typical
     - 1.65
     - 44.5
     - 0
     - 0.868
     - 684
     - none
   * - tt_1v80_27_cm_high
     - typical
     - 1.80
     - 47.0
     - 0
     - 0.873
     - 691
     - none
   * - ss_1v60_125_cm_low
     - high
     - 1.45
     - 75.0
     - 0
     - 0.605
     - 1133
     - none
   * - ss_1v60_125_cm_high
     - high
     - 1.60
     - 78.0
     - 0
     - 0.614
     - 1179
     - none
   * - ss_1v60_n40_cm_low
     - high
     - 1.45
     - 55.7
     - 0
     - 0.612
     - 1073
     - none
   * - ss_1v60_n40_cm_high
     - high
     - 1.60
     - 60.2
     - 0
     - 0.618
     - 1152
     - none
   * - ff_1v95_n40_cm_low
     - low
     - 1.80
     - 30.4
     - 0
     - 1.154
     - 504
     - none
   * - ff_1v95_n40_cm_high
     - low
     - 1.95
     - 32.5
     - 0
     - 1.160
     - 507
     - none
   * - ff_1v95_125_cm_low
     - low
     - 1.80
     - 42.1
     - 0
     - 1.096
     - 556
     - none
   * - ff_1v95_125_cm_high
     - low
     - 1.95
     - 43.5
     - 0
     - 1.102
     - 565
     - none

The comparator stops working at one crossing. At sf_1v60_n40 (slow nfet, fast pfet, 1.6 V,
-40 °C) the overdrive bench makes 8 wrong decisions, against the specification's limit of 0.
Every +5 mV decision (decisions 1, 3, 5, 7, 25, 27, 29 and 31) resolves to q = 0, while every
200 mV and every -5 mV decision is right. tcq_ps is not measured there, because q never rises
on decisions 25, 27, 29 and 31, which are among the decisions that it is timed on. tau_regen (45.5 ps) and the supply current
(0.715 mA) are within their limits. To see where the small input is lost, the overdrive run
decks of the earlier run were copied with v(xdut.outp), v(xdut.outn), v(xdut.dp) and
v(xdut.dn) added to their wrdata lines, and their transients cut to 24 ns at a 10 ps step. 50 ps
before a rising edge with +5 mV at the input, outp - outn is only +0.6 mV at sf_1v60_n40,
against +15.1 mV at sf_1v60_27 and +20.6 mV at fs_1v60_n40. dp and dn sit at 0.60 V there,
against 1.08 V at sf_1v60_27. Within 50 ps of the edge the latch moves outp - outn to -2 mV for
either sign of the input, so its own imbalance sets the decision.

Every other crossing meets tau_regen, the overdrive row and the supply current. The longest
tau_regen is 78.0 ps (ss_1v60_125_cm_high), the largest supply current 1.160 mA
(ff_1v95_n40_cm_high) and the longest clock-to-Q 1179 ps (ss_1v60_125_cm_high).

The 1.4 V runs of the decisions_1v4 stretch row gate nothing, but four of them make wrong
decisions: ss_1v95_n40 (8), sf_1v60_n40 and sf_1v95_n40 (16 each, since both become the same
corner at 1.4 V) and ss_1v60_n40_cm_high (28).

The study did not run the offset, kickback or coherent benches at the crossings, or any
mismatch samples. The skewed corners were run with typical resistors and capacitors only.
