Leaf cells drawn with klayout.db
================================

The plan draws leaf cells with PDKMaster and c4m-flexcell on a StdCellCanvas set to the kit's row, and draws a cell with klayout.db where c4m-flexcell cannot draw it cleanly. This page records each cell that is drawn with klayout.db, what c4m-flexcell did, and what is drawn instead.

The kit's row
-------------

Every leaf cell must abut the kit's cells in every flip, so it keeps the row of the kit's own cells.

.. list-table::
   :header-rows: 1

   * - Feature
     - Kit's row
   * - Site
     - CoreSite, 0.48 um by 3.78 um
   * - VSS and VDD rails, Metal1
     - -0.22 to 0.22 um and 3.56 to 4.00 um
   * - Substrate and well ties, Activ
     - -0.15 to 0.15 um and 3.63 to 3.93 um
   * - NWell
     - 1.75 to 4.17 um, 0.24 um past each side
   * - pSD of the PMOS
     - 1.76 to 3.60 um, 0.07 um past each side
   * - Pin shapes and names
     - Metal1 pin (8/2) and Metal1 text (8/25)
   * - Outline
     - prBoundary (189/4)

What c4m-flexcell did
---------------------

A probe drew an inverter and a nand2 with c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3 and PDKMaster 0.12.1 at a cell height of 3.78 um on the 0.48 um grid, and ran the kit's KLayout deck (``run_drc.py`` with its extra rules) on each setting. The probe's scripts are not kept in the repository, so its results are given here by rule and not as figures.

c4m-flexcell draws each rail inside the cell from its edge inwards and puts the ties inside the cell as well. With rails 0.44 um wide, the source contacts of the devices land on or next to the ties. The deck then reports CntB.h1 and Cnt.d in its main rules, and Cnt.f, the ContBar rules, Gat.c, LU.a, M1.c1 and pSD.i in its extra rules. Wider rails move the failures to Cnt.g1, Gat.d, NW.d and the pSD rules. One setting was clean for both cells (VSS rail 1.12 um and VDD rail 1.00 um inside the cell, well edge at 1.95 um). On it the ties, the well edge and the PMOS width all differ from the kit's row, and a row of kit inverters with its inverter between them fails Act.b, NW.d, pSD.a and pSD.d at the junctions.

On that setting c4m-flexcell drew a clean C-element. It did not draw a clean transmission gate, because the two gates share one active column and their two poly rows do not fit in the gap between the NMOS and PMOS Activ (Gat.d and M1.b), and because the CLKB pad was placed past the cell's edge.

No setting that keeps the kit's row was found, so every leaf cell is drawn with klayout.db.

Cells drawn with klayout.db
---------------------------

``osh/leaf.py`` draws each leaf cell on the kit's row. The frame of rails, ties, NWell, pSD and outline is common to all cells, and each cell adds its devices, gates, contacts and Metal1.

.. list-table::
   :header-rows: 1

   * - Cell
     - What c4m-flexcell did
     - What klayout.db draws
   * - osh_ce2
     - Clean only on a row that does not abut the kit's cells.
     - NMOS W = 0.74 um and PMOS W = 1.12 um in series stacks on the kit's device rows. The A and B pads lie in the gap on either side, and Y runs over the gates.
   * - osh_tg
     - Not clean on any row that was tried.
     - One gate line cut in the gap. The CLK pad lies to the right and the CLKB pad to the left, outside the A and Y columns, so that each poly run passes under a source or drain column.
   * - osh_tlce
     - Not tried. Its parts, the C-element and the inverter, were clean only on a row that does not abut the kit's cells.
     - Six diffusion strips of the C-elements, the clock-gated C-element and the inverter, with the widths of the CDL, on rows 0.11 um and 0.12 um nearer the rails than the single cells' rows. The gate pads lie on two levels of the gap, X1 and X4 run on a Metal1 track over the PMOS row, and four drain columns join their NMOS and PMOS on a poly bridge in the break beside them, so that the gap above them stays free.
