Design review findings
======================

The plan of the library was reviewed before design work started, read a second time with the specification, and reviewed again after each of three changes to it, the grouped latch, the local clocks and the resolver stage. It was read once more when the drawing of the flop was planned. The findings were fixed in the plan. Each finding is kept with the case that would have failed, its severity, the fix, and the test or run that covers it in the project, and the cases of the second reading are kept as rules for the parts that they concern. Where the covering part is not built yet, the entry says so, and the part stands in ``signoff/pending`` or in a later step of the order of work.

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
     - osh_tlce labels X1 to X5 on Metal1 under their CDL names, and X6 is its pin. ``tests/test_layout.py`` reads the labels from its GDS and checks that each lies on a piece of Metal1 of its own. The top cell of osh_qlat carries a Metal1 label on each of its 42 storage nodes and on the output of each of its 33 buffers, gates and inverters, under the flat CDL name, such as XCORE/XT1/X1. ``osh/block.py`` writes them and refuses a label whose net the CDL lacks and a storage node left without one. ``tests/test_block.py`` tests both refusals, and checks on the built block that each label lies on Metal1 at the leaf cell's own label of its net. The other storage cells are not drawn yet.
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

A second reading of the plan and the specification gave six cases, none of them simulated when they were filed. Each case is kept as a rule for the parts that it concerns and named in the reason of the pending row that covers it. Of those parts, only osh_sync2 has a schematic so far, and none is drawn. Each rule is judged when its part is built, and a case that fails then becomes a row of the project's own configuration.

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

Review of the grouped-latch revision
------------------------------------

The latch was split into three groups with their own clock, reset, data and Qg, latches were linked on three wires, and osh_rstsync took three spine reset chains and a voted RST_N_SYNC. The changed plan was traced at switch level for faults between the parts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Each Q pin was buffered from one group of the last latch, and only RST_N_SYNC was voted. A strike on the RESET_B1 output buffer of osh_rstsync, on the RST_N1 spine chain or on CLK1 pulled group 1 of every latch low, so all eight Q pins read 0 for the length of the pulse while RST_N_SYNC stayed high. Every latch recovered 2 ns later, so the strike rule as written passed the case.
     - high
     - Every storage cell drives Q from an output stage that votes Q1 to Q3 of its last latch, with one inverter for each wire and an inverting majority gate. The clock and reset strike study watches every Q pin and RST_N_SYNC over the whole run, and any crossing of VDD/2 is a failure.
     - The output stage is ``osh_qvote`` in ``cells/osh_qlat.cdl``, and osh_qlat, osh_qdff and osh_sync2 drive Q from it. No test exercises its vote. ``test_sync2_outvotes_one_clock_wire`` in ``tests/test_flops.py`` pulses one clock wire alone, but the hardened stage's data then equal its stored value, so the resolvers' majority gates hold Q, and no test holds one reset wire low. The clock and reset strike study and osh_rstsync are not built yet (study:seu_clock_reset, osh:logic:osh_rstsync*).
   * - R14
     - Three fast latches ahead of the hardened stage, a candidate cure of slow resolution, confined nothing. An open grouped latch takes a new value only when all three data wires carry it, so with wires at (unresolved, 1, 1) the second stage followed the one unresolved fast latch in all 42 nodes, and the fast latches, being plain latches, failed the single-strike rule for latch variants.
     - medium
     - The candidate is dropped. The late-write study holds the data wires of an open latch at (old, new, new) and (unknown, new, new) for a whole phase, and the switch-level model reports that a wrong link wire leaves the next latch at its old value for that cycle.
     - The part "Data wires held apart" of the section "Late write" of ``reports/switch_model.rst`` (``make switch``). With the odd wire in each place and at both stored values, (old, new, new) closes to the old value in unit delay and in every order, and (unknown, new, new) ends with every node unknown. ``test_core_keeps_its_value_while_one_wire_is_old`` in ``tests/test_switch.py`` holds the first case in unit delay. The split bench of osh_sync2 (``make resolver-strikes``, ``reports/resolver_strikes.rst``) runs the first case at transistor level. A wire held between the rails is run at switch level only.
   * - R15
     - With its three clock and three reset pins apart, osh_sync2 had no single function. RESET_B1 alone low read Q = 0 until it rose, while RESET_B2 and RESET_B3 low together cleared nothing, so no Liberty clear or clocked_on expression matched every vector, and the logic check needed 16 times the vectors.
     - medium
     - The configuration states with signoff's ``legal`` key that each set of three pins switches together, and the Verilog and Liberty describe the joined function. The project's own benches judge the split cases against the switch-level model's result for each group.
     - Not built yet. ``signoff/osh.toml`` has no ``legal`` key for osh_sync2 or osh_rstsync, and neither cell has Verilog or Liberty (osh:logic:osh_sync2*, osh:liberty:osh_sync2*, osh:logic:osh_rstsync*). Of the split cases, only one clock wire pulsed alone is run, by ``test_sync2_outvotes_one_clock_wire`` in ``tests/test_flops.py`` in the switch-level model. The benches of the split cases have no row of their own in ``signoff/pending``.
   * - R16
     - A reset pull-down on X6 fought the clock-gated C-element's pull-up in hold with a stored 1. With one reset wire low, from a strike or a split vector, the network never flipped, so the fight lasted as long as the wire, drew static current and left X6 at a ratioed level. A resized loop made the fight harder still.
     - medium
     - Reset holds the group's local clock transparent and its gated data at 0, so the transmission gates write 0 while the clock-gated C-elements are off. No device is added to a storage node.
     - The fix is in ``osh_qgroup`` in ``cells/osh_qlat.cdl``. In the switch-level model, ``tests/test_flops.py`` clears Q through all three reset wires together, on osh_qdff with CLK = 0 (``test_qdff_reset_clears_q_in_either_clock_phase``) and on osh_sync2 with D = 1 (``test_sync2_reset_clears_q_with_d_high``). ``test_qlat_has_no_fight_in_hold`` in ``tests/test_switch.py`` finds no storage node driven both ways, but with RESET_B = 1 only, and no study or test holds one reset wire low. The logic check of osh_qlat is not built yet (osh:logic:osh_qlat*).

Review of the local clock change
--------------------------------

After the switch-level study found a clock overlap at the close, the plan gave each group's transmission gates and clock-gated C-elements separate local clock pairs from a non-overlapping generator. The changed plan was run at schematic level at tt, ss and ff (1.32 V, -40 C) and in the switch-level model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - In the generator as described, the inverter after TB turned the gates' NMOS off while the NAND gate fed by TB turned the C-elements' clock PMOS on, so only the difference between an inverter delay and a NAND delay kept them apart. With 15 fF on the gates' clock nets and 5 fF on the C-elements', the close overlapped by 24 ps at tt and 21 ps at ff. The switch-level model in unit delay does not see this, because both nets switch in one step.
     - high
     - Each cross-coupled gate is fed from a node that switches after both devices of the other pair. The generator is benched beside a close-ordered pair and the one pair of today, and the interlock is checked in every order in the switch-level model and on the extracted wiring.
     - The close-ordered pair is in ``osh_qgroup`` of ``cells/osh_qlat.cdl``, and the one pair and the generator are bench netlists in ``benches/local_clocks/``. The close and open study (``make close-open``, ``reports/close_open.rst``) ran all three at tt, ss and ff, with 10 fF on every local clock net and with 15 fF on the gates' nets and 5 fF on the c-elements' nets, and with each group clock 20 and 50 ps early or late. The one pair overlapped at every close, by 73 to 282 ps. The gates of the close-ordered pair were off 50 to 138 ps before its c-elements drove, and those of the generator 71 to 211 ps. The one pair's overlap did not widen the data window that ends unresolved, which was at most 22.5 ps for it, 29.9 ps for the close-ordered pair and 35.9 ps for the generator, all with one group clock skewed at ss. The section "Interlock of the local clocks" of ``reports/switch_model.rst`` (``make switch``) fires each arrangement's buffer set in every order. The close-ordered pair holds at the close and overlaps at the open, as drawn, and the generator holds at both. The skew study of that report finds no case in which a storage node becomes unknown, against 16,142 with the first schematic. ``make switch-ci`` runs the interlock check in CI. The extracted wiring is not checked. osh_qlat is drawn, and ``signoff extract`` writes its netlist, but no bench runs the close on it yet.
   * - R18
     - With CLK = 0 and D = 1, the three RESET_B wires rising together let the gated data LD rise two gate delays later. The transmission gates close in the same two gate delays with one pair and in three with the generator, so 1 reached all six X6 nodes at once. With one pair, 20 fF on each local clock net and 2 fF on each X6 node, every X6 node rose to 0.79 to 0.94 V and Q1 to Q3 pulsed to the rail at tt and ss before the latch recovered to 0. The same release meets the master of osh_qdff while CLK = 1 and the first stage of osh_rstsync on every release.
     - high
     - LD takes RESET_Bg once directly and once delayed past the close path, so that assertion stays fast and LD stays at 0 until the gates are closed. The close and open bench releases reset in both clock phases with both data values and wire loads, and watches Q1 to Q3 and Q.
     - LD in ``osh_qgroup`` of ``cells/osh_qlat.cdl`` is the AND of D, RESET_B and RESET_B through ``osh_delay``, a delay stage at the widths and lengths of sg13g2_dlygate4sd3_1. The reset bench of the close and open study (``make close-open``, ``reports/close_open.rst``) releases reset in hold and in the open phase with D at 0 and at 1, at tt, ss and ff with both wire loads. With the delayed LD no release moved Q1 to Q3 or Q in any arrangement, and no X6 node rose above 26 mV after a release in hold. The first schematic's group on the same bench let Q1 to Q3 cross VDD/2 at ss and ff with the uneven load, and Q too at ff, with an X6 node at up to 1.007 V. In the switch-level model ``test_qdff_reset_clears_q_in_either_clock_phase`` in ``tests/test_flops.py`` now passes with CLK = 1, with LD a driven net and in zero delay. A release near a clock edge, the master of osh_qdff at transistor level and osh_rstsync are not run (osh:logic:osh_qlat*, osh:logic:osh_rstsync*).
   * - R19
     - The plan said that the gap between the local clocks adds to clock-to-Q and to setup. With the generator, clock-to-Qg rose from 274 to 425 ps at tt and from 429 to 671 ps at ss, because the gates open only after the generator's three stages, while setup shrank and hold grew. Each group gained 12 to 16 transistors.
     - medium
     - The plan gives the direction of each figure, with clock-to-Q and hold growing and setup shrinking. The tau bench counts the later take-over of the clock-gated C-elements.
     - The direction is given in the section "Storage element" of "oshardsync design". The section "Close, open and timing" of ``reports/close_open.rst`` (``make close-open``) gives clock-to-Q, setup and hold for each arrangement. At tt with 10 fF on every local clock net the worse edge gave clock-to-Q of 481 ps with the one pair, 592 ps with the close-ordered pair and 712 ps with the generator, and 754, 932 and 1130 ps at ss. Setup fell from 157 ps to 128 and 141 ps at tt, and hold rose from -71 ps to -67 and +42 ps. osh_qlat has 250 transistors in the first schematic, 280 with one pair and the delayed release, 292 with the close-ordered pair and 310 with the generator. The sizing and resolution reports were made with the first schematic's one pair, and the tau bench has not been run on the close-ordered pair (study:tau).
   * - R20
     - LD drives only transmission-gate channels, so it was not a state net of the switch-level model, and its inverter switched with the channel-connected group of X6 in zero delay. Release and late-write steps were therefore one gate off.
     - low
     - LD1 to LD3 and the outputs of the local clock arrangement are state nets of the model.
     - ``osh/switch.py`` takes driven nets, which step from their own driver while the transmission gates read them as sources, and the latch model of ``osh/switch_latch.py`` makes LD1 to LD3 driven nets and the local clocks state nets. ``tests/test_switch.py`` checks that a driven net steps one unit after its driver's input and that the gates read it as a source. The counts of the sweep of up to four flipped nodes did not change, and ``reports/switch_model.rst`` was made again with the change (``make switch``).

Review of the resolver stage
----------------------------

The grouped latch does not settle exponentially near its balance point, so the plan put a resolver stage of three plain flops, one for each group, in front of the hardened stage of osh_sync2 and osh_rstsync. The changed plan was run at tt and ss on a flop of two grouped latches, with the resolvers modelled as sources.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With the hardened flop at 0 and D rising, resolvers 2 and 3 took 1 and resolver 1 took 0. Data that changes between the three CLKg edges, a strike on one resolver and RST_N1 to RST_N3 released across an edge each give such a split. The master closed to 0, but its Q2 and Q3 stayed at 1 for 0.62 ns after the close at tt and 1.0 ns at ss, because Qg is taken from an X6 node that the open gate wrote, and the slave opening on the same edge passed a pulse of 0.33 ns at tt and 0.61 ns at ss to Q a period before Q rose for good. A 40% duty cycle and a slave delayed by a generator's stages narrowed the pulse without removing it. At 200 MHz a split comes on about one transition in 5,000 for each picosecond of spread between the sampling instants.
     - high
     - Each data wire Dg of the hardened stage is driven by its own majority gate of the three resolvers, so the three wires always agree.
     - The majority gates are in ``cells/osh_sync2.cdl``. The split bench of osh_sync2 (``make resolver-strikes``, ``reports/resolver_strikes.rst``, ``tests/test_resolver_strikes.py``) sets the resolvers at old, new, new and at new, old, old against the hardened stage's stored value, for a whole open phase and across the close, with and without the majority gates, and watches Q through the following phase. Without the gates, old, new, new pulsed Q for 315 to 481 ps at tt and 535 to 810 ps at ss, and with them no run pulsed Q. In the switch-level model, ``test_sync2_outvotes_one_clock_wire`` in ``tests/test_flops.py`` clocks one resolver alone. The release of RST_N across an edge is not built yet (osh:logic:osh_rstsync*, study:tau).
   * - R22
     - A strike on the RESET_B1 output buffer of osh_rstsync or on the RST_N1 spine chain cleared resolver 1 of all eight osh_sync2 slices. A plain flop stays cleared until its next edge, so every bit whose D rose at the previous edge fell into the split of R21. A strike on resolver 1 of osh_rstsync gave a low pulse of 0.37 ns on RESET_B1 one edge later, which started the same chain.
     - high
     - The resolvers of osh_sync2 have no reset, since they take D again at the next edge. In osh_rstsync the majority gates of R21 outvote a cleared resolver.
     - The resolvers in ``cells/osh_sync2.cdl`` have no reset pin. The strike bench of the resolver stage (``make resolver-strikes``, ``reports/resolver_strikes.rst``) strikes every storage node of the resolvers of osh_sync2 and each majority gate output, and none of its 360 strikes moved Q. Strikes on the reset wires and buffers are not built yet (study:seu_clock_reset). osh_rstsync is not built yet (osh:logic:osh_rstsync*), and ``cells/osh_resolver.cdl`` has no resolver with the reset that its first stage takes.
   * - R23
     - The specification calls osh_sync2 a two-stage hardened synchroniser and names the quadruple-node-upset latch as its storage element. With a resolver stage, only the second stage is held in that latch.
     - high
     - The departure is stated in the plan, the README and the datasheets. The first stage is hardened by triplication and voting, with the resolvers of one bit at least 10 um apart, and every resolver storage node is struck with Q watched over the whole run. osh_sync3, with two hardened stages behind the resolvers and three edges of latency, is planned as a later cell.
     - The departure is stated in ``README.md``, in the section "Flop, synchronisers and spine" of "oshardsync design" and in the section "Departure from the specification" of ``reports/resolution.rst``. The datasheets are not written yet (datasheet:osh_sync2, datasheet:osh_rstsync). The strike bench of the resolver stage (``make resolver-strikes``, ``reports/resolver_strikes.rst``) strikes every resolver storage node of osh_sync2 on the schematic, and the resolvers of osh_rstsync are not built yet (osh:logic:osh_rstsync*). The resolvers are not drawn, and the node spacing study (study:node_spacing) is planned for the 861 pairs of the latch's 42 nodes, so no planned run measures the distance between resolvers. osh_sync3 stands only in the plan.
   * - R24
     - Any one unresolved resolver is a failure, and the three resolvers of a bit sample at different instants, so the bank has 24 failure sites and not 8. With a tau of about 116 ps for sg13g2_dfrbp_1 at ss, the bank at 200 MHz came to about 20 to 40 years against 60 to 110 years for eight plain flops.
     - medium
     - The bank's figure is given at ss with 24 resolvers and the hardened stage's measured setup time, and the resolver is sized for a tau well below the kit flop's.
     - The section "Mean time between failures" of ``reports/resolution.rst`` (``make resolution``) counts 3 sites for each bit and 24 for the bank, and takes the resolution time as the period less the measured setup of osh_qdff, on the schematic. The bank at ss, 400 MHz and 100 MHz of data comes to 0.00188 years. The section "Choice of the resolver's loop" gives the chosen resolver a tau of 28.0 ps at tt and 49.8 ps at ss, against 75.4 and 137.4 ps for sg13g2_dfrbp_1. ``test_mtbf_of_a_known_case`` in ``tests/test_resolution.py`` holds the count of sites. Tau on the extracted cells and the bank's datasheet are not built yet (study:tau, datasheet:osh_syncbank8).

Review of the flop's drawing
----------------------------

While the drawing of osh_qdff was planned, the plan was read again for what one particle can reach across the two latches of a flop. The placement rules that followed apply to every block that holds a grouped latch, and osh_qlat is the first that is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The output vote reads Q1 to Q3 of its last latch, so one particle on two of those buffers changes two of its three inputs and puts a pulse on Q. In the same way, one particle on two of the master's link drivers puts two wrong wires into the open slave, which R21 showed to pass a pulse to Q.
     - medium
     - The three link drivers of each latch and the three Qg buffers that an output vote reads stand at least 10 um apart.
     - The Qg buffers of osh_qlat belong to the buffer sets of their groups, which ``osh/placer.py`` keeps at least 10 um apart. ``tests/test_placer.py`` checks this on the placement that the build writes. osh_qdff and its link drivers are not drawn yet (osh:drc:osh_qdff*), and the strikes of ``make seu`` are not built (study:seu_full_sweep).
   * - R30
     - With CLK = 1, the master holding 0, the slave open and D at 1, a strike of 100 fC on the slave's gated data LD1 and LD2 together put Q above VDD/2 at tt and ss, while the same strike on LD1 alone lifted Q by 24 mV. A strike on two input inverters of the output stage drove Q to 1.30 V at tt.
     - medium
     - Each group's buffer set is placed together, and the sets of different groups stand at least 10 um apart. Each input inverter of an output stage stands beside its own Qg buffer. The placer's test checks every pair of same-role nets in different groups by their labels, and ``make seu`` strikes the closest such pair.
     - ``osh/placer.py`` places each buffer set of osh_qlat in one row, with the input inverter of the output stage beside its Qg buffer, and refuses a placement that breaks this or puts two sets less than 10 um apart. ``tests/test_placer.py`` checks the rule on the written placement and on placements moved one site past each limit. ``test_same_role_nets_of_different_groups_ten_um_apart`` in ``tests/test_block.py`` checks the labels of the 11 nets of each set in the built block. The pair strikes of ``make seu`` are not built (study:seu_full_sweep).
