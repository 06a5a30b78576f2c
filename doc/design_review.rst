Design review findings
======================

The plan of the library was reviewed before design work started, and the findings were fixed in the plan. This table keeps each finding with the case that would have failed, its severity, the fix, and the test or run that covers it in the project. Where the covering part comes in a later step of the order of work, the entry says "not built yet" and the item stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CI was planned at 100 minutes, with a flat logic run of the bank and the logic faults rerunning every cell, where the specification allows 60.
     - high
     - Each CI stage has a budget and is timed in every run. The bank is judged in the block configuration and is not simulated flat in CI. The logic faults name their cell, and the full strike sweep is a make target.
     - The stage times that ``.ci/run`` prints, and the budget table in the README.
   * - R2
     - The routed check needs a routed block with every row cell, and the plan routed only the demonstration block, outside CI.
     - high
     - The latch and every larger cell are blocks (``row = false``). CI places and routes the row-cell block in ``flow/rowblock`` in every run. The block holds 64 instances of each row cell at a utilisation of 0.62 on the platform's tracks, as ``doc/cell_template.rst`` describes.
     - ``signoff run signoff/osh.toml``, check routed.
   * - R3
     - One strike on the single reset wire of the spine or of the reset synchroniser clears every bit of the bank.
     - high
     - Three clock wires and three reset wires from three driver chains, and three reset outputs of the reset synchroniser on different groups.
     - The clock and reset strike study, judged on all eight bits. Not built yet.
   * - R4
     - With the cut TLCE input left floating, the fault tlce_input_cut could go uncaught.
     - high
     - The patch ties the cut input to VSS, and a test holds the fault run to the misses that the switch-level model predicts.
     - The faults check on tlce_input_cut, which plants ``tests/faults/tlce_input_cut.patch`` and stays open until the strike bench is built. The switch-level model predicts the misses that the bench must find (strikes on N4, T1.X1 and T5.X6 with 0 stored), in the section "Planted fault tlce_input_cut" of ``reports/switch_model.rst`` (``make switch``), and ``tests/test_switch.py`` holds the model to them.
   * - R5
     - Under a layout fault a bench can probe only labelled top-cell nets, and no storage node is a port.
     - high
     - Every block labels each storage node and each clock and reset buffer output on metal under its flat CDL name.
     - A unit test that reads the labels from the GDS. Not built yet.
   * - R6
     - A marginal sample can leave the first stage in a state that is neither stored value, with an X6 node undriven.
     - high
     - The late-write study writes partially at every level with clock-group skew. The tau bench judges all 42 nodes and the second stage's sample.
     - The late-write study, in the section "Late write" of ``reports/switch_model.rst`` (``make switch``). It closes the latch on every partial write that a write can reach, with the groups' clocks and data skewed, and with the data wires held apart. The resolution bench on the schematic (``make resolution``, ``reports/resolution.rst``) judges every storage node of osh_qdff and reports each run that ends unresolved or in a state that is neither value. The bench on the extracted cells is not built yet.
   * - R7
     - The setup and hold of osh_sync2 and the recovery and removal of osh_rstsync are hidden from signoff by their second stage.
     - medium
     - The project's own benches with binding rows at tt and ss, and OpenSTA on the bank's structural netlist for the reset release.
     - Those benches and the OpenSTA run. Not built yet.
   * - R8
     - A critical-charge cross-check by C times V fails on a correct bench, because it leaves out the restoring current.
     - medium
     - A node with its drivers removed is held to C times VDD/2 within 10%, and a driven node to a formula with the measured restoring current.
     - The cross-check test. Not built yet.
   * - R9
     - osh_fill had no ties and would leave an untied well.
     - medium
     - osh_fill carries ties.
     - signoff's drc and lvs of the bank in the block configuration. Not built yet.
   * - R10
     - The switch-level sweep of five and six nodes in every interleaving does not fit in time.
     - medium
     - Exact symmetries, shared state records, six-node sets only where no five-node set fails, and undecided cases at the cap.
     - The run time of each sweep, in the section "Run time" of ``reports/switch_model.rst`` (``make switch``), and the tests of the step and state caps in ``tests/test_switch.py``.
   * - R11
     - Steps of the order of work were too large for one piece of work.
     - medium
     - The order of work has ten steps, and each slice of step 8 is its own piece.
     - The issues follow the ten steps.
   * - R12
     - Characterisation of the blocks with 7 by 7 tables and full bisections costs tens of CPU-hours.
     - medium
     - Blocks use as few table points as keep signoff's limits, searches start from the inner cell's value and stop at 0.5 ps, and both edges share a transient.
     - The characterisation stage of the CI budget, which ``.ci/run`` times. The leaf cells use the kit's 7 by 7 grid, and no block is characterised yet.

Second review
-------------

A second reading of the plan and the specification gave six cases, none of them simulated when they were filed. Every part that they concern is not built yet, so each case is kept as a rule for that part and named in the reason of the pending row that covers it. Each rule is judged when its part is built, and a case that fails then becomes a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - Case
     - Failing case
     - Rule for the part
     - Pending rows
   * - S1
     - While the last latch of osh_rstsync is transparent, all six of its X6 nodes follow one buffered Q wire. One strike on that buffer or its X6 node pulls all three reset wires low and resets every bit.
     - Successive latches of osh_rstsync are linked by three wires, each from one group's X6 node to that group's transmission gates only. The strike study hits these links and the X6 nodes in both clock phases.
     - osh_rstsync, study:seu_clock_reset
   * - S2
     - RST_N_SYNC is taken from one of the three reset wires, so a strike on that wire's output buffer reaches the user's block, and the user's load delays one group's release.
     - RST_N_SYNC has its own output stage, which votes the three wires and withstands the 100 fC strike at its output. Every clock and reset strike judges RST_N_SYNC as well as the eight bits.
     - block:osh_syncbank8, study:seu_clock_reset
   * - S3
     - osh_rstsync has a single RST_N input, so one spine reset chain feeds all groups of all its latches, and a strike on that chain holds the bank in reset.
     - osh_rstsync has three reset inputs, one from each spine chain, and local group g takes input g. osh_sync2 takes its resets only from the three outputs of osh_rstsync.
     - osh_rstsync, osh_spine
   * - S4
     - With every latch taking Q from an X6 node of one group, a strike on that group's reset wire just before CLK falls writes 0 into all six X6 nodes of every slave, and the bank reads 0 for a period.
     - osh_sync2 carries data between its latches on three wires, one for each group, each gated by its own reset. The clock and reset wire strikes are repeated with the pulse spanning each clock edge.
     - osh_sync2, study:seu_clock_reset
   * - S5
     - A first stage changed to cure metastability, such as one with a strong regenerative pair, may no longer recover from a single strike, and every locked strike row judges only osh_qlat.
     - Every latch variant used in osh_sync2 and osh_rstsync goes through the switch-level model and the single and quadruple strikes with the limits of osh_qlat before the design answer is accepted.
     - study:seu_quadruple, study:tau
   * - S6
     - RST_N rising just before a CLK edge leaves the first stage of osh_rstsync partway between its values, and neither the tau bench nor the late-write study applies this event.
     - The tau bench sweeps the release of RST_N against CLK and judges all three reset outputs and RST_N_SYNC. osh_rstsync waits for and uses the same design answer as osh_sync2.
     - study:tau, osh_rstsync
