Cell template
=============

Every row cell of the library is drawn by ``osh/leaf.py`` on a common frame that keeps the kit's row, so that it abuts the kit's cells in every flip. A router must also reach its pins as it reaches the kit's. This page gives the frame, the rules for signal pins, and the block that tests them.

The frame
---------

The frame is the kit's row, as "Leaf cells drawn with klayout.db" gives it in its section "The kit's row". It has the CoreSite of 0.48 um by 3.78 um, Metal1 rails 0.44 um wide centred on the bottom and top edges, ties under both rails across the whole width, and NWell and pSD at the kit's heights. A cell's width is a whole number of sites. Every Metal1 shape of osh_ce2 and osh_tg belongs to a pin. osh_tlce also has Metal1 on its inner nets X1 to X5, which its LEF gives as obstructions on Metal1, and a Metal1 text label on each of them under its CDL name.

Signal pins
-----------

A router drops a Via1 on a Metal1 pin and leaves it on Metal2, which runs vertically. The kit's cells are drawn for the 0.48 um Metal2 pitch of the technology LEF, with each pin holding a via on one of the cell's site lines. The row cells follow the same rules, and ``osh/leaf.py`` refuses a cell whose signal pins break one of them.

.. list-table::
   :header-rows: 1

   * - Rule
     - Requirement
   * - Band
     - A signal pin is drawn on Metal1 only, inside the cell, and at least 0.18 um from each rail. It lies between y = 0.40 um and y = 3.38 um.
   * - Landing
     - The pin holds a Via1 landing of 0.21 um by 0.29 um, the 0.19 um cut with its Metal1 enclosure of 0.01 um at the sides and 0.05 um at the ends. The landing is centred on an interior site line, x = k times 0.48 um with 0 < k < the number of sites.
   * - Own line
     - Each signal pin has a site line of its own, so that no two pins of a cell need the same Metal2 column.

The edge lines are left out because a neighbouring cell's pin may use the same line. With interior lines alone, the landings of two abutting cells are at least 0.96 um apart. A landing of 0.21 um also leaves the 0.18 um Metal1 spacing to a pin on the next line.

The kit's LEF meets the landing rule on almost every pin. In a few of its cells two pins share their only line at different heights, which the own-line rule does not allow. The counts are in the report "Row-cell block against the kit's cells", section "Pin rules in the kit's cells".

Composed cells
--------------

osh_tlce is drawn from parts, each a diffusion strip of rail, gate and drain columns whose device widths and lengths ``osh/leaf.py`` reads from ``cells/osh_tlce.cdl``. A new width in the CDL is therefore a rebuild. The two gates of a series stack stand 0.35 um apart, so that one gate pad fits between them. A series stack is drawn with one finger, and a device wider than its row is refused.

.. list-table::
   :header-rows: 1

   * - Feature
     - osh_tlce
   * - NMOS row
     - from y = 0.48 um, 0.74 um at most
   * - PMOS row
     - up to y = 3.30 um, 1.12 um at most
   * - Gate contacts in the gap
     - two levels, at y = 1.38 um and 1.86 um
   * - Metal1 track over the PMOS row
     - y = 2.64 to 2.80 um, for X1 and X4
   * - Drains of X3, X4, X6 and Y
     - joined on a poly bridge in the break beside the strip, so that the gap above them is free

The rows lie as near the rails as the pSD rules allow a gate, 0.3 um from the pSD of each rail's tie. The single cells keep the kit's rows at 0.59 um and 3.18 um. A rail column contacts its NMOS at the bottom and its PMOS at the top, and a drain column its PMOS at the bottom, so that no contact column crosses the track over the PMOS row.

Parts of the hardened latch
---------------------------

The leaf parts of osh_qlat are drawn by ``osh/leaf.py`` on the same frame and under the same pin rules, from their subcircuits in ``cells/osh_qlat.cdl``. They have no description of their own and are checked inside osh_qlat, so ``signoff/osh.toml`` does not list them. ``make parts`` writes their GDS and LEF to ``build/parts``.

.. list-table::
   :header-rows: 1

   * - Part
     - Sites
     - Transistors
     - Site lines of A, B, C and Y
   * - osh_inv, osh_inv_small
     - 3
     - 2
     - 1, 2
   * - osh_nand2
     - 4
     - 4
     - 2, 1, 3
   * - osh_nand3
     - 5
     - 6
     - 3, 2, 1, 4
   * - osh_delay
     - 8
     - 8
     - 2, 7
   * - osh_minority
     - 8
     - 10
     - 5, 4, 1, 2
   * - osh_filler_1, _2, _4 and _8
     - 1, 2, 4 and 8
     - 0
     - no signal pin

The NAND gates share a PMOS drain between gates whose NMOS do not share one, so a strip may hold a contact column that contacts each row on its own, to a rail, to a drain or not at all. Where such a column stands between gates of unequal width, its Activ steps 0.23 um from the wider gate, which keeps that gate's drain extension (Act.c) and stays 0.15 um from the narrower gate (Gat.d). The fillers are the frame alone, with its ties under both rails, and fill the free sites of a block's rows.

Blocks
------

A block is placed by ``osh/placer.py``, which writes a DEF with the fixed place of every leaf cell in rows of the kit's site, in the manner of DFFRAM's placer. OpenROAD routes the placed cells on the platform's tracks (``flow/qlat/route.tcl``), and ``osh/block.py`` streams the routed DEF to GDS with the leaf cells' layouts and writes the labels of the top cell. osh_qlat is the first block.

.. list-table::
   :header-rows: 1

   * - Feature
     - osh_qlat
   * - Rows
     - 5 rows of 103 sites, 49.44 um by 18.90 um, VSS on the bottom rail and VDD on the top, inner rows mirrored
   * - Leaf cells
     - 46, and 37 fillers in the free sites
   * - Pins
     - D, CLK and RESET_B on Metal2 at the middle of the bottom edge, and Q on Metal2 at the top, each 0.20 um wide on a Metal2 track
   * - Supplies
     - the Metal1 rails of the rows, joined by Metal4 straps 0.84 um wide at a pitch of 12.6 um, which are the block's VDD and VSS pins
   * - Routing
     - Metal2 to Metal4 on the platform's ``make_tracks.tcl``, at most 10 iterations of detailed routing. A violation left after them fails the block.
   * - LEF
     - OpenROAD's abstract writer, CLASS BLOCK, with Metal1 to Metal4 obstructed over the whole block
   * - Labels
     - Metal1 text on the 42 storage nodes and on the output of each of the 33 buffers, gates and inverters, under the flat CDL name

The placer holds this rule, and ``tests/test_placer.py`` checks it on the placement that the build writes. The buffer set of each group stands in one row, with the input inverter of the output stage beside its Qg buffer, and at least 10 um from the sets of the other groups. Two TLCEs share a row only at its two ends, and the two TLCEs of a group are never neighbours, which would mean that they abut or stand in adjacent rows over a common span of x.

The smallest sets of nodes that fail together in the switch-level study (``reports/switch_model.rst``, section "Smallest failing sets") are all six X6 nodes and all six primary nodes in unit delay, which the six TLCEs hold and drive, so the rule keeps every pair of TLCEs apart and not only the pairs of a group.

Sets 1 and 2 stand at the two ends of the bottom row and set 3 in the middle of the top row. T1 and T3 hold the ends of row 1. T4 ends at the middle of row 2 and T2 begins there in row 3, and T5 and T6 hold the ends of the top row. Each TLCE has its transmission gate beside the end that holds X6. The sets fix the width, since sets 1 and 2 of 41 sites each need 21 sites between them, and rows 2 and 3 hold little more than a TLCE each. The leaf cells fill 0.59 of the block.

Each label is placed on the Metal1 of a leaf cell's own label of the net, the X6 pin of a TLCE first, then the output that drives the net, then a TLCE's inner label. ``osh/block.py`` refuses a label whose net the CDL lacks and a storage node left without one.

The figures below were made by ``bash .ci/run`` on a clean clone of commit d335829 with two cores. Detailed routing took two iterations, with 12 and 0 violations left, and 11.9 s on two threads. It laid 1377 um of wire, 446 um on Metal2 and 931 um on Metal3, with 291 vias. The nearest X6 nodes of two TLCEs are those of T1 and T5, and of T3 and T6, whose labels stand 11.28 um apart.

On the platform's tracks
------------------------

The platform's ``make_tracks.tcl``, which a user's ORFS flow applies, lays Metal2 tracks at a pitch of 0.42 um and Metal1 tracks at 0.48 um in y. A site line therefore meets a Metal2 track only once in seven sites, and the router reaches most landings off its tracks, as it does with the kit's pins. The access points that OpenROAD's pin access finds for each pin, at each of the seven offsets and in each of the four orientations, are given in the same report, section "Pin access", beside those of the kit's nearest cells.

The report first placed each cell unmirrored and mirrored about its vertical axis only, and not flipped about its horizontal axis, as a cell stands in every other row. Flipped, osh_tlce had no valid pattern of access points at offset 6, and flipped and mirrored at offset 5, where OpenROAD stops with DRT-0085. osh_nand2 had none at offset 1, and mirrored at offset 2. In each cell two landings on neighbouring site lines stood at one height, D and E of osh_tlce and A and B of osh_nand2. OpenROAD puts a Via1 on a Metal2 track or half-track rather than at the middle of a landing, and there the two Metal2 pads came less than the spacing of 0.21 um apart. Pin D of osh_tlce now reaches down to the X2 wire, and pin A of osh_nand2 down over its NMOS stack to the foot of the band, so that the router can stagger the two vias. Both cells have access points on every pin at all 28 placements of the probe's row, and osh_tlce also at all 224 placements of eight rows, after which the Metal1 tracks meet a row in the same way again. ``tests/test_access.py`` holds the four placements that failed. The pin rules above do not refuse two landings level on neighbouring lines, so the probe is the check for it.

The routed block
----------------

``flow/rowblock`` places and routes a block as a user's flow would, and signoff's routed check judges its GDS. ``flow/rowblock/netlist.py`` writes a ring of 64 stages. Each stage gates the next flop's output with one of eight inputs in sg13g2_nand2_1, joins it with the previous flop's inverted output in osh_ce2, and passes the result through osh_tg to a sg13g2_dfrbp_1 that captures it as the gate closes. In every even stage osh_tg writes X6 of an osh_tlce, as in the latch, whose inputs A to E are flops further round the ring, and the flop captures its Y.

.. list-table::
   :header-rows: 1

   * - Feature
     - Value
   * - Instances of each row cell
     - 64 of osh_ce2 and osh_tg, 32 of osh_tlce
   * - Clock nets
     - CLK drives 64 osh_tg and 32 osh_tlce. Its inverse drives as many, and 64 flops.
   * - Utilisation
     - 0.62 of a square core
   * - Tracks and routing layers
     - the platform's ``make_tracks.tcl`` and ``fastroute.tcl``, Metal2 to Metal5
   * - Detailed routing
     - at most 8 iterations. A violation left after them fails the block.

``make kitblock`` routes the same netlist with sg13g2_nand2_1 in place of osh_ce2, sg13g2_mux2_1 in place of osh_tg and sg13g2_a221oi_1 in place of osh_tlce. The kit cell takes A to E and Y, and the clocks and X6 stay open at it. ``make rowblock-report`` writes the report "Row-cell block against the kit's cells", which compares the two blocks. CI runs neither.
