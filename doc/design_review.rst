Design review
=============

The plan was reviewed against the specification by reading and hand calculation before any circuit was drawn. Each fault below was shown with a failing case and fixed in the plan. The last column names what in this project covers it: a row of ``signoff run signoff/ample.toml``, a test under ``tests/`` or a listed case. A cover that is not built yet is marked as listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With ``pd`` high and the 1 MHz clock still running, about 40 flip-flops draw over 1 uA from their clock pins against the 100 nA power-down limit. A co-simulated controller has no supply pins, so no bench would see it.
     - high
     - The controller clock is gated at its root by ``sky130_fd_sc_hd__dlclkp_4``. The overhead and power-down benches run the controller as its synthesised netlist on the kit's cell SPICE, with ``clk`` running.
     - Row ``powerdown`` at ff, 70 C (``benches/powerdown.sp``).
   * - 2
     - Calibration that starts while the reference is still rising (VDD on a 1 ms ramp, or ``rst_n`` released at the ramp end) makes the first decisions against a moving current, and can ship 1 to 10 %FS of error.
     - high
     - ``ample_iref`` raises ``ref_ok`` once the current is within 10% of its final value, and the controller waits until ``ref_ok`` has been high for 10 cycles. ``rst_n`` is released at least 30 us after both supplies are in range. The trim diode's gate follows ``iref`` until ``ref_ok`` rises (found by the listed runs below).
     - ``benches/sim.sp`` releases ``rst_n`` 30 us after the ramp (rows ``loop_typical``, ``mismatch_loop``). Row ``logic_bench``: ``ref_ok`` low at reset release, low in each calibration step and falling in the wait, in the wake-up wait and in a phase. Both supply orders with ``rst_n`` at the ramp end are listed runs.
   * - 3
     - A SAR decision registered on the rising edge changed the trim code exactly as the next integration window opened, and the lag of the PMOS mirror gate added about 0.07 LSB of charge for each LSB of code step. A balance near code 18.1 then shipped 0.53 %FS.
     - high
     - Six cycles a step. The decision and the next trial bit are applied on the falling edge of cycle 1, the reset stays closed through cycle 2, and cycles 3 to 6 integrate.
     - Rows ``loop_typical`` and ``mismatch_loop`` (the whole circuit on transistors, so the real gate lag is in the loop), and the project's row ``model_sweep``: the model's search with the RTL timing and the gate time constant measured at each corner, balances from code 8 to 56 in steps of 0.05 LSB, every final code within 0.6 LSB of its balance.
   * - 4
     - Segment turn-on puts channel charge on the electrode that calibration never sees, about 15 pC a pulse, which alone gives 15 mV of electrode offset at 100 Hz.
     - high
     - Settled steering. Each phase's current settles into ``vmid`` for two cycles with the electrode switch open, the switch then closes, and at the end it opens before the segments turn off.
     - ``benches/sim.sp`` measures each phase's charge through ``elec`` (rows ``loop_typical``, ``mismatch_loop``). ``benches/settle.sp`` drives the same steering (rows ``settle_sink``, ``settle_source``).
   * - 5
     - At a code of 63 the rounding step needs code 64, which wraps to 0 in six bits, so a sample with a large deficit ships 15.9 %FS.
     - medium
     - The rounding step is skipped at 63. The RTL and the search in ``make cal`` are the same code.
     - Row ``logic_bench``: balances either side of each half code, at both ends and beyond them, and the comparator stuck at either sign (code 63, never 0). The planted fault ``tests/faults/rounding_at_top.patch`` is caught by it. ``tests/test_cal.py`` runs the same search on measured currents.
   * - 6
     - The residual budget left out the trim DAC's step error and the lag at the mid-window code change of the rounding step, and summed over the 0.2 %FS stretch rows.
     - medium
     - The DAC's top three bits are unary, rounding integrates at c, c + 1, c + 1, c, and each output path has 10 MOhm or more.
     - Rows ``mismatch_samples``, ``residual_samples`` and ``trim_monotonic`` on 30 mismatch samples at each corner (``benches/cal.py``).
   * - 7
     - Headroom was budgeted at ss, 0 C, but the compliance rows run at 3.0 V at every corner. At ff, low R, 70 C the full scale is 143 uA and the saturation voltages are 30 to 38% higher, leaving 0.06 to 0.10 V of margin.
     - medium
     - Headroom is budgeted at ff, low R, 70 C, 3.0 V, and the cascode biases come from replicas at the output current density.
     - Rows ``compliance_sink`` and ``compliance_source`` at every corner at 3.0 V (``benches/compliance.sp``).
   * - 8
     - ``pd`` was not interlocked. Asserted during calibration it froze ``comp`` and ``cal_done`` still rose, asserted in a phase it left 37 mV on the electrode, and a ``stim`` right after wake-up started before the mirrors had settled.
     - high
     - ``pd`` is synchronised and acted on only between pulses. During calibration it aborts and clears ``cal_done``, and calibration runs again after wake-up. After wake-up ``busy`` stays high until ``ref_ok`` has been high for 10 cycles.
     - Row ``logic_bench``: ``pd`` at every cycle of a calibration and of a pulse, released on the cycle before ``stim``, and ``rst_n`` released with ``pd`` high. The listed run below holds it on transistors.

Cases found in the first circuit
--------------------------------

These two were found on the landed first circuit and are numbered apart from the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A ``pw`` written during the gap of a pulse made its anodic phase longer than its cathodic phase, so one pulse left about 62 mV on the electrode.
     - high
     - ``amp``, ``pw`` and ``ipg`` are all sampled at ``stim`` and the whole pulse is timed from the held values.
     - Row ``logic_bench``: ``amp``, ``pw`` and ``ipg`` changed at each cycle of a pulse, with both phases' width, gap and amplitude checked on the model's electrode current.
   * - C2
     - A mismatch figure taken as anodic minus cathodic charge is negative for a weak source, so a source 2% low passed a 0.5 %FS maximum.
     - high
     - ``sim.mismatch_pct`` and ``cal.trimmed_pct`` are magnitudes, and the worse pulse is chosen by magnitude. ``cal.untrimmed_pct`` keeps its sign.
     - ``tests/test_measure.py`` and ``tests/test_cal.py`` check both signs of a known error and both orders of unequal pulses.

Second round
------------

The drawn core, the model and the logic views were reviewed in the same way once the first circuit had landed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With the drawn leaf named ``ample_mirror`` and ``ample_core`` made a SPICE level, the compliance rows, which name the cell ``ample_core``, would have stayed on the schematic.
     - high
     - The drawn leaf is ``ample_core`` itself, with only the matched arrays. Switching and biasing moved to the leaf ``ample_steer``, placed beside it in ``ample_analog`` and in every bench that holds the core.
     - Rows ``compliance_sink`` and ``compliance_source`` at every corner, with ``ample_core`` taken from its extracted layout (the ``[[cell]]`` entry of ``signoff/ample.toml``).
   * - 10
     - First-metal straps along a row would join nets that differ between tiles (each segment's cascode gate, the diode's cascode), and one tap node a segment could never match per-tile cascodes in LVS. The trim reference could not be placed without a router.
     - high
     - First metal carries only the unit gate and the source rail, every net that differs between tiles has its own vertical track in each column, each unit and cascode has its own tap node in the schematic, and the trim reference moved to ``ample_steer``.
     - ``drc`` and ``lvs`` of ``signoff/core.toml``, the layout fault ``tests/faults/core_strap.patch`` (caught by ``lvs``), and the mismatch rows of ``cal`` on the extracted core.
   * - 11
     - A configuration of kind analog without locked limits was thought to fail the lock check.
     - none
     - None needed. The lock check only notes such a configuration, so ``signoff/core.toml`` keeps its own corners and its one row.
     - The note printed by ``signoff run signoff/core.toml``.
   * - 12
     - The model's code is the search over the DC table of the same netlist, so ``model_code`` cannot see the gate lag or the edge charge on which ``longrun`` rests. At ss the full loop ended one code below the DC search.
     - medium
     - The cause of the shift at ss was found on transistors first (finding 14). The model must hold whatever settling remains as an equation, and the model bench prints its phase charge error against one pulse on transistors.
     - Row ``model_code`` at every corner, the project's rows ``model_phase_charge`` (the model's phase charge against one pulse on transistors) and ``model_sweep``, and row ``cal_loop_code`` for the transistor side. The model holds the integrating capacitance and the mirrors' recovery as equations (design notes, "Model"). At ss the transistors still end one code below the model, the cause is not found, and the row's 1 LSB holds it.
   * - 13
     - The CI budget counted 30 minutes where the benches cost about 250 core-minutes, and the first landed run took about an hour on eight cores.
     - medium
     - The longest benches start first, solver settings that move no figure were taken (KLU for the comparator offset run), and each bench's time is recorded in the design notes. The 30 minute aim is recorded as missed.
     - The bench times in the design notes, from the CI run of each landing.
   * - 14
     - The segments turned on at the start of calibration and the first window opened 2 us later, inside the mirrors' turn-on recovery, so the MSB decision at code 32 leaned about one LSB towards a strong source. A part with its balance at 33.4 shipped code 32.
     - high
     - The mirrors turn on while the controller waits for ``ref_ok``, so the first window opens on settled currents within the 60 us calibration time.
     - Row ``cal_loop_code``: the calibration part of the full loop at fixed kit mismatch seeds whose balance lies just above 32, against the code that the same run's DC currents give.

Listed runs
-----------

The first review asked for the runs below, outside CI. ``make listed`` makes them with ``signoff sim`` on the
extracted core and prints their figures. The calibration runs use the calibration part of the full loop
(``benches/cal_loop.sp``) and the others the full loop (``benches/sim.sp``), with the parameters named. In the
supply-order runs the delayed supply ramps from 10 to 20 us and ``rst_n`` is released at 20 us, the end of the
ramp. The code that the DC currents give is 33 at ss and 32 at ff and tt.

.. list-table::
   :header-rows: 1
   :widths: 8 30 40 22

   * - Finding
     - Run
     - Result
     - Verdict
   * - 2
     - Both supplies together, ``rst_n`` 30 us after the ramp, ss and ff
     - Code 33 at ss and 32 at ff, calibration 54.5 us
     - holds
   * - 2
     - VDD first, ``rst_n`` at the ramp end, ss and ff
     - Code 33 at ss and 32 at ff, calibration 54.5 us
     - holds
   * - 2
     - VCCD first, ``rst_n`` at the ramp end, ss
     - Code 48 before the trim gate precharge, because the trim diode's gate was still slewing (design notes, "Trim gate slewing after VDD"). Code 33 with it.
     - failed, mended
   * - 2
     - VCCD first, ``rst_n`` at the ramp end, ff
     - Code 32 before the precharge and with it
     - holds
   * - 4
     - Phase charge against the settled current times the width, ``pw`` 50, tt
     - 0.42 pC in the cathodic and 1.48 pC in the anodic phase, against 6.25 nC a phase
     - holds
   * - 4
     - The same at ``pw`` 5, tt
     - 0.69 pC and 0.62 pC, against 625 pC a phase (0.11 % and 0.10 %)
     - holds
   * - 6
     - Balance 0.44 LSB above code 34 (kit mismatch seed 32), tt
     - Code 34, the code of the same run's DC currents, with 0.108 %FS left between source and sink at that code
     - holds
   * - 8
     - ``pd`` from 100 us to 109.2 us and ``stim`` at 110 us, ss
     - The pulse asked for at 110 us was not started, because ``busy`` stays high for 10 cycles of ``ref_ok`` after wake-up. The next pulse, at 250 us, had 0.07 pC and 1.79 pC of edge charge against 5.6 nC a phase. The trim code 33 was kept through power-down.
     - holds

Every supply-order run was repeated with the precharge in place and gave the codes above. The phase-charge,
balance and power-down runs were made with it, and all of them before the trim copy was widened from 1.67 to
1.70 um, which lowers every balance above code 32 by about 0.6 of a code.

Cases found on the signed-off design
------------------------------------

These were found after the specification first signed off, and are numbered on from the cases of the first
circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C3
     - CI took 101 minutes on a clean clone and 110 minutes at a landing, against a stop at 120 minutes. On a slower machine the same commit had every full-loop run, the model bench at each corner and the long run pass their time-outs, eight rows in error and no full-loop figure, and ``.ci/run`` took 150 minutes. The sign-off held only on a machine as fast as the one where it was built.
     - high
     - The model bench prints the long train's offset from the parameters it has already made, and the long run is no longer a CI bench. The model fault is caught by the project's row ``model_code_typical`` at tt alone, so it reruns one model bench. The locked rows list the longest benches first. Solver settings that move no figure cut the calibration sweep, the offset ramp, the full loop, the calibration loop, the model's block decks, the settling and start-up decks and the power-down run; the overhead run starts its clock three cycles before the reset release and runs 20-cycle phases with a 3-cycle gap, and the calibration-loop row runs its two seeds side by side. Each bench's ``minutes`` is at least twice its longest run under a full CI load.
     - The clean-clone CI run of 64251e7 (41.6 minutes, against the aim of 30, which ``signoff/pending`` lists as missed) and each bench's time and each row's figures against the run before the cuts in the design notes ("Sign-off run time").
   * - C4
     - The faster calibration sweep, started from nodesets at ``reltol`` 1e-6, missed its tolerance at some codes of 9 of the 30 samples at ss, fell back to gmin stepping and ended on false solutions (-3.43 mA, or a positive 105.7 uA without device bypass, where the cold sweep gives 118.96 uA; ss sample 3 of the CI run of 1007845, extracted core). That run had six rows in error.
     - high
     - The sweep runs at ``reltol`` 1e-5, where no code of 14 samples at three corners stepped and every current equalled the cold sweep's to 1 nA. A sweep in whose log any code shows stepping is solved again from cold at every code (one sample of the 90 in CI).
     - The calibration rows at every corner in the CI run of 64251e7 (one sample's sweep was solved again from cold there), and ``tests/test_cal.py`` (a stepped sweep with a false current is replaced by the cold one; one that did not step is kept).
   * - C5
     - The model bench's calibration loop on transistors ran at the typical supplies at every corner. Its deck placed the loop bench after the corner's header, and the bench's own ``.param vdd=3.3 vccd=1.8`` line then overrode the corner's supplies, because ngspice keeps the last definition. Row ``model_code`` at ss and ff compared the model at the corner's supplies with transistors at 3.3 V and 1.8 V, and the design note on a code one below the DC search at ss described this fault.
     - high
     - Every deck that a command bench composes ends its header with the corner's ``vdd``, ``vccd`` and temperature, and each transistor run echoes the values in force from the simulator. The calibration, calibration-loop, model and long-run benches print ``run_vdd``, ``run_vccd`` and ``run_temp`` and fail when a run is more than 10 mV or 0.01 C off its corner.
     - ``tests/test_corner.py`` (each command bench's decks composed for ss and run in ngspice, values in force checked, and a deck that overrides them fails), the ``runs_at_corner`` figures of those benches and row ``model_code`` at every corner in the clean-clone CI run that the design notes name ("Sign-off run time").
   * - C6
     - The trim step's row divides by the specification's 125 uA, so its figure follows the full-scale current over the corners (0.2190 and 0.2829 %FS at ss and ff without mismatch, extracted core of 2680d28), and the mismatch samples spread about 5% either side of that. The worst sample at ss lay 0.002 %FS inside the limit (CI run of 64251e7, extracted core).
     - medium
     - The trim reference's NMOS copy (``MTA0`` and ``MTA1``) runs at the kit's longest gate, which cuts its share of the step spread and, because the kit shifts a long device's threshold less at the corners, narrows the step's corner spread. Its PMOS diode, its trim copy and the cascode replica are each two L = 20 um devices in series, and the copy and the diode carry four times the current. The step's sigma fell by about a quarter, not by half, and the worst samples of seeds 1 to 60 lie 4.0% (ss) and 3.8% (ff) inside the limits (cal bench at e6f91d2, extracted core). The sources of the remaining spread are in the design notes ("Trim step spread").
     - Row ``trim_step`` on the 30 CI seeds at every corner (the clean-clone CI run that the design notes name, "Sign-off run time") and the recorded run of seeds 1 to 60 at every corner in the design notes ("Trim step spread").
   * - C7
     - Each pulse left about 2.6 pC of anodic charge on the electrode (model bench at 2680d28, parameters from the extracted core), most of the gap between the model's electrode offset (21.7 mV at tt in the CI run of 64251e7) and its 20 mV stretch limit. The source segments' cascode gates fell from VDD onto ``src_bias`` as the segments turned on and lifted it by 240 mV, which its 1 uA replica had not recovered when the anodic phase started.
     - medium
     - A PMOS on ``src_bias`` for each 5 units of a source segment, driven by the segment's ``src_enb``, hands back the cascode gates' charge as the segment turns on. The net charge fell to 0.7 to 0.8 pC at every corner (model bench at 915e050, extracted core), with the switch and its on-resistance unchanged.
     - Project row ``edge_charge`` (within 1 pC a pulse at every corner, in the clean-clone CI run that the design notes name, "Sign-off run time"). The stretch row ``electrode_offset`` was met at tt and ss in that run and missed at ff, where the balance lies half a code from the model's code, and ``signoff/pending`` lists it.
   * - C8
     - With an interphase gap of 2 the sink turned off one cycle before the anodic phase, while the source settled, and the disturbed reference cost that phase about 10 pC (1.7 %FS of a ``pw`` 5 phase, a pulse deck at tt on the schematic core). The model missed that pulse by 10.7 to 11.8 pC (CI run of 64251e7, model against the extracted core).
     - medium
     - Every ``ipg`` below 3 runs as 3, so the sink turns off as the source turns on, two cycles before the anodic phase. The synthesised controller follows its RTL through such a pulse in ngspice at every corner once its bench has breakpoints up to 1.8 ns after each clock edge.
     - Logic bench cases for ``ipg`` 0, 1 and 2 (a 3-cycle gap, the enable order and the whole anodic charge), ``make gl-compare`` at tt, ss and ff (recorded in the design notes, "Short interphase gap") and the model bench's ``short_gap_charge_error_pc`` (the clean-clone CI run that the design notes name, "Sign-off run time").
   * - C9
     - The untrimmed mismatch sigma of the extracted core was 40% above the schematic's at the same seeds (0.851 %FS in the CI run of 64251e7 against 0.608 %FS from ``signoff sim`` on the schematic core, seeds 1 to 30 at tt), which read as a fault of the layout. The kit draws its mismatch in the device order of the flattened netlist, so the same seed gives the two views different draws, and only their statistics compare.
     - low
     - The expected sigma of each contributor is computed from the kit's mismatch parameters by the area law, and ``make sigma-views`` runs 100 samples of each view.
     - The hand figures and the 100-sample run in the design notes ("Untrimmed sigma of the two views").
   * - C10
     - Row ``cal_loop_code`` held 0 LSB at kit seeds 7 and 8, fixed in the configuration for their balances just above code 32 on one netlist. Any change of device count or order in the reference, the core or the steering draws every sample again, so the same seeds then test other balances.
     - medium
     - The calibration-loop bench picks its two seeds from a fixed list of 12 by their DC balance on the netlist that it simulates. It takes the two lowest balances above 32.7, which keeps the rounding step 0.2 LSB clear of its half code, and prints them.
     - Row ``cal_loop_code`` with its picks and balances (the clean-clone CI run that the design notes name, "Sign-off run time") and ``tests/test_cal_loop.py`` (the pick takes the lowest balances above the floor, and a list with fewer than two fails).
