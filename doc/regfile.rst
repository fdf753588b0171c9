Register file
=============

The register file's array and its first measurements are built, and its
periphery and the block itself are not yet.

The register file holds eight words of eight bits. Its two ports, A and B, can
each read or write any word in every cycle. The array is made of the project's
own 8T dual-port bitcell, drawn under the logic rules, and each column of each
port uses the vinprim comparator as its sense amplifier. The SRAM cells and
macros of the PDK serve only as peers for comparison.

Bitcell
-------

The bitcell contains two cross-coupled inverters and two access pairs. Port A
reaches the cell through the pair on wla, which connects the storage nodes to
bla and bla_b. Port B uses the pair on wlb with blb and blb_b. When both ports
read the same row, two access transistors pull up on the storage node that
holds 0, so the pull-down devices are sized for twice the access current of a
single-port cell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.6 to 1.95 V
   * - vss
     - supply
     - ground
   * - clka
     - input
     - port A clock
   * - clkb_port
     - input
     - port B clock
   * - wea, web
     - input
     - write enable of port A and port B, sampled at the rising edge of the
       port clock
   * - addra[2:0], addrb[2:0]
     - input
     - word address, sampled at the rising edge of the port clock
   * - dina[7:0], dinb[7:0]
     - input
     - write data, sampled at the rising edge of the port clock
   * - douta[7:0], doutb[7:0]
     - output
     - read data, valid from the sense edge until the next sense edge

In the testbenches both port clocks are driven from one 100 MHz clock.

Operation
---------

Each port has its own decoder and wordline drivers, a precharge and equaliser
on each bitline pair, a write driver on each column, and one comparator per
column. A cycle of one port runs as follows:

1. While the port clock is low, the port's bitlines are precharged to vdd and
   equalised.
2. When the port clock rises, the precharge turns off and the decoded wordline
   rises. For a write, the write driver pulls one bitline of each column low.
3. For a read, the sense edge clocks the comparators once the bitlines have
   split. The sense edge is a copy of the port clock delayed by an inverter
   chain.

The address, write enable and write data of each port (addra, wea and dina
for port A, addrb, web and dinb for port B) are sampled at the rising edge of
the port clock and held in an input register while the clock is high. You can
therefore change every input shortly after the rising edge, as a synchronous
design does, and the word written is the one presented at that edge.

Port A's sense amplifiers are placed in a row below the array and port B's in
a row above it, because the comparator is much wider than a bitcell column.
Both lines of each bitline pair reach their comparator over the same length on
the same layers.

Read margin
-----------

The read-margin figure is the least bitline split over every read of the
pattern, taken at a point five preamplifier time constants before the sense
edge. It must be at least 60 mV at every corner, which is six times the
specification's limit on the comparator's offset sigma. The split is taken
that early because the comparator's preamplifier follows the bitlines with a
lag, and a split that is reached only shortly before the sense edge is
largely lost. There is no upper limit on the split. With one input at vdd,
the higher input sets node sp, so a large split does no harm.

Bitline shield
--------------

A vss line runs between port A's bitline pair and port B's in every column.
Without it, a full-swing write on one port couples 2 to 3 fF into a floating
bitline of the other port and moves it by 75 to 140 mV, more than the read
margin.

Bitcell stability
-----------------

The bitcell's read noise margin with both wordlines high and its write margin
are checked by a fixed-seed Monte Carlo run of one extracted bitcell at the
worst corners. For each margin the mean must exceed five sigma. A nominal
check is not enough, because the mismatch of a small device in this cell is
of the same order as its static margin.

Forbidden accesses
------------------

Two accesses to the same word in one cycle are not allowed, as in the PDK's
1rw1r macros:

* a write from one port and a read from the other port,
* a write from each port.

The result of either is undefined, and you must avoid both. With two writes of
opposite data, both storage nodes are held low and the cell settles on its
mismatch. The testbench pattern never issues either access.

Verification
------------

The pattern testbench writes and reads the corner words (addresses 0 and 7)
with alternating and complementary data from both ports over 16 cycles. It
reads the same row from both ports in one cycle, and it writes on one port
while the other port reads another word, both ways round. Every input changes
shortly after each rising edge. The bench reports the count of wrong bits and
the read-margin figure.

Stand-in timing
---------------

Before the periphery was drawn, one run of the 16-cycle pattern was timed on a
stand-in netlist of the whole register file, written by
``studies/regfile_standin/run.py``. It holds sixteen copies of the comparator
extracted with C only (``signoff extract`` on a copy of its configuration with
parasitics "c"), the schematic 8x8 array from the bitcell tile generator, and a
first schematic periphery: three precharge pfets and two write-driver stacks on
every column of each port, 20 fF of wiring on every bitline, two-inverter
wordline drivers from ideal decoded pulses, and ideal clocks, sense edges 1.5 ns
after each rising clock edge, and write data. The pattern follows the
verification pattern below at 100 MHz for 160 ns. ngspice ran on one thread with
the settings that signoff writes into each run's .spiceinit (ngbehavior=hsa and
ng_nomodcheck), KLU with a pivot tolerance of 0.1, and a largest step of 200 ps.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure (ss_1v60_125, commit 6832d9b)
     - Value
   * - run time on one thread
     - 84.1 s
   * - devices
     - 2,912 (16 x 139 comparator, 512 bitcell, 176 periphery)
   * - time per device and simulated nanosecond
     - 180 us
   * - time points, of them rejected
     - 1,554, 63
   * - wrong read bits
     - 0 of 184

The run took less than half of the 3 minute budget that the plan gives one
pattern run. Note that the periphery of the block will add latches, decoders
and buffers, and that the block is signed off on its C-extracted netlist.

Sense edge
----------

The comparator guide gives the preamplifier's tracking time constant at every
corner (section Preamplifier time constant), from 77.5 ps at ff_1v95_n40 to
136.9 ps at ss_1v60_n40 on the extracted comparator. The pattern testbench
will read each read's bitline split five of these time constants before the
sense edge, so the sense edge must come at least 685 ps after the split
reaches 60 mV at the slow corners.

Periphery
---------

Each port has its own periphery, drawn by generators on parameter classes in
``vinprim.periphery`` (``logic`` for the port logic, ``column`` for the
column cells), with layouts in ``vinprim.layout.periphery_logic`` and
``periphery_column`` and schematics in the matching ``vinprim.netlist``
modules. ``signoff/regfile.toml`` signs off each cell on its C-extracted
netlist. Every device is 0.15 um long, and each cell carries its own p-tap
and n-tap rails for the latch-up rules.

.. list-table::
   :header-rows: 1
   :widths: 24 46 16 14

   * - Cell
     - Circuit
     - Size (um)
     - Area (um2)
   * - regfile_latch
     - clock inverter, clocked inverter from d (on while clk is low),
       clocked feedback (on while clk is high) and output inverter, nfets
       0.42 um and pfets 0.84 um
     - 5.01 x 4.47
     - 22.40
   * - regfile_input_latches
     - twelve latches on shared rails and one clk line: addr_0 to addr_2,
       we and din_0 to din_7
     - 60.12 x 4.47
     - 268.74
   * - regfile_decoder
     - three complement inverters, and per row a NAND4 of the address and
       clk (clk nearest the output) with a two-finger wordline driver
       (2 um nfet, 4 um pfet), at the array's row pitch
     - 8.45 x 43.35
     - 366.31
   * - regfile_write_enable
     - NAND2 of clk and we_q with a four-finger driver (4 um nfet, 8 um
       pfet), so wen rises with the wordline
     - 5.57 x 5.21
     - 29.02
   * - regfile_delay_chain
     - 28 inverter stages, the last three of 1, 3 and 9 fingers (1 um nfet
       and 2 um pfet each) and the others of one, the last driving 200 fF
       of comparator clocks
     - 43.17 x 5.21
     - 224.92
   * - regfile_precharge
     - two 1.26 um pfets from bl and bl_b to vdd and a 0.42 um equaliser,
       on while clk is low, at the column pitch
     - 1.85 x 5.46
     - 10.10
   * - regfile_write_driver
     - two stacks of 1.26 um nfets (wen and din_b onto bl, wen and din_q
       onto bl_b) and a 0.42 um inverter for din_b, at the column pitch
     - 1.85 x 8.405
     - 15.55
   * - regfile_output_buffer
     - two inverters from the comparator's q to dout, the second of two
       fingers
     - 2.65 x 3.555
     - 9.42

The areas are the lvs figures of ``signoff run signoff/regfile.toml`` on a
copy of commit 96663ef. The decoder's wl_i
leaves its right edge at the height of wla_i of the 8x8 tile (0.27 um for row
0, and 10.42 to 42.49 um for the others, rows mirrored as the tile's are), and
the column cells carry bl, bl_b and vss on met2 at -0.725, -0.385 and 0 um
from the column's centre, from edge to edge.

Short runs on the schematics at ss_1v60_125 (kit models, 1.6 V, 125 C, one
thread) gave these delays. The port logic was also run on its C-extracted
netlists, which are 15 to 35 percent slower, because the schematic devices
carry no junction capacitance.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure (ss_1v60_125)
     - Schematic
     - C-extracted
   * - latch, d to q rising and falling, 25 fF
     - 358 and 384 ps
     - 439 and 473 ps
   * - decoder, clk to wl rising and falling, eight cells
     - 170 and 165 ps
     - 227 and 217 ps
   * - write enable, clk to wen rising and falling
     - 175 and 144 ps
     - 214 and 173 ps
   * - delay chain of four stages, clk to sense, 200 fF
     - 278 ps
     - 326 ps
   * - precharge, a 60 fF line from 0 V to within 10 mV of vdd
     - 1.227 ns
     -
   * - write driver, a 60 fF line below 0.1 V against a cell
     - 0.773 ns
     -
   * - output buffer, q to dout rising and falling, 10 fF
     - 118 and 127 ps
     -

Each further pair of delay-chain stages adds about 63 ps on the schematic at
ss_1v60_125. The chain has 28 stages, chosen on a schematic stand-in of the
column (the 8x1 tile, both ports' column cells, two C-extracted comparators
and each port's logic, with the loads of the other seven columns) under the
pattern below. There the sense edge came 614 ps (ff_1v95_n40) to 1139 ps
(ss_1v60_125) after the clock edge, and a read's split reached 60 mV 130 to
261 ps after it, so the split led the sense edge by 5.7 to 6.4 preamplifier
time constants at the three corners of the specification and at sf_1v95_125
and fs_1v60_125. Five time constants before the sense edge the split was then
at least 263 mV, against only 32 mV at sf_1v95_125 with 24 stages. The tile starts its bitlines 0.4 um above its bottom edge, so the column
cells reach them through short met2 joins, which the column below draws.

Column
------

The cell regfile_column is one column of the array with both ports, laid out
as the 8x8 array will have it. It is signed off in ``signoff/regfile.toml``
on its C-extracted netlist, and its pattern bench is the one that the block
will use.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Part
     - Place (x from the column's centre, y from the array's bottom, um)
     - Size (um)
   * - 8x1 tile, wordlines drawn through its tap columns
     - -1.775 to 1.775, -0.4 to 43.16
     - 3.55 x 43.56
   * - port A precharge and write driver
     - below the array, -14.265 to -0.4
     - 1.85 x 13.865
   * - port A comparator, on the pair's axis at -0.555
     - -8.21 to 7.1, -68.095 to -15.965
     - 15.31 x 52.13
   * - port B precharge, write driver and comparator
     - above the array, turned half a turn, axis at +0.555
     - as for port A
   * - whole cell
     - -8.21 to 9.01, -68.095 to 110.855
     - 17.22 x 178.95 (3081.5 um2)

The parts cover 58 percent of the cell, because each comparator is 15.31 um
wide against the column's 1.85 um. Each bitline pair reaches its comparator's
inp and inn over a route that is the mirror image of its partner about the
pair's axis: a met2 stub from the write driver, a via2, and a met3 jog and run
down into the comparator, each line 16.9 um long with a vss line beside it on
the outer side. The wordlines leave the cell on met1, wla at the left edge and
wlb at the right, through gaps in the tile's tap columns that the tile draws
only when asked (``exits=True``). Every port of the cell is labelled in the
top cell, and bla, bla_b, blb and blb_b on the comparators' input nets.

The extracted wiring capacitance is 26.19 fF on bla, 26.81 fF on bla_b,
26.36 fF on blb and 26.98 fF on blb_b, of which 8.2 fF lies between the two
lines of a pair. With the devices on each line (eight access devices, the
precharge, the write driver and the comparator's input), an AC sweep of the
extracted column at tt_1v80_27 (``studies/column_capacitance/run.py``, the
other lines left floating) gives 49.62, 50.42, 49.83 and 50.63 fF, inside the
25 to 60 fF that every bitline must keep. The line ending in _b is about 0.8 fF heavier,
because it is the inner line in the bitcell.

Pattern testbench
~~~~~~~~~~~~~~~~~

``benches/column.sp`` is written by ``benches/column_deck.py`` from the
pattern in ``vinprim.regfile.pattern``. It runs each port through its own
regfile_input_latches, regfile_decoder, regfile_write_enable,
regfile_delay_chain and regfile_output_buffer, all on their extracted
netlists, and loads each port's wordlines (12 fF), wen (21 fF) and sense line
(175 fF) with the other seven columns. One 100 MHz clock drives both ports,
and every input changes 0.3 ns after the rising edge that samples it. The post
script (``benches/column.py``) judges every read: the output 0.3 ns before the
next rising edge, the signed split on the comparator's inputs at the sense
edge, and the same split five preamplifier time constants earlier, with the
time constant of the corner from the comparator guide. It prints
``column.errors``, ``column.min_split_mv`` and ``column.min_early_split_mv``,
which rows of the project's own hold to the specification's 0 bits, 60 mV and
60 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Corner
     - Wrong bits
     - Least split at the sense edge (mV)
     - Least split five time constants before it (mV)
   * - tt_1v80_27
     - 0
     - 1265.5
     - 613.8
   * - ss_1v60_125
     - 0
     - 1062.2
     - 470.1
   * - ff_1v95_n40
     - 0
     - 1371.9
     - 833.8
   * - sf_1v95_125
     - 0
     - 1348.8
     - 613.5
   * - fs_1v60_125
     - 0
     - 1024.0
     - 447.8

The first three come from ``signoff sim signoff/regfile.toml column`` and the
skewed two from ``signoff sim signoff/regfile_crossings.toml column --corner
sf_1v95_125,fs_1v60_125``, both on commit 5864be6. On the extracted
netlists the delay chain is slower than on the schematic, so the early split
is larger than the stand-in showed. Note that the line that must stay high
does not stay at vdd: the falling line pulls it down through the 8.2 fF
between the two lines of a pair, to about 1.35 V at tt_1v80_27 by the sense
edge. That puts the comparator's higher input below the common-mode range of
vdd - 0.15 V to vdd that its guide gives, and the decisions still come out
right at all five corners.

One run of the column bench took 50 to 62 s a corner on one thread (1,040
extracted devices over 165 ns), against 84 s for the 2,912 devices of the
stand-in above, so its rate is about 300 us per device and simulated
nanosecond. The 50 ps largest step and the input sources' many edges cost the
difference.

Kickback on the bitlines
~~~~~~~~~~~~~~~~~~~~~~~~

``studies/column_kickback/run.py`` runs the column bench twice at each corner
of the specification, once as it is and once with both sense edges held low,
and takes the comparator's kick as the difference between the two signed
splits after each sense edge. The latch has decided (its outputs 0.3 V apart)
0 to 49 ps after the sense edge, and the kick passes 10 mV only 42 to 107 ps
after it, so it never reaches a decision it could upset. It then lifts the
line that stays high by up to 183 mV, which the next precharge clears.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Largest kick (mV)
     - Latch decided after the sense edge (ps)
     - Kick passes 10 mV after it (ps)
   * - tt_1v80_27
     - 157.7
     - 7 to 49
     - 45 to 82
   * - ss_1v60_125
     - 127.2
     - 6 to 7
     - 106 to 107
   * - ff_1v95_n40
     - 183.3
     - 0 to 49
     - 42 to 68

Status
------

The bitcell and its tiles are signed off as primitives (see the primitives
guide, section Bitcell tile), the stand-in timing above is done, and the
periphery cells and the column are signed off, the column with its pattern
testbench. The 8x8 block is not built yet, and every register file row of
the specification, including the open-bitline fault, stands on the pending
list until it is built and measured.
