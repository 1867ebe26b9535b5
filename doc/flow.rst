Controller through the stock flow
=================================

The controller ``ample_ctrl`` is placed and routed by the stock OpenROAD flow
for sky130_fd_sc_hd. ``flow/config.mk`` is the flow's design configuration,
``flow/constraint.sdc`` its constraints, and ``benches/flow.py`` runs the flow
from synthesis through detailed routing, times the routed block and prints the
figures. Every file of the flow itself stays under ``$FLOW_HOME``, and its logs,
objects and results are written under ``build/flow`` (or under the sign-off
run's own folder).

The flow synthesises ``rtl/ample_ctrl.sv`` with its SystemVerilog front end
(``read_slang``). The root clock gate ``sky130_fd_sc_hd__dlclkp_4`` is kept as
instanced, and the clock tree is built on its gated output. The flow repairs
timing at the slow and the fast corner together, with a hold margin of
0.1 ns.

Corners
-------

The kit ships no Liberty at the ends of the 1.62 V to 1.98 V logic supply, so
each corner takes the nearest supply that it does ship. At both supplies the
Liberty at -40 C is the harder of the two temperatures on this block.

+----------+-------------------------------------+----------------------------------------------+
| Corner   | Liberty                             | Reason                                       |
+==========+=====================================+==============================================+
| slow     | ``sky130_fd_sc_hd__ss_n40C_1v60``   | Setup slack 295.49 ns, against 296.15 ns at  |
|          |                                     | ``ss_100C_1v60``                             |
+----------+-------------------------------------+----------------------------------------------+
| fast     | ``sky130_fd_sc_hd__ff_n40C_1v95``   | Hold slack 0.148 ns, against 0.162 ns at     |
|          |                                     | ``ff_100C_1v95``                             |
+----------+-------------------------------------+----------------------------------------------+
| leakage  | ``sky130_fd_sc_hd__ff_100C_1v95``   | Nearest fast Liberty above the fast corner's |
|          |                                     | 70 C                                         |
+----------+-------------------------------------+----------------------------------------------+

Constraints
-----------

+-------------------------+-----------------------------+------------------------------------------+
| Constraint              | Value                       | Reason                                   |
+=========================+=============================+==========================================+
| Clock ``clk``           | 1000 ns                     | 1 MHz                                    |
+-------------------------+-----------------------------+------------------------------------------+
| Clock uncertainty       | 0.25 ns setup, 0.05 ns hold | Jitter drops out of a hold check         |
+-------------------------+-----------------------------+------------------------------------------+
| Derate                  | 0.95 early, 1.05 late       | Cells and nets                           |
+-------------------------+-----------------------------+------------------------------------------+
| Input delay             | 1 ns min, 200 ns max        | Inputs come through pads or from the     |
|                         |                             | analog blocks on the same clock          |
+-------------------------+-----------------------------+------------------------------------------+
| Input driver            | ``sky130_fd_sc_hd__buf_2``  | Clock included                           |
+-------------------------+-----------------------------+------------------------------------------+
| Output delay            | 0 ns min, 200 ns max        | Level shifters and analog blocks         |
+-------------------------+-----------------------------+------------------------------------------+
| Output load             | 20 fF                       |                                          |
+-------------------------+-----------------------------+------------------------------------------+

Timing after routing
--------------------

After routing, the flow extracts the parasitics with its own rules. The bench
then opens one OpenROAD session for each corner with only that corner's
Liberty loaded, reads the same SDC with the derate, propagates the clock and
reads the extracted parasitics. The worst setup and hold slack cover every
check, including recovery, removal and the clock gate's enable. The violation
count is the detailed router's count after its last pass.

Results
-------

These figures come from bench ``flow`` in the CI run of f323ebd (``signoff
run signoff/ample.toml`` on a clean clone) on the routed layout. The bench has
no corner of its own. The run took 2.5 minutes on two cores.

+----------------------------------------------+-----------+----------+
| Figure                                       | Limit     | Result   |
+==============================================+===========+==========+
| Worst setup slack (``setup_slack_ns``)       | at least 0| 295.81 ns|
+----------------------------------------------+-----------+----------+
| Worst hold slack (``hold_slack_ns``)         | at least 0| 0.158 ns |
+----------------------------------------------+-----------+----------+
| Violations after routing                     | 0         | 0        |
| (``route_violations``)                       |           |          |
+----------------------------------------------+-----------+----------+
| Setup slack, slow and fast                   |           | 295.81 ns|
|                                              |           | and      |
|                                              |           | 298.55 ns|
+----------------------------------------------+-----------+----------+
| Hold slack, slow and fast                    |           | 0.225 ns |
|                                              |           | and      |
|                                              |           | 0.158 ns |
+----------------------------------------------+-----------+----------+
| Liberty leakage at ``ff_100C_1v95``          |           | 3.46 uA  |
| (``liberty_leakage_na``)                     |           |          |
+----------------------------------------------+-----------+----------+

In the same run the routed block has 516 cells other than taps, fill and
decoupling cells (84 flip-flops, 1 clock gate) in a die of 117.4 um by
117.4 um, read from the flow's final netlist and DEF. The worst setup path
runs from a falling-edge flip-flop of the trim code to ``trim``, which has half
a period less the 200 ns output budget. Hold is the closer figure. The flow
adds 45 delay buffers (``clkdlybuf4s15_1``) for hold, 25 of them on paths from
the inputs, because at the slow corner the clock tree takes about 1.2 ns,
longer than the 1 ns minimum input delay. The flow's own synthesis keeps 84
flip-flops where the project's Yosys script keeps 76.

The leakage is the Liberty's state-dependent leakage summed over every cell,
at 1.95 V and 100 C. It is an upper estimate for the fast corner at 70 C and
is far above the leakage that ngspice gives for the same cells (the design
review's first finding). The power-down row is judged in ngspice on the
Yosys netlist, not on this layout.

``make flow`` runs the same bench outside sign-off and prints the same
figures in about 2.5 minutes on two cores (``FLOW_CORES`` sets the count).
The flow's GDS has not been checked by DRC or LVS, and the routed netlist
has not been simulated.
