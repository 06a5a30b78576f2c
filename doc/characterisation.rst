Characterisation
================

The Liberty files ``lib/osh_typ_1p20V_25C.lib`` (tt) and ``lib/osh_slow_1p08V_125C.lib`` (ss) are measured by ``osh/characterise.py``, which drives ngspice, and written by ``osh/liberty.py`` through the data model of liberty-parser. The Verilog models in ``verilog/`` are written by ``osh/verilog.py`` from the tt Liberty. ``make lib verilog`` rebuilds all of them, and signoff holds the committed copies equal to the rebuilt ones.

Each cell is simulated on the netlist that ``signoff extract`` writes, which is the netlist that signoff's own checks simulate. It holds the drawn devices and the coupling capacitances that Magic extracts. The device models are the kit's corner libraries at the process, supply and temperature of the locked corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
   * - tt
     - mos_tt
     - 1.20 V
     - 25 C
   * - ss
     - mos_ss, res_wcs, cap_wcs
     - 1.08 V
     - 125 C

Tables and thresholds
---------------------

Every table has the kit's index of 7 input slews by 7 loads, so that a cell's figures can be read beside the kit's own. The thresholds are also the kit's.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input slews
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns
   * - Loads
     - 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF
   * - Delay thresholds
     - 50% of the supply at the input and at the output
   * - Slew thresholds
     - 20% and 80%, with no derating
   * - Input waveform
     - a straight ramp, centred on its 50% crossing
   * - Maximum capacitance of an output
     - 0.3 pF, the last load

Delay and slew
--------------

Each arc is measured from the state in which it occurs. The inputs walk through a short list of vectors to that state, which the cell's description in ``cells/NAME.toml`` gives for each arc, with edges of 50 ps, and the last step of the walk is the measured edge at the table's slew. The steps of a walk are 2 ns apart, and the measured edge waits half of its own ramp more, since the output does not move before that edge. Each run ends 2 ns plus 60 ns for each pF of its own load after the measured edge, so that its load settles. A run is repeated with these waits doubled when the output has not come within 2% of its rail before the measured edge or by the end, or when a supply current still moves in the last quarter of the run by more than a thousandth of its swing. It is tried at most three times in all, and the characterisation then fails. A held output that coupling has pushed past its rail counts as settled.

A bidirectional pin is driven by a source only in the walks that set it, and then for the whole walk. The arc from X6 to Y of ``osh_tlce`` is measured so, with CLK high and the cell's own driver of X6 off. Its other arcs leave X6 to the cell.

The output of a three-state enable arc floats before the edge. It is pulled to the other rail through 10 mS from the operating point and released 0.1 ns before the input ramp begins, at every slew. Each entry thus starts at a rail, with the nodes inside the cell where a driven output leaves them, as in ``osh_qlat``, where X6 stands at a rail for the whole phase before CLK falls.

The disable delay of a three-state output is the time from the 50% crossing of its control until the conductance that drives the output falls to a tenth of its value with the driver on. The output is held by a source 20 mV above and then 20 mV below the level that it is driven to, and the difference of the two currents is the conductance, free of the current that the control edges couple into the output. The disable transition is the time in which the conductance falls from 80% to 20% of that value. Neither depends on the load. The conductance is that of the pass gate between A and Y in ``osh_tg``, and that of the clock-gated C-element between X6 and a rail in ``osh_tlce``.

Energy
------

The internal energy of an edge is the mean of the energy that VDD delivers and the energy that VSS takes back, from just before the input ramp to the end of the run, less what the standing current carries in that time. For an output that the cell drives from its supplies, half of the load's C times the supply squared is taken off. The load of a pass gate is charged through the gate by its input, so nothing is taken off, and the internal energy is what the wells draw. The description of such a cell lists the output under ``charged_by_input``, as ``osh_tg`` lists Y.

Capacitance and leakage
-----------------------

The capacitance of an input is the charge that its source delivers during each of its edges, divided by the supply, along a walk through every state with the outputs unloaded. The rise and fall figures are the means over the walk's rising and falling edges, and the pin's capacitance is their mean. The input A of ``osh_tg`` carries Y's own capacitance while the gate is on and not while it is off, and its figure is the mean of both. Liberty cannot show that A also drives the load of Y while CLK is high, so a block that drives A should budget for that load.

The capacitance of a three-state or bidirectional pin is measured the same way, with the pin driven by a source in each state in which its driver is off. These are CLK low for Y of ``osh_tg`` and CLK high for X6 of ``osh_tlce``, where the figure includes the gate of the inverter that drives Y.

The leakage of a state is the power of every source at the DC operating point, inputs included. An output that only its charge holds would drift in a DC solution to where the leakages balance, so a source holds it at its level, and the power of that source counts as the charge that the leakage takes from the node. The cell's leakage is the mean over its states.

Statetables
-----------

A cell that holds state has a statetable in its Liberty, written from the rules of the ``[logic.nodes]`` table in its description. A rule gives the condition under which its node goes high and the condition under which it goes low, and the node keeps its level while neither holds. Each combination of the inputs and present node levels that some rule reads makes one row, and two rows that differ in one level and agree in every next level are merged. ``osh_ce2`` has one node in 4 rows. ``osh_tlce`` has the nodes X1 to X5 over the inputs A to E in 256 rows.

X6 of ``osh_tlce`` is no node of the statetable. Its function is ``!X4`` and its three-state condition ``CLK | (X4 ^ X5)``, because the clock-gated C-element has no keeper and floats while X4 and X5 differ, as the transistors do.

Verilog models
--------------

Each model's specify block takes its delays from the tt tables at the second slew (0.0966 ns) and the second load (0.0234 pF). A three-state path gives its enable delays for the edges to 1 and 0 and from Z, and its disable delays for the edges to Z.

Checks
------

signoff's arcs check simulates again one grid point of every delay and slew table, the pin capacitances, the energy of each pin and three leakage states, and holds them to its limits. It does so for ``osh_ce2`` and ``osh_tg``. For ``osh_tlce`` it simulates the capacitance of the inputs and two leakage states, and no delay, slew or energy, since it finds the input sequences of an arc from the Liberty function and cannot follow a statetable of five nodes. The figures that it does not simulate are compared with a second calculation in ``tests/test_characterise.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Bound
   * - Disable delay at the slowest slew, of ``osh_tg`` and ``osh_tlce``
     - The control voltage at which a DC sweep of the control gives a tenth of the conductance, and the time that the straight ramp takes from 50% to that voltage
     - 10%
   * - Capacitance of a three-state or bidirectional pin, of ``osh_tg`` and ``osh_tlce``
     - The small-signal capacitance of the pin with its driver off, from AC analyses at 25 levels between the rails, integrated over the swing
     - 15%
   * - Delay, transition and energy of X6 falling as A rises, of ``osh_tlce``
     - A deck of its own with ngspice's ``.meas`` statements, at the second slew and load
     - 5% or 2 ps, and 10% for the energy
   * - Enable delay of X6 rising as CLK falls, of ``osh_tlce``
     - The same deck, with X6 held low by a switch that opens before the edge
     - 5% or 2 ps
   * - Delay of Y rising as X6 falls, of ``osh_tlce``
     - The same deck, with X6 driven by a source
     - 5% or 2 ps
   * - Enable delay and transition of both edges of ``osh_tg`` and ``osh_tlce`` at tt and ss, at the fastest and the slowest slew and 0.001 pF
     - A deck of its own for each edge with ``.meas`` statements, on the walk of the description, with the output held at the other rail through a 100 ohm switch from the operating point until 0.2 ns before the input ramp begins
     - 5% or 2 ps

signoff's liberty check leaves out the senses and the missing arcs of ``osh_tlce`` for the same reason. ``tests/test_statetable.py`` stands in for them. It moves each input, and X6 while its driver is off, in every state of the nodes, the inputs and the charge of a floating X6, and requires a combinational arc of the right sense for every input that moves a driven output.

Logic bench
-----------

signoff's logic check judges the Verilog model of ``osh_tlce`` but cannot judge its Liberty, whose statetable it does not follow. ``python -m osh.logic CELL CORNER`` (``make logic``, which CI runs for every modelled cell at tt and ss) stands in for it. It walks the cell through the walks of all its arcs and its tour, and compares three views with the Liberty at every step.

.. list-table::
   :header-rows: 1

   * - View
     - How it is run
     - Agreement
   * - Liberty
     - The statetable is read back from its text and stepped, and each output follows its function, or keeps its level while its three-state condition holds
     - the reference
   * - Extracted netlist
     - ngspice, with each step settled for 4 ns and then pulled for 12 ns through 1 Mohm towards the rail opposite the Liberty's level
     - a driven output within 10% of the Liberty's rail, and a floating one past the middle towards the rail it is pulled to
   * - Verilog model
     - Icarus Verilog, 10 ns a step
     - the Liberty's level, z where the Liberty floats the output, and x only on an output that a floating one drives

The pull shows that a floating output floats and that a driven one holds its level, since the Liberty says which it is in each step. The walks that drive X6 from a source are left out, and the arc from X6 to Y is exercised while X6 floats and is pulled.

Runs
----

Every run is one ngspice process on one thread in a folder of its own under ``build/characterise/CORNER``. It integrates by Gear's method with a relative tolerance of 1e-4. The runs of three-state arcs, capacitance and leakage use a truncation error factor (``trtol``) of 1, since a pass gate's conductance turns within a few picoseconds. The runs of data arcs use ngspice's own factor of 7, which takes a fifth less time in all. A characterisation by ``make lib`` at commit 0fbfe4f, at tt and ss with the factor of 1 for every arc, which is that commit with ``DATA_OPTIONS`` set to ``OPTIONS`` in ``osh/characterise.py``, differed from it by less than 3.1% or 2 ps in every delay and transition of a data arc and by less than 12% in every energy. The runs of a corner are shared among as many workers as ``NUM_CORES`` gives, and the corners are characterised one after the other. Each run's deck and log stay in its folder.
