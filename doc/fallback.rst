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

A first probe drew an inverter and a nand2 with c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3 and PDKMaster 0.12.1 at a cell height of 3.78 um on the 0.48 um grid, and ran the kit's KLayout deck (``run_drc.py`` with its extra rules) on each setting. Its scripts were not kept, so this section gives its results by rule. The trial below repeats it on c4m-flexcell's whole library and gives counts.

c4m-flexcell draws each rail inside the cell from its edge inwards and puts the ties inside the cell as well. With rails 0.44 um wide, the source contacts of the devices land on or next to the ties. The deck then reports CntB.h1 and Cnt.d in its main rules, and Cnt.f, the ContBar rules, Gat.c, LU.a, M1.c1 and pSD.i in its extra rules. Wider rails move the failures to Cnt.g1, Gat.d, NW.d and the pSD rules. One setting was clean for both cells (VSS rail 1.12 um and VDD rail 1.00 um inside the cell, well edge at 1.95 um). On it the ties, the well edge and the PMOS width all differ from the kit's row, and a row of kit inverters with its inverter between them fails Act.b, NW.d, pSD.a and pSD.d at the junctions.

On that setting c4m-flexcell drew a clean C-element. It did not draw a clean transmission gate, because the two gates share one active column and their two poly rows do not fit in the gap between the NMOS and PMOS Activ (Gat.d and M1.b), and because the CLKB pad was placed past the cell's edge.

No setting that keeps the kit's row was found, so every leaf cell is drawn with klayout.db.

The trial of c4m-flexcell
-------------------------

``make flexcell-trial`` draws the cells of c4m-flexcell's default library with the kit's PDKMaster technology on three settings of a StdCellCanvas, and runs the kit's KLayout DRC on each cell through signoff's drc check. It installs the optional dependency group ``flexcell`` of ``pyproject.toml`` (PDKMaster 0.12.1, c4m-flexcell 0.4.7 and c4m-pdk-ihpsg13g2 0.1.3) with klayout 0.30.12 into ``build/flexcell/venv``. The script is ``flow/flexcell/trial.py``, and it writes its tables to ``build/flexcell/results.rst``. CI does not run it.

Every cell is 3.78 um high on the 0.48 um grid, with NMOS and PMOS at least 0.78 um wide as on the kit's own canvas in c4m-pdk-ihpsg13g2. The gallery cell is left out, since it only places the other cells side by side. c4m-flexcell writes no LEF here, so each cell is checked alone and not in a row. The rails are drawn inside the cell from its edges, and the NWell from its edge to the top of the cell. The first probe gave no figure for its wider rails, so the setting wide_rails takes the rails of clean_pair on the kit's NWell edge, and the two settings differ in the NWell edge alone.

The results below were made by ``make flexcell-trial NUM_CORES=2`` at commit 32ff559. The trial took 77 s on two cores after the installation.

.. list-table::
   :header-rows: 1

   * - Setting
     - VSS rail
     - VDD rail
     - NWell edge
     - Cells drawn
     - Cells clean
   * - kit_row
     - 0.44 um
     - 0.44 um
     - 1.75 um
     - 52 of 53
     - 4
   * - wide_rails
     - 1.12 um
     - 1.00 um
     - 1.75 um
     - 37 of 53
     - 8
   * - clean_pair
     - 1.12 um
     - 1.00 um
     - 1.95 um
     - 44 of 53
     - 19

Each entry of the next table gives the markers that the kit's deck reports for a rule, and in brackets the number of cells that have them.

.. list-table::
   :header-rows: 1

   * - Rule
     - kit_row
     - wide_rails
     - clean_pair
   * - Act.c
     - 4 (2)
     - 15 (15)
     - 2 (1)
   * - Act.d
     - 6 (3)
     - 4 (2)
     - 8 (3)
   * - Cnt.b
     - 44 (9)
     - 0
     - 0
   * - Cnt.d
     - 87 (23)
     - 0
     - 0
   * - Cnt.e
     - 0
     - 49 (15)
     - 1 (1)
   * - Cnt.f
     - 157 (35)
     - 0
     - 0
   * - Cnt.g1
     - 20 (4)
     - 0
     - 0
   * - Cnt.j
     - 233 (38)
     - 0
     - 4 (1)
   * - CntB.a
     - 210 (38)
     - 0
     - 0
   * - CntB.a1
     - 115 (38)
     - 0
     - 0
   * - CntB.b2
     - 307 (38)
     - 0
     - 0
   * - CntB.d
     - 40 (10)
     - 0
     - 0
   * - CntB.f
     - 79 (30)
     - 0
     - 0
   * - CntB.h1
     - 115 (38)
     - 0
     - 0
   * - CntB.j
     - 20 (10)
     - 0
     - 0
   * - Gat.c
     - 292 (40)
     - 21 (15)
     - 1 (1)
   * - Gat.d
     - 3 (2)
     - 36 (17)
     - 27 (11)
   * - Gat.f
     - 21 (4)
     - 43 (15)
     - 4 (1)
   * - LU.a
     - 48 (47)
     - 0
     - 0
   * - M1.b
     - 33 (4)
     - 69 (26)
     - 20 (6)
   * - M1.c1
     - 115 (38)
     - 0
     - 0
   * - M1.d
     - 0
     - 0
     - 14 (6)
   * - M1.e
     - 3 (2)
     - 11 (11)
     - 0
   * - NW.d
     - 0
     - 111 (26)
     - 60 (16)

On kit_row only the fill and diffusion tie cells of two and four sites are clean. The contact-bar rules, Cnt.j, Gat.c, M1.c1 and pSD.i fail on nearly every logic cell, and LU.a fails on 47 of the 52 cells drawn. On wide_rails the contact-bar and latch-up failures are gone, and NW.d, Gat.d, M1.b and the pSD rules take their place. The first probe also saw Cnt.g1 on its wider rails, which this trial sees only on kit_row. On clean_pair the inverters of drive 1, 2 and 4, the nand and nor gates of two to four inputs at drive 1, and21nor_x1 and or21nand_x1 are clean. The fill cell of one site fails pSD.k on every setting.

c4m-flexcell raised an error on the cells below, which were not drawn.

.. list-table::
   :header-rows: 1

   * - Setting
     - Cells
     - Error
   * - all three
     - tie_diff
     - NotEnoughRoom (maximum Tie with w == 1). The default library leaves this cell out where it does not fit.
   * - wide_rails
     - diode_w1
     - ValueError (rows (0) and columns (1) need to be integers greater than zero)
   * - wide_rails
     - zero_x1, one_x1, zeroone_x1, decap_w0, buf_x1, buf_x2, buf_x4, mux2_x1, xor2_x0, nexor2_x0, nsnrlatch_x0, nsnrlatch_x1
     - ValueError (Not enough height for fitting one row)
   * - wide_rails
     - dff_x1, dffnr_x1
     - AssertionError in PDKMaster's geometry.py
   * - clean_pair
     - buf_x1, buf_x2, buf_x4, mux2_x1, xor2_x0, nexor2_x0, dff_x1, dffnr_x1
     - ValueError (Not enough height for fitting one row)

No setting keeps the kit's row and draws the library cleanly, which agrees with the first probe.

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
   * - osh_inv, osh_inv_small
     - The inverters of drive 1, 2 and 4 were clean only on a row that does not abut the kit's cells.
     - One strip on the composed rows, a rail column, the gate and the drain column, in three sites.
   * - osh_nand2, osh_nand3
     - The nand gates of two to four inputs at drive 1 were clean only on a row that does not abut the kit's cells.
     - One strip on the composed rows, whose PMOS share drains between gates where the NMOS stack has none, so that the columns between the gates contact each row on its own.
   * - osh_delay, osh_minority
     - Not tried, since c4m-flexcell has no such cell.
     - osh_delay is two strips of two stages each, with the 0.5 um gates of the CDL. osh_minority is a strip for C beside a strip for the stacks of A and B, with Y joined on one poly bridge between them.
   * - osh_filler_1 to osh_filler_8
     - The fill cell of one site failed pSD.k on every setting.
     - The frame alone, with its ties under both rails.
