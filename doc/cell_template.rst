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

On the platform's tracks
------------------------

The platform's ``make_tracks.tcl``, which a user's ORFS flow applies, lays Metal2 tracks at a pitch of 0.42 um and Metal1 tracks at 0.48 um in y. A site line therefore meets a Metal2 track only once in seven sites, and the router reaches most landings off its tracks, as it does with the kit's pins. The access points that OpenROAD's pin access finds for each pin, at each of the seven offsets and in both mirrorings, are given in the same report, section "Pin access", beside those of the kit's nearest cells.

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
