Primitives
==========

vinprim draws its blocks from layout primitives, each a pair of generators
that take one parameter object: a layout generator in klayout.db and a
schematic generator in Hdl21. This guide covers the interdigitated
differential pair, the common-centroid differential pair, the cross-coupled
pair, the current mirror, the resistor array, the p-tap and n-well guard
rings, and the tile of the register file's 8T dual-port bitcell.

Every pair, mirror and array is drawn as a ring-less core. The signed-off cell
places that core inside a closed p-tap guard ring on vss, so sign-off judges
the same core that a block places inside a ring it shares with a neighbour. The comparator needs
that mode, because its 800 um2 area limit leaves no room for a ring around
each device group.

Design
------

All devices are nfet_01v8 fingers on one diffusion strip per row, with one
dummy finger at each end of every row. A dummy has its gate, source and drain
on the shared source net s, so LVS drops it as a shorted device. Each source
and drain column rises on met1 to a met2 track below the row, and each gate
pad rises to a met2 track above it. Where a net has tracks in two rows, or
where a gate net must meet a drain net, a met3 riser joins them.

The fingers of a device come in groups, each with an even finger count, so
every group starts and ends on s. The groups of the two devices alternate
along the row. Because every layout is its own mirror image with the two
devices swapped, the two halves of every pair are routed on the same layers
over the same lengths, and the s track is fed at the axis.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Kind
     - Arrangement
   * - interdigitated pair
     - one row, groups of A (gate inp, drain dn) and B (gate inn, drain dp)
       alternating, ABAB
   * - common-centroid pair
     - two rows, the upper row the lower one with A and B swapped. With one
       group a row the rows are BA and AB, as in the comparator's input quad.
       With an even count the lower row is its own mirror image (ABBA for
       two) and the upper row is BAAB. Both devices then have their
       centroid at the centre of the cell.
   * - cross-coupled pair
     - one row, groups of A (gate outp, drain outn) and B (gate outn, drain
       outp) alternating. A is M4 and B is M3 in the comparator. The drain
       tracks lie below the row, the gate tracks above, and a riser for each
       output joins its drain track to its gate track. With one group a
       device, A fills the left half and B the right, so both drains share
       one track height, split at the axis, as in the comparator.

Calling the generators
----------------------

The parameter classes live in ``vinprim.primitives.params``, which imports
neither KLayout nor Hdl21, so both environments read them. A parameter object
checks itself when it is made and raises ``ValueError`` naming the argument.

.. code-block:: python

   from vinprim.primitives.params import InterdigitatedPair
   from vinprim.layout import pairs

   params = InterdigitatedPair(finger_width=1.25, length=0.18, fingers=16, groups=8)

   # the signed-off cell, core inside its ring
   layout, cell = pairs.build("my_pair", params)
   layout.write("my_pair.gds")

   # the core alone, for a block that shares a ring
   core = pairs.core(layout, "my_pair_core", params)
   print(core.box, core.pins["dn"])

``vinprim.layout.primitives.build(name, params)`` draws the signed-off cell of
any primitive from its parameter object, and the mirror, array and ring
modules offer the same ``build`` as ``pairs``.

The schematic generator runs in ``.venv-hdl21``:

.. code-block:: python

   import hdl21 as h
   from vinprim.netlist.pairs import pair

   module = pair("my_pair", params)
   h.netlist(module, open("my_pair.spice", "w"), fmt="spice")

``make views`` writes every cell of ``vinprim.primitives.params.SIZES`` to
``build/gds`` and ``build/netlist``. The netlist build post-processes the Hdl21
output as it does for the comparator, and writes the kit's w as the total
width of a device's fingers.

Parameters
----------

The three classes ``InterdigitatedPair``, ``CommonCentroidPair`` and
``CrossCoupledPair`` take the same arguments.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Parameter
     - Meaning and range
   * - finger_width
     - width of one finger in um, at least 0.42 (difftap.2), on the 5 nm grid
   * - length
     - gate length in um, at least 0.15 (poly.1a), on the 5 nm grid
   * - fingers
     - fingers of each device, over both rows for the common-centroid pair
   * - groups
     - groups of each device along a row. Each group must hold an even
       finger count. The common-centroid pair takes 1 or an even count.
   * - kit
     - ``sky130``, the only kit the generators know

Pins
----

Every pin is labelled on metal in the top cell. vss is labelled on the met1 of
the ring, which is also the substrate tie of every device.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Kind
     - Pins, in the schematic's port order
     - Layers
   * - pair_interdigitated_*
     - inp, inn, dp, dn, s, vss
     - met2 tracks, vss on met1
   * - pair_common_centroid_*
     - inp, inn, dp, dn, s, vss
     - met3 risers, vss on met1
   * - cross_coupled_*
     - outp, outn, s, vss
     - met3 risers for the outputs, met2 for s, vss on met1

Sizes
-----

The medium common-centroid pair is the comparator's input pair and the medium
cross-coupled pair its latch pair, and the comparator places exactly these two
cores in its own rings. The medium interdigitated pair has the
input pair's devices in one row. The large cells hold four times the gate area
of the comparator's devices. The areas come from the lvs check of the sign-off
run named under Offset.

.. list-table::
   :header-rows: 1
   :widths: 34 26 12 10 18

   * - Cell
     - Fingers (W x L, um)
     - Groups
     - Area (um2)
     - Worst offset (mV)
   * - pair_interdigitated_small
     - 4 x 0.42 x 0.15
     - 2
     - 34.65
     - 0.182
   * - pair_interdigitated_medium
     - 16 x 1.25 x 0.18
     - 8
     - 107.56
     - 0.047
   * - pair_interdigitated_large
     - 16 x 2.5 x 0.36
     - 8
     - 169.14
     - 0.045
   * - pair_common_centroid_small
     - 4 x 0.42 x 0.15
     - 1
     - 61.61
     - 0.000
   * - pair_common_centroid_medium
     - 16 x 1.25 x 0.18
     - 1
     - 113.62
     - 0.000
   * - pair_common_centroid_large
     - 16 x 2.5 x 0.36
     - 2
     - 178.13
     - 0.000
   * - cross_coupled_small
     - 4 x 0.42 x 0.15
     - 2
     - 36.59
     - 0.249
   * - cross_coupled_medium
     - 8 x 2.0 x 0.15
     - 1
     - 67.42
     - 0.075
   * - cross_coupled_large
     - 16 x 2.0 x 0.3
     - 4
     - 149.89
     - 0.034

Pictures
--------

The pictures are rendered from the GDS by ``doc/pictures.py`` with KLayout's
own renderer (``python doc/pictures.py doc/pictures build/gds/CELL.gds``).

.. image:: pictures/pair_interdigitated_small.png
   :alt: pair_interdigitated_small, one row ABAB inside its p-tap ring

.. image:: pictures/pair_common_centroid_large.png
   :alt: pair_common_centroid_large, rows ABBA and BAAB inside its p-tap ring

.. image:: pictures/cross_coupled_large.png
   :alt: cross_coupled_large, one row of four groups a device inside its p-tap ring

Offset
------

The pairs testbench (``benches/pairs.sp``, written by
``benches/pairs_deck.py``) places all nine cells in one deck and sweeps one
differential source from -30 to 30 mV in 0.05 mV steps. For a pair, the gates
sit about vdd - 0.1 V, both drains are held at vdd - 0.45 V, and s is fed by a
current source. For the cross-coupled pair, outp and outn are driven about
vdd - 0.45 V, and the current into each output is its device's drain current.
The offset is the differential input at which the two currents are equal,
and ``benches/pairs.py`` prints it in mV once for each cell, naming the cell.
The specification's pair_offset row holds every value to 1 mV in magnitude.

The source current keeps the comparator's current density at tt, a 0.7 mA tail
over the input pair's 2 x 20 um (17.5 uA/um) and over the cross-coupled pair's
2 x 16 um (21.9 uA/um). The offset is a layout figure, so no mismatch is
simulated.

The figures below, and those of the mirror and the resistor array, come from
``signoff run signoff/primitives.toml`` on the extracted RC netlists of commit
c075fd2, except those of cross_coupled_medium, whose drains moved onto one
track height in commit a9bab7a and which come from the same command on that
commit. The figures of resistor_array_comparator come from the same command
on commit bbb5ef4, which added the cell. Each value is V(inp) - V(inn), or
V(outp) - V(outn), in mV.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Cell
     - tt_1v80_27
     - ss_1v60_125
     - ss_1v60_n40
     - ff_1v95_n40
     - ff_1v95_125
   * - pair_interdigitated_small
     - 0.177
     - 0.182
     - 0.181
     - 0.175
     - 0.176
   * - pair_interdigitated_medium
     - 0.046
     - 0.047
     - 0.047
     - 0.046
     - 0.046
   * - pair_interdigitated_large
     - 0.044
     - 0.045
     - 0.045
     - 0.044
     - 0.044
   * - pair_common_centroid_small
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - pair_common_centroid_medium
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - pair_common_centroid_large
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - cross_coupled_small
     - 0.240
     - 0.249
     - 0.247
     - 0.236
     - 0.238
   * - cross_coupled_medium
     - 0.073
     - 0.074
     - 0.075
     - 0.073
     - 0.073
   * - cross_coupled_large
     - 0.033
     - 0.033
     - 0.034
     - 0.033
     - 0.033

The common-centroid cells give 1e-6 mV or less. Their layout maps onto itself
under the mirror with A and B swapped, track for track and riser for riser, so
the extracted network is symmetric too. The single-row cells are mirror images
as well, but their dn and dp tracks lie at different distances from the row.
The cause of the larger figure of the smallest cells was not traced.

Skewed corners
~~~~~~~~~~~~~~

The specification's corners gained sf_1v95_125 and fs_1v60_125 for the bitcell,
and every row of the primitives now runs there too. In the run of ``.ci/run``
on a clean clone of commit 25ea816, every cell met every row at both corners.
The largest magnitudes were:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - sf_1v95_125
     - fs_1v60_125
     - Cell
   * - pair_offset (mV)
     - 0.236
     - 0.245
     - cross_coupled_small
   * - mirror_ratio (%)
     - -0.259
     - -0.211
     - mirror_small
   * - resistor_ratio (%)
     - 0.146
     - 0.146
     - resistor_array_large

Each is well inside its row's limit of 1 mV, 1 percent or 0.5 percent.

Second calculation
------------------

To check the testbench against a hand figure, a copy of the schematic of
pair_interdigitated_medium is given one more finger of the same width on M1
(16 to 17 fingers of 1.25 x 0.18 um), so the model bin does not move. The
wider device needs less gate voltage for the same current, so the offset is
close to -I_D / (n g_m), with I_D and g_m of one device at zero input. A
finger 2 percent wider would not serve, because the kit's width dependence
moves the current by 1.5 to 3.6 percent for it.

``studies/pair_offset/second.py build/netlist`` runs both simulations at tt,
and the test ``test_bench_matches_hand_figure_for_one_added_finger`` fails
where the two differ by more than 20 percent or in sign. On commit c075fd2 it
gave the following.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - I_D of M1 at zero input
     - 350.00 uA
   * - g_m of M1
     - 4.0313 mS
   * - hand figure, -I_D / (16 g_m)
     - -5.426 mV
   * - testbench on the copy
     - -5.282 mV
   * - difference
     - 2.7 percent

Faults
------

Six patches under ``tests/faults/`` are planted by sign-off in a copy of the
project and rebuilt with ``make gds``, because each changes only the layout.
The four below test drc, lvs and the guard ring row, and the two of the guard
ring and dummy rule are listed in its section (Planted faults).

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Fault
     - Change
     - Must fail
   * - vp_vn_short
     - a met3 bar joins outp and outn in every cross-coupled cell
     - lvs
   * - spacing_cut
     - the ring of pair_interdigitated_small comes 0.255 um from its
       diffusion, under the 0.27 um of difftap.3
     - drc
   * - length_past_tolerance
     - every finger of M1 in pair_interdigitated_small grows from 0.15 to
       0.155 um (3.3 percent, past the 1 percent LVS tolerance)
     - lvs
   * - ring_deleted
     - the p-tap ring of pair_common_centroid_small is left out
     - spec:guard_ring

Current mirror
--------------

``Mirror(finger_width, length, pattern, unit_fingers=2)`` draws an nfet mirror
of units on one diffusion with its sources on vss. The pattern gives the order
of input (I) and output (O) units, each of ``unit_fingers`` fingers, and the
ratio is the count of O over the count of I. A pattern that is its own mirror
image gives both devices one centroid. The input device is the diode (gate
and drain on in), and the output device drains out with its gate on in. The
gates rise to one in track above the row, a riser on the axis joins that track
to the input's drain track below it, and the vss track reaches out at both ends
to the ring. ``vinprim.layout.mirrors.build`` draws the signed-off cell, and
its pins are in (met3), out (met2) and vss (met1, on the ring).

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 24

   * - Cell
     - Fingers (W x L, um)
     - Pattern
     - Area (um2)
     - Worst ratio error (%)
   * - mirror_small
     - 8 : 8 of 1.0 x 0.5
     - IOOI
     - 85.05
     - -0.405
   * - mirror_medium
     - 4 : 8 of 2.0 x 1.0
     - OIOOIO
     - 125.51
     - 0.273
   * - mirror_large
     - 1 : 10 of 4.0 x 0.5
     - O x 10, I
     - 101.35
     - 0.007

mirror_large is the comparator's own bias mirror, M8 and M7 with M8 at the end
of the row. Its single input finger cannot sit between output fingers on one
diffusion, because every column beside it is vss on one side and in on the
other, so it is the one mirror whose devices do not share a centroid.

The mirrors testbench (``benches/mirrors.sp``, written by
``benches/mirrors_deck.py``) copies the comparator's reference branch, six
res_high_po of 0.69 x 2.96 um into a 4.0 / 0.5 um diode, and feeds its current
into each mirror's input, so each corner runs at the comparator's own reference
current. The output is held at the input's voltage, and ``benches/mirrors.py``
prints the output current over the input current against the drawn ratio. The
specification's mirror_ratio row holds it to 1 percent.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Cell (ratio error, %)
     - tt_1v80_27
     - ss_1v60_125
     - ss_1v60_n40
     - ff_1v95_n40
     - ff_1v95_125
   * - mirror_small
     - -0.288
     - -0.196
     - -0.274
     - -0.405
     - -0.283
   * - mirror_medium
     - 0.195
     - 0.134
     - 0.195
     - 0.273
     - 0.180
   * - mirror_large
     - 0.002
     - 0.001
     - 0.007
     - 0.004
     - -0.005

Each end of a row has a source column that carries one finger's current, while
an inner column carries two, and each column's contacts have some tens of ohm.
The device that owns the row ends therefore sees a lower source voltage. With
units of two fingers mirror_small gave -0.90 percent at ff_1v95_n40. Units of
four fingers halve the share of the end columns, and the figure became -0.40
percent.

.. image:: pictures/mirror_medium.png
   :alt: mirror_medium, units OIOOIO inside its p-tap ring

Resistor array
--------------

``ResistorArray(width, segment_length, pattern)`` draws equal res_high_po
segments side by side, with a dummy segment at each end. The pattern gives the
order of the segments of resistor A and resistor B, and each resistor's
segments are joined in series in row order, so the drawn ratio is the count of
B over the count of A. A pattern of A alone is a single resistor. Neighbouring
segments of one resistor are joined by a met1 bridge between their heads, and
the others by met2 tracks above and below the heads. Each dummy has both heads
strapped on met2 and tied to the ring, so it sits on vss at both ends and LVS
drops it. ``vinprim.layout.resistors.build`` draws the signed-off cell, and its
pins are a1, a2, b1 and b2 (met2, above a via on each free head) and vss
(met1, on the ring). The body terminal of every segment is vss.

A and B share the array's segment shape. A third resistor, C or a later
letter, takes a shape of its own from ``shapes``, given as
``(letter, width, segment_length)``, so that a block can draw a resistor of
another shape in the same row and share the two dummies. Each dummy takes the
shape of the segment beside it, every body is centred on one line, and the
segments keep 0.6 um between their edges. For example::

    ResistorArray(width=1.41, segment_length=2.97, pattern="CCCBACCC",
                  shapes=(("C", 0.69, 2.96),))

is the comparator's own array, resistor_array_comparator: its loads RL1 (A)
and RL2 (B) in the middle and the six 0.69 um segments of its reference (C),
three on each side. Its pins are a1, a2, b1, b2, c1, c2 and vss, and its ratio
figure is that of the two loads.

.. list-table::
   :header-rows: 1
   :widths: 24 26 16 10 24

   * - Cell
     - Segments (W x L, um)
     - Pattern
     - Area (um2)
     - Worst ratio error (%)
   * - resistor_array_small
     - 1 : 1 of 1.41 x 2.97
     - AB
     - 90.51
     - 0.000
   * - resistor_array_medium
     - 2 : 4 of 0.69 x 2.96
     - BABBAB
     - 122.13
     - 0.139
   * - resistor_array_large
     - 2 : 8 of 1.41 x 4.0
     - BBBBAABBBB
     - 278.10
     - 0.182
   * - resistor_reference
     - 6 of 0.69 x 2.96
     - AAAAAA
     - 111.73
     - no ratio
   * - resistor_array_comparator
     - 1 : 1 of 1.41 x 2.97, and 6 of 0.69 x 2.96
     - CCCBACCC
     - 156.03
     - 0.000

resistor_array_small holds the comparator's two loads at 1:1, and
resistor_reference is the comparator's reference drawn by the same generator.
The reference has no ratio figure, because its 0.69 um segments against the
1.41 um loads make a ratio that moves by about 0.8 percent over the corners.

The resistors testbench (``benches/resistors.sp``, written by
``benches/resistors_deck.py``) hangs each resistor from vdd, as the comparator
hangs its loads, and draws through it the comparator's load current scaled to
the segment width (0.35 mA in 1.41 um). ``benches/resistors.py`` prints the
measured R_B / R_A against the drawn ratio, and the specification's
resistor_ratio row holds it to 0.5 percent.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Cell (ratio error, %)
     - tt_1v80_27
     - ss_1v60_125
     - ss_1v60_n40
     - ff_1v95_n40
     - ff_1v95_125
   * - resistor_array_small
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - resistor_array_medium
     - 0.119
     - 0.101
     - 0.109
     - 0.139
     - 0.130
   * - resistor_array_large
     - 0.153
     - 0.130
     - 0.139
     - 0.181
     - 0.169
   * - resistor_array_comparator
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000

Every join adds about 11.5 ohm of head and contact wiring to its chain, and a
long chain has more joins a segment than a short one. In the first drawing
the pins sat on the heads' own met1, 0.8 ohm from the segment, and the 1:4
array with the pattern BBABBBBABB gave 0.51 percent at ff_1v95_n40. Bridges
between neighbouring segments, the pattern BBBBAABBBB, and pins above a via
on each free head, which give each chain end a share of the join wiring,
brought it to 0.18 percent.

.. image:: pictures/resistor_array_medium.png
   :alt: resistor_array_medium, segments BABBAB between two dummies inside its p-tap ring

.. image:: pictures/resistor_array_comparator.png
   :alt: resistor_array_comparator, the reference's six narrow segments either side of the two loads

Resistor sizes
--------------

signoff's lvs does not compare resistor bodies, so ``make signoff`` ends with
``python -m vinprim.analysis.resistors``, which reads the extracted netlist that
``signoff run`` leaves under ``build/signoff/NAME/netlists/`` and the schematic
under ``build/netlist/``. It takes w from the model name (res_high_po_0p69 is
0.69 um), drops every resistor with both ends on one net (a shorted dummy), and
pairs the rest with the schematic's by size, each l within 1 percent. It runs
on the comparator and on the five array cells, and fails on a missing or
unreadable netlist, a cell without res_high_po, or any unpaired resistor. On
commit c075fd2 every resistor of the comparator and the four arrays of then
was paired, with the two shorted dummies of each cell dropped, and on commit
bbb5ef4 so was every resistor of the comparator drawn with
resistor_array_comparator and of that cell (8 resistors and 2 dummies each).

The extracted value of one load is compared with a hand figure from its drawn
squares by ``studies/resistor_value/second.py``, which ``make signoff`` also
runs. The kit's res_high_po at tt has 325 ohm/sq on a body of the drawn length
plus 0.247 um and the drawn width less 1 nm, and 345.8 ohm for the heads over a
width of 0.156 um more. The check fails where the two differ by more than
20 percent.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity (resistor A of resistor_array_small, tt)
     - Value (commit c075fd2)
   * - body, 325 x 3.217 / 1.409
     - 742.0 ohm
   * - heads, 345.8 / 1.565
     - 221.0 ohm
   * - hand figure
     - 963.0 ohm
   * - extracted, from the resistors testbench
     - 982.3 ohm
   * - difference
     - 2.0 percent

Guard rings
-----------

``GuardRing(kind, inner_width, inner_height)`` draws a closed, contacted tap
ring around an opening whose lower left corner is the origin. A p-tap ring
(kind ``ptap``) belongs on vss, and an n-tap ring (kind ``ntap``) sits in an
n-well that also covers the opening and belongs on vdd. Each side carries
tap, li and met1 with licon and mcon along its length. The pair, mirror and
array cells take their ring from the same drawing (``vinprim.devices.guard_ring``
through ``vinprim.layout.cores.ringed``).

.. list-table::
   :header-rows: 1
   :widths: 34 30 18 18

   * - Cell
     - Opening (um)
     - Pin
     - Area (um2)
   * - ring_ptap_small
     - 2.0 x 2.0
     - vss
     - 8.58
   * - ring_ptap_medium
     - 10.0 x 6.0
     - vss
     - 75.74
   * - ring_ptap_large
     - 24.0 x 14.0
     - vss
     - 372.20
   * - ring_nwell_small
     - 2.0 x 2.0
     - vdd
     - 9.24
   * - ring_nwell_medium
     - 10.0 x 6.0
     - vdd
     - 77.72
   * - ring_nwell_large
     - 24.0 x 14.0
     - vdd
     - 376.60

Sign-off passes drc and pex on the six rings. Its lvs cannot judge them,
because it fails every cell whose schematic holds no device ("the schematic
holds no device"), so a 'tool:' row in ``signoff/pending`` keeps that item open.
``tests/test_rings.py`` stands in for it. It requires the tap, li and met1 of
each ring to be one polygon with one hole, licon and mcon on every side, the
tap inside its implant, the n-well around an n-tap ring, and one extracted net
named by the ring's label. Its cases with a one-step gap, a side without
contacts and a label on the other net fail.

.. image:: pictures/ring_nwell_small.png
   :alt: ring_nwell_small, an n-tap ring in its n-well

Bitcell tile
------------

The register file stores its bits in an 8T dual-port cell of the project's
own, drawn under the kit's logic rules. No SRAM core marker (areaid.ce) is
drawn, and no rule that the kit relaxes inside one is used. Two cross-coupled
inverters hold q and qb, and each port has an access device on each side.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Devices
     - Type
     - Connection
   * - PU1, PU2
     - pfet_01v8
     - q and qb to vdd, gates on qb and q
   * - PD1, PD2
     - nfet_01v8
     - q and qb to vss, gates on qb and q
   * - AA1, AA2
     - nfet_01v8
     - bla to q and bla_b to qb, gates on wla (port A)
   * - AB1, AB2
     - nfet_01v8
     - blb to q and blb_b to qb, gates on wlb (port B)

``BitcellTile(cell, rows, columns)`` draws a grid of cells, and
``Bitcell(...)`` holds the six device sizes. Every device is a single finger,
and the generator draws every size from 0.42 to 1.0 um wide and 0.15 to 0.5 um
long for the pull-ups and access devices, and up to 2.0 um wide for the
pull-downs. The signed-off cells are bitcell_tile_small (1x2),
bitcell_tile_medium (2x2) and bitcell_tile_large (4x4). The register file's
8x8 array is the same generator (bitcell_tile_regfile), which passes both DRC
decks and lvs but is not a signed-off primitive cell.

Layout
~~~~~~

A cell is 1.85 x 5.345 um. Its devices lie on four horizontal diffusion
strips, each gate a vertical poly. From the wordline edge up, these are the
qb access strip (bla_b, AA2, qb, AB2, blb_b), the q access strip (bla, AA1, q,
AB1, blb), the pull-down strip (q, PD1, vss, PD2, qb) and the pull-up strip
in the n-well (q, PU1, vdd, PU2, qb). The wla poly crosses both access strips
on the left and the wlb poly on the right, and each pull-down and pull-up
pair shares one gate poly.

Each column carries five vertical met2 lines, bla, bla_b, vss, blb_b and blb
from left to right. The vss line shields one port's bitlines from the
other's, so a full-swing write on one port does not couple onto the floating
bitline of the other. Neighbouring columns are mirrored, so the lines that
face each other across a column boundary belong to the same port. wla and wlb
run horizontally on met1, and the vdd line at the top edge is shared with the
row mirrored above. A tap column on each side of the tile holds a p-tap in
every substrate region and an n-tap on each vdd line, with met2 vss and vdd
rails that met1 straps join to every column's vss line.
Asked with ``exits=True``, the tile leaves gaps in its tap columns so that wla
leaves on met1 at the left edge and wlb at the right, as the register file's
column needs. The signed-off tiles are drawn without them.

.. image:: pictures/bitcell_tile_medium.png
   :alt: bitcell_tile_medium

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Tile
     - Size (um)
     - Area (um2)
     - Per bit (um2)
   * - bitcell_tile_small (1x2)
     - 5.400 x 6.980
     - 37.69
     - 18.85
   * - bitcell_tile_medium (2x2)
     - 5.400 x 11.490
     - 62.05
     - 15.51
   * - bitcell_tile_large (4x4)
     - 9.100 x 22.180
     - 201.84
     - 12.61
   * - bitcell_tile_regfile (8x8)
     - 16.500 x 43.560
     - 718.74
     - 11.23

The kit's OpenRAM dual-port cell is 3.12 x 1.975 um (6.16 um2) under SRAM
rules, so the cell itself takes 1.6 times its area and the 8x8 array 1.8
times its area per bit. Most of the difference is spacing rather than
devices: the four wordline tracks take 0.915 um of height, the staggered
cross-coupling contacts 0.935 um and the poly end spacing 0.47 um, all
under logic rules. The tap columns add 1.7 um to the width of every tile.

Pins
~~~~

Every port is labelled once on metal in the top cell. C is the column and R
the row, both counted from 0 at the lower left.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Net
   * - bla_C, bla_b_C
     - port A bitlines of column C
   * - blb_C, blb_b_C
     - port B bitlines of column C
   * - wla_R, wlb_R
     - port A and port B wordlines of row R
   * - vdd, vss
     - supplies and well taps

In the schematic every cell is an instance ``cell_rR_cC`` of one bitcell
subcircuit, so LVS compares every device with its size, and the extracted
netlist names the storage nets of a cell ``xcell_rR_cC_q`` and
``xcell_rR_cC_qb``.

Sizes
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Devices
     - W / L (um)
     - Reason
   * - PU1, PU2
     - 0.42 / 0.30
     - the write margin at fs_1v60_125 binds. At 0.15 um its sigma over
       mean was 0.137 on the schematic, against 0.091 at 0.3 um, because the
       longer pull-up is both weaker and better matched
   * - PD1, PD2
     - 1.26 / 0.15
     - the read margin at sf_1v95_125 binds, where both ports read the same
       row. At 0.84 um its sigma over mean was 0.141 on the schematic,
       against 0.070 at 1.26 um
   * - AA1, AA2, AB1, AB2
     - 0.42 / 0.15
     - the least access device, which keeps the read current of two ports
       small against the pull-down

The sizes were chosen on the schematic with 40 fixed-seed samples at every
corner, aiming at a mean of at least eight sigma (a sigma over mean of
0.125) on both margins. A larger cell (pull-downs 1.68 um, access devices
0.55 um) reached 0.050 and 0.053 on the schematic, but the chosen sizes
already hold more than eleven sigma after extraction.

Margins
~~~~~~~

The bitcell testbench (``benches/bitcell.sp``) measures cell (0, 0) of the
extracted bitcell_tile_small and prints both figures from ngspice vectors,
with no post script, because a signoff run simulates it about 560 times.

The read margin is the butterfly static noise margin of E. Seevinck, F. List
and J. Lohstroh, "Static-noise margin analysis of MOS SRAM cells" (IEEE
JSSC, 1987), with both wordlines and all four bitlines at vdd. A current
source of 1 kS forces q, through its flattened net name, so that
q - qb = sqrt(2) u, and the deck reads qb, and then forces qb the same way and
reads q. Both curves are thus traced on the same points of u, the axis
turned by 45 degrees, and their distance along the diagonal over sqrt(2) is
the side of the largest square. A 50 mV sweep of u finds where each lobe is
widest, a 2 mV sweep of 60 mV about that point finds its width, and only
points at which both forced nodes lie between the rails count. The smaller
lobe is the figure, and a lobe that has vanished gives 0.

The write margin is the highest voltage of the pulled bitline at which the
cell flips, with that port's wordline on and the other port's off, and every
other bitline at vdd. Each of the four cases (both ports, both stored values)
is bisected in ten halvings between 0 and vdd, each step an operating point
started from the stored value with a nodeset, so the cell keeps the value
wherever it is still stable. The least case is the figure. The deck fails
when a case never flips even with the bitline at 0 V, and when the forced
nodes do not swing, which is what a storage net name that is missing from
the netlist leaves. A behavioural stand-in tile with steep inverters and set
thresholds (``tests/cases/bitcell/tile.sp``) gives hand figures for both
margins, and ``tests/test_bitcell_bench.py`` holds the deck to them.

The specification's rows hold the sigma over mean of each figure to 0.2 at
all seven corners, over 40 fixed-seed samples of the extracted tile.
The figures below come from ``signoff run signoff/primitives.toml`` in
``.ci/run`` on a clean clone of commit 1dfa0c3, pinned to two cores. Both
rows were met at every corner, and the pulldown_shrunk fault was caught. A
later ``signoff sim`` of the bitcell testbench alone, after its lobe sweep
was made coarser, gave the same figures within 0.1 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 16 12 18

   * - Corner
     - Read mean (mV)
     - Read sigma (mV)
     - Sigma over mean
     - Write mean (mV)
     - Write sigma (mV)
     - Sigma over mean
   * - tt_1v80_27
     - 367.3
     - 15.42
     - 0.042
     - 662.8
     - 36.58
     - 0.055
   * - ss_1v60_125
     - 338.2
     - 15.57
     - 0.046
     - 475.3
     - 36.61
     - 0.077
   * - ss_1v60_n40
     - 378.9
     - 15.61
     - 0.041
     - 475.4
     - 34.90
     - 0.073
   * - ff_1v95_n40
     - 385.8
     - 14.99
     - 0.039
     - 813.6
     - 36.04
     - 0.044
   * - ff_1v95_125
     - 286.9
     - 15.65
     - 0.055
     - 802.8
     - 35.61
     - 0.044
   * - sf_1v95_125
     - 252.9
     - 15.32
     - 0.061
     - 868.6
     - 28.21
     - 0.032
   * - fs_1v60_125
     - 361.2
     - 16.34
     - 0.045
     - 418.9
     - 37.42
     - 0.089

The least read margin is at sf_1v95_125, where the nfets are fast and the
pfets slow, so the access devices pull hard on the node that holds 0, and
the least write margin at fs_1v60_125, the reverse. Every mean is more than
eleven sigma.

At tt_1v80_27 without mismatch the extracted tile reads 385.5 mV and 704.7 mV,
against 336.3 mV and 703.3 mV on the schematic. The read margin gains 36 mV
from the local-interconnect resistance of the storage nodes, through which
the access current reaches the pull-down while the other inverter's gates tap
off near the pull-down, and 11 mV from the resistance of the supplies. Each
share was found by shorting that group of resistors in a copy of the
extracted netlist. The write margin hardly moves.

Second simulation
~~~~~~~~~~~~~~~~~

``studies/bitcell_check/second.py`` checks both figures on the schematic at
tt_1v80_27. It runs the testbench on the schematic tile, then puts DC noise
sources in series with the inputs of both inverters of cell (0, 0), in the
sense that pushes the stored value over, and solves the cell with both ports
reading. At each lobe's width less 5 mV the cell must hold, and at 5 mV more
it must flip. It then writes each port and stored value in a 50 ns transient
with the pulled bitline 10 mV below and above that case's flip level, where
the cell must flip and hold. ``tests/test_bitcell_check.py`` runs it, and also
shows that a figure twice as large (read) or half as large (write) would fail
it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case (schematic, tt_1v80_27)
     - Below the figure
     - Above the figure
   * - noise against a stored 1, lobe 336.34 mV
     - holds at 331.34 mV
     - flips at 341.34 mV
   * - noise against a stored 0, lobe 336.33 mV
     - holds at 331.33 mV
     - flips at 341.33 mV
   * - write through each port and of each value, 704.0 mV
     - flips at 694.0 mV
     - holds at 714.0 mV

Fault
~~~~~

pulldown_shrunk (``tests/faults/pulldown_shrunk.patch``) shrinks the
pull-downs from 1.26 um to the 0.42 um of the access devices in the
parameters that both generators read, and sign-off rebuilds the views. In a
run of the bitcell testbench on the faulted copy outside CI, the read margin
fell to a sigma over mean of 0.686 at ff_1v95_125 (mean 33.3 mV, some samples
at 0) and missed the 0.2 limit at four corners, while the write margin stayed
met. In CI, the fault is caught by the bitcell_read_snm row.


Guard ring and dummy rule
-------------------------

RC extraction does not see a guard ring, and LVS drops a shorted dummy, so a
ring with a side missing or a row without its end dummy can pass drc and lvs,
as both planted faults below do. The project's own rule,
``rules/guard_ring.py``, reads the flattened GDS of each cell it is given and
extracts its nfets, res_high_po segments and nets with KLayout. Sign-off runs
it as the guard_ring testbench, on comparator.gds in the comparator
configuration and on all 23 primitive cells in the primitives configuration.
You can run it on any layout yourself:

.. code-block:: console

   .venv/bin/python rules/guard_ring.py build/gds/comparator.gds

It prints a line for each pair, ring and judged row, and then six figures.
Both configurations hold unguarded, open_rings and missing_dummies to 0, in
the specification rows guard_ring, open_rings and missing_dummies.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Counts
   * - pairs, rings, rows
     - input and cross-coupled pairs, ring openings and judged rows found
   * - unguarded
     - pairs with a gate outside every closed, contacted p-tap ring on vss
   * - open_rings
     - rings that are open, lack contacts on a side or sit on the wrong net
   * - missing_dummies
     - ends of judged rows without a dummy

The comparator gives 2 pairs, 6 rings and 5 judged rows. The 23 primitive
cells together give 9 pairs, 23 rings (one for each cell) and 20 judged rows. All of
them give 0 on the three judged figures.

Rings
~~~~~

The tap of each polarity is merged first. A p-tap ring is tap under psdm
outside the n-well and belongs on vss, and an n-tap ring is tap under nsdm
inside the n-well and belongs on vdd. Each hole of a merged polygon is one
ring opening. Rings that share a side, as the comparator's tail, input and
cross-coupled rings do, merge into one polygon with several holes, so rings
are counted by their openings. Every side of an opening must carry licon, and
mcon under met1, within 0.34 um of the opening, and the tap must lie on the
ring's net. A bay of the polygon, a part of its bounding box outside it that
reaches the box's edge and is at least the least ring opening wide and high
(0.27 um for p-tap, 0.84 um for n-tap), counts as one open ring. This is what
a missing side or a gap across a side leaves. Because the rule reads
geometry and not cell names, a ring drawn without a ring cell is judged too.

Rows
~~~~

A dummy is a shorted device: an nfet finger with its gate, source and drain
on one connected net, or a res_high_po segment with both heads on one net.
Nets are compared by connection, not by label, so a dummy whose tie is cut
no longer counts even where both pieces carry the same label.

An nfet row is one connected n-diffusion strip, with its fingers in order
along it. A row is judged when it holds a finger with its gate on inp or inn,
a finger of the cross-coupled pair (gate on outp or outn and a source or
drain on the other) or a diode-connected finger that is not a dummy, such as
a mirror's input or the comparator's bias device. A resistor row is the set
of res_high_po bodies under one rpm marker, or in one ring opening where
there is no marker, in order along x, and every resistor row is judged. The
first and the last device of a judged row must be dummies. Rows of switches,
inverters and the output stage are not primitives and are not judged.

Failures
~~~~~~~~

The rule exits 1 with a ``guard ring: FAIL`` line, and prints no figures, for
a missing, unreadable or truncated GDS, a layer the kit table does not name,
more than one top cell, a label on a layer other than a label layer, and a
layout in which it finds no ring, no pair and no judged row. It also fails a
layout whose labels promise devices that it cannot find, so that a cell that
lost its implant or its resistor bodies cannot pass with nothing to judge.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Labels
     - Must hold
   * - inp or inn
     - the input pair
   * - outp or outn
     - the cross-coupled pair
   * - in
     - a diode-connected finger
   * - a1 or a2
     - a resistor row

Note that output_stage.gds on its own is refused this way, because it labels
outp and outn and holds no cross-coupled pair. Its two rings are judged
inside comparator.gds.

What the rule cannot see
~~~~~~~~~~~~~~~~~~~~~~~~

* A ring with two opposite sides missing leaves two plain tap strips, with
  neither a hole nor a bay, so no ring is found. The rule's tests hold this
  case as an expected miss.
* A ring deleted whole leaves nothing to count. Around a pair the unguarded
  figure still fails, but around a mirror or an array nothing does.
* One licon and one mcon anywhere along a side are enough, so a side with
  sparse contacts passes.
* Only nfets are extracted, so a pfet row is never judged.
* A dummy is judged on its nets alone, not on its width, length or pitch.
* Two arrays under one merged rpm marker are judged as one row.

Planted faults
~~~~~~~~~~~~~~

Two patches under ``tests/faults/`` plant defects like those that a random
layout draw found, and sign-off rebuilds the layouts with ``make gds``.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Fault
     - Change
     - Must fail
   * - ring_side_deleted
     - the top side of the ring of resistor_array_medium is left out
     - spec:open_rings
   * - dummy_deleted
     - the right-hand dummy gate of the upper row of
       pair_common_centroid_small is left out
     - spec:missing_dummies

Sign-off run time
-----------------

``signoff run signoff/primitives.toml`` runs drc, lvs and pex on the 23 cells,
the pairs, mirrors and resistors testbenches at the seven corners, the guard
ring and dummy rule, and the six layout faults, each with its ``make gds``
build.

``.ci/run`` was timed on a clean clone of commit 25ea816 with an empty HOME
and every process pinned to two cores (``taskset -c 0,1``), while other runs
used the remaining cores. The times below are the step times that ``.ci/run``
printed, the check times of the two sign-off reports, and for each whole
``signoff run`` the span between the file times of its output. Each fault's
time includes its build. The earlier column is the same timing on commit
076b172, before the comparator's benches were brought near their budget.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Step
     - Time (s)
     - Earlier (s)
     - Plan's budget
   * - ``make setup``
     - 44
     - 45
     - 4 min
   * - ``make test``
     - 122
     - 203
     - 6 min
   * - ``make study``
     - 1
     - 2
     -
   * - comparator ``signoff run`` in all
     - about 515
     - about 1900
     - 15 min
   * - comparator spec rows, 5 corners, 40 samples, stretch rows
     - 495
     - 1630
     -
   * - comparator faults (3, ``make views`` or ``make gds`` each)
     - 25
     - 262
     -
   * - primitives ``signoff run`` in all
     - about 145
     - about 140
     - 6 min
   * - primitives drc, lvs and pex (23 cells)
     - 32
     - 31
     -
   * - primitives spec rows (3 testbenches, 7 corners, and the rule)
     - 114
     - 90
     -
   * - primitives faults (6, ``make gds`` each)
     - 30
     - 16
     -
   * - ``make signoff`` in all, resistor checks included
     - 667
     - 2000
     -
   * - ``.ci/run`` in all
     - about 834
     - about 2250
     - 60 min

The comparator now takes under 9 minutes of its 15 and the primitives under 3
minutes of their 6, so ``.ci/run`` ends in about 14 minutes. The comparator
guide gives the run time of each of its benches (section Sign-off run time).
