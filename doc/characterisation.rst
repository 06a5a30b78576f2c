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

Each arc is measured from the state in which it occurs. The inputs walk through a short list of vectors to that state, which the cell's description in ``cells/NAME.toml`` gives for each arc, with edges of 50 ps, and the last step of the walk is the measured edge at the table's slew. Each step waits 2 ns plus 60 ns for each pF of the largest load before the next, so that the heaviest load settles. A run is repeated with the wait doubled when the output has not come within 2% of its rail before the measured edge or by the end, or when a supply current still moves in the last quarter of the run by more than a thousandth of its swing. It is tried at most three times in all, and the characterisation then fails. A held output that coupling has pushed past its rail counts as settled.

The output of a three-state enable arc floats before the edge. It is pulled to the other rail through 10 mS until just before the edge and then released, so that each entry starts at a rail.

The disable delay of a pass gate is the time from the 50% crossing of its control until the conductance between A and Y falls to a tenth of its value with the gate on. The output is held by a source 20 mV above and then 20 mV below the input's level, and the difference of the two currents is the conductance, free of the current that the gate edges couple into the output. The disable transition is the time in which the conductance falls from 80% to 20% of that value. Neither depends on the load.

Energy
------

The internal energy of an edge is the mean of the energy that VDD delivers and the energy that VSS takes back, from just before the input ramp to the end of the run, less what the standing current carries in that time. For an output that the cell drives from its supplies, half of the load's C times the supply squared is taken off. The load of a pass gate is charged through the gate by its input, so nothing is taken off, and the internal energy is what the wells draw.

Capacitance and leakage
-----------------------

The capacitance of an input is the charge that its source delivers during each of its edges, divided by the supply, along a walk through every state with the outputs unloaded. The rise and fall figures are the means over the walk's rising and falling edges, and the pin's capacitance is their mean. The input A of ``osh_tg`` carries Y's own capacitance while the gate is on and not while it is off, and its figure is the mean of both. Liberty cannot show that A also drives the load of Y while CLK is high, so a block that drives A should budget for that load.

The capacitance of a three-state output is measured the same way, with the output driven by a source while the gate is off.

The leakage of a state is the power of every source at the DC operating point, inputs included. An output that only its charge holds would drift in a DC solution to where the leakages balance, so a source holds it at its level, and the power of that source counts as the charge that the leakage takes from the node. The cell's leakage is the mean over its states.

Verilog models
--------------

Each model's specify block takes its delays from the tt tables at the second slew (0.0966 ns) and the second load (0.0234 pF). A three-state path gives its enable delays for the edges to 1 and 0 and from Z, and its disable delays for the edges to Z.

Checks
------

signoff's arcs check simulates again one grid point of every delay and slew table, the pin capacitances, the energy of each pin and three leakage states, and holds them to its limits. The figures that it does not simulate are compared with a second calculation in ``tests/test_characterise.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Bound
   * - Disable delay at the slowest slew
     - The gate voltage at which a DC sweep of the gate gives a tenth of the conductance, and the time that the straight ramp takes from 50% to that voltage
     - 10%
   * - Capacitance of a three-state output
     - The small-signal capacitance of the output at half the supply, from an AC analysis with the gate off
     - 25%

Runs
----

Every run is one ngspice process on one thread in a folder of its own under ``build/characterise/CORNER``. The runs of a corner are shared among as many workers as ``NUM_CORES`` gives, and the corners are characterised one after the other. Each run's deck and log stay in its folder.
