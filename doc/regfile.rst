Register file
=============

The register file described here is planned and not built yet.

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

Status
------

Nothing of the register file is built. The bitcell, the array, the periphery
and the pattern testbench do not exist yet, and no part of this guide has
been simulated. Every register file row, including the bitcell margin row and
the open-bitline fault, stands on the pending list until it is built and
measured.
