Model of the stimulator
=======================

``model/ample_model.sv`` is a real-valued model of the analog part around the unchanged
``ample_ctrl`` RTL (instance ``control``), so the model runs the controller's own search and
sequencer. It runs in Icarus (``iverilog -g2012``) with the kit's cell Verilog, because the RTL
instances the kit clock gate. Its equations live in the package ``ample_equations`` in the same
file, and the long pulse train steps the electrode with the same functions.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``, ``rst_n``, ``pd``, ``stim``, ``amp[3:0]``, ``pw[7:0]``, ``ipg[7:0]``, ``ref_ok``
     - input
     - As on the stimulator. ``ref_ok`` stands in for the reference's own signal
   * - ``cal_done``, ``busy``, ``trim[5:0]``
     - output
     - From the controller
   * - ``elec_current``
     - output, real
     - Current into the electrode in A, positive in the anodic (source) phase
   * - ``elec_voltage``
     - output, real
     - Voltage on the 100 nF against VMID, in V

Equations
---------

The model acts on events: any change of ``trim``, the enables, ``int_rst``, ``connect``,
``strobe``, ``pd_a`` or ``clk``. At each event every state is carried from the last event with the
inputs held since then, in closed form, and no state is stepped on a fixed grid.

The source current at amplitude 15 follows ``source_current[trim]`` through a first-order lag of
``gate_tau`` (the PMOS mirror gate), and falls towards zero while ``pd_a`` is high. The sink current
is ``sink_current``. Each is scaled by its four-bit enable over 15, which is how the segments 1, 2, 4
and 8 add up.

While ``int_rst`` is high the integrator is held at VMID. When the reset opens outside a phase, the
integrator starts at ``window_charge`` over ``integrator_capacitance`` and then gathers the net
current (source less sink) over ``integrator_capacitance``. While both mirrors are on, the net
current also carries a drift of ``drift_current`` at the release of ``rst_n``, decaying with
``drift_tau``. On the rising edge of ``strobe`` the comparator output becomes high when the
integrator exceeds ``comp_offset``.

While ``connect`` is high the enabled current flows into the electrode, 1 kOhm in series with
100 nF that is shunted by 10 MOhm to VMID. The voltage on the 100 nF is integrated exactly, with the
lagging part of the source current as its own exponential term. The series resistor does not enter,
because the stimulator is a current source. When a phase ends, its edge charge is added to the
electrode (``edge_charge_sink`` after a phase with the sink on, ``edge_charge_source`` otherwise).

Parameters
----------

Every parameter is a module variable, which a bench may set hierarchically or read from a file
with ``load_parameters``. The file holds lines of ``name value`` in SI units. All 64 source
currents must be given, and an unknown name stops the run. The defaults give an ideal stimulator
that balances at code 32.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Made from
   * - ``source_current[0..63]``, ``sink_current``
     - A
     - DC sweep of the reference, core and steering at every code, each mirror alone (as in ``cal``)
   * - ``comp_offset``
     - V
     - The comparator against a slow ramp, strobed every cycle (as in ``cal``)
   * - ``gate_tau``
     - s
     - Code step 32 to 33 into a held electrode: charge missing behind the step over its size
   * - ``integrator_capacitance``, ``window_charge``
     - F, C
     - Two 4 us windows with the reset timing of calibration, at codes 28 and 36 held, fitted to the
       DC net charge over a capacitance plus a fixed charge
   * - ``drift_current``, ``drift_tau``
     - A, s
     - Net current of both mirrors at code 32 into a held electrode after a 10 us supply ramp, with
       the mirrors turned on 2.5 us after a release at 40 us as in the loop, against its DC value
   * - ``edge_charge_sink``, ``edge_charge_source``
     - C
     - Each phase of a pulse at code 32, amplitude 15, ``pw`` 50 and ``ipg`` 10, less its DC current
       times its width

Benches
-------

``benches/model_parameters.py`` makes the parameters at the bench's corner through the sign-off
command's model header and netlist, without mismatch, and both benches use it. ``make model
CORNER=ss`` and ``make longrun CORNER=ss`` run one bench at one corner through ``signoff sim``. CI
runs the ``model`` bench at every corner, and it steps the long train with the parameters that it has
made (``offset_mv``, row ``electrode_offset``). The ``longrun`` bench runs the long train alone,
remaking the parameters, and no row uses it.

The ``model`` bench runs the model's calibration, then the calibration part of the full loop on
transistors (``ample_analog`` with the co-simulated controller until ``cal_done``, as ``cal_loop``
does), and prints both codes and their difference. It runs the model's pulses at code 32 against
the transistor pulses, and it sweeps the balance of an ideal linear table from code 8 to 56 in steps
of 0.05 LSB with the measured gate time constant and offset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``model_code``, ``transistor_code``, ``code_error_lsb``
     - Final codes and their absolute difference (row ``model_code``)
   * - ``phase_charge_error_pc``
     - Worst phase charge difference, model against transistors, of the pulses at ``pw`` 50 and
       ``pw`` 5 with ``ipg`` 10 (row ``model_phase_charge``)
   * - ``short_gap_charge_error_pc``
     - The same for a pulse at ``pw`` 5 and ``ipg`` 2, which the controller runs as 3
   * - ``edge_charge_sink_pc``, ``edge_charge_source_pc``, ``edge_charge_pc``
     - Charge of each phase of the pulse at ``pw`` 50 beyond its DC current times its width, anodic
       positive, and their signed sum
   * - ``sweep_worst_lsb``
     - Worst distance of the final code from the swept balance (row ``model_sweep``)
   * - ``strobe_error_lsb``, ``strobes_compared``
     - Worst integrator difference at a strobe, in LSB of integrator swing, over the strobes before
       the first differing decision at which both integrators lie within 1 V of VMID
   * - ``offset_mv``, ``offset_codeN_mv``
     - The long train's worst electrode offset over the model's code and its neighbours (row
       ``electrode_offset``), and the offset at each of those codes
   * - ``run_minutes``
     - The bench's own run time

The long train calibrates the model, times one pulse of the model at amplitude 15, ``pw`` 50
and ``ipg`` 10, and then steps 10,000 such pulses at 100 Hz from one phase edge to the next at the
model's code and at each neighbour inside the trim range. ``offset_mv`` is the worst voltage on the
100 nF after the last pulse.

Results
-------

The model bench at each corner in the CI run of 671e6d9 (extracted core with capacitance, the other
cells from their schematics, no mismatch), with eight runs on the machine, so the times are under load.
The model's phase charge and block parameters carry about 0.1 pC of solver tolerance (design notes,
"Model bench run time").

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Model's code
     - 32
     - 32
     - 32
   * - Transistors' code
     - 32
     - 32
     - 32
   * - Balance of the DC currents
     - 32.09
     - 31.83
     - 32.49
   * - Supplies and temperature of the transistor runs
     - 3.3 V, 1.8 V, 27 C
     - 3.0 V, 1.62 V, 0 C
     - 3.6 V, 1.98 V, 70 C
   * - Worst strobe difference before the first differing decision, LSB
     - 0.34
     - 1.03
     - 0.31
   * - Strobes compared
     - 5
     - 6
     - 5
   * - Phase charge error, pC
     - 1.74
     - 1.70
     - 1.84
   * - Phase charge error at ``ipg`` 2, run as 3, pC
     - 1.78
     - 1.70
     - 2.03
   * - Net edge charge of a pulse, pC
     - 0.56
     - 0.41
     - 0.61
   * - Worst final code against the swept balance, LSB
     - 0.50
     - 0.50
     - 0.50
   * - Gate time constant, ns
     - 474
     - 485
     - 461
   * - Integrating capacitance, pF
     - 9.52
     - 10.39
     - 8.76
   * - Window charge, fC
     - 23
     - 56
     - 50
   * - Drift at the release, uA, and its time constant, us
     - 2.32, 3.80
     - 2.40, 3.71
     - 1.46, 4.74
   * - Electrode offset at the model's code, mV
     - -0.5
     - 3.1
     - -7.2
   * - Worst electrode offset over the code and its neighbours, mV
     - 15.9
     - 17.2
     - 24.3
   * - ``model`` bench time with the long train, minutes
     - 7.7
     - 8.2
     - 8.2

The worst offset falls on the neighbour one code below the model's code at ff, where one code is
about 17 mV and the balance lies 0.49 of a code above it, so the stretch row ``electrode_offset`` is
missed there. At tt and ss the balance lies within 0.17 of a code. At ss the third strobe, with the
model's integrator at -0.85 V, falls within 1 V of VMID and is compared, and its difference of 13%
sets the strobe figure there.

Dynamic effects found on transistors
------------------------------------

The first model held only the DC table, the gate lag and the edge charge. Against the calibration on
transistors it integrated twice the voltage at every strobe but the first. With both mirrors on, the
integrator node behaves as 8.7 to 10.5 pF, because the mirror outputs add about 2.6 pF to the 5 pF
capacitor and the 1 pF comparator filter (at tt, 7.1 pF with both mirrors off). This scales the
integrator but moves no decision, except against the comparator offset.

The mirrors still recover for a few microseconds after they turn on during the ``ref_ok`` wait. At
code 32 the net current after the supply ramp exceeds its DC value by about 190 nA 7.5 us after the
mirrors turn on and decays with a time constant of 3.7 to 4.7 us (table above), which leaves about 0.2 LSB of charge
in the first window. The model holds it as a drift that decays from the release of ``rst_n``.

Until 6bc5d1d the loop on transistors in this bench ran at 3.3 V and 1.8 V at every corner, because
the loop deck's own supply line followed the corner's header, and at ss it ended one code below the
model. Every transistor run of the bench now runs at its corner's supplies and temperature and
prints them (design notes, "Supplies of the model bench's loop"), and the transistors end on the
model's code at every corner.

``strobe_error_lsb`` is in LSB of integrator swing on the measured integrating capacitance. Its worst
strobe is the first within 1 V of VMID, where the integrator on transistors lies 8 to 13% nearer
VMID than the model's. The 0.17 LSB that earlier results gave at tt was the same voltage in LSB on the
nominal 5 pF (design notes, "Model bench run time").

With a gap of 2 the sink turned off one cycle before the source phase, and the switching disturbed
the shared reference, so the source entered the electrode about 15% low and recovered over about
2 us. The phase lost about 10 pC, 1.7 %FS of a ``pw`` 5 phase (tt, schematic core). The model does
not hold this effect and missed that pulse by 10.7 to 11.8 pC on the extracted core (table above). The controller now runs every gap below 3 as 3, so the sink turns off as the source turns
on, two cycles before the source phase. At tt the model then misses the ``ipg`` 2 pulse by 1.72 pC,
the same as the pulses at ``ipg`` 10 (``signoff sim signoff/ample.toml model --corner tt -j 1``,
extracted core, commit 06019e7), and the anodic phase on transistors carries its settled current
times its width less 0.96 pC (design notes, "Short interphase gap").

Planted fault
-------------

``tests/faults/trim_shifter_input.patch`` feeds the level shifter of trim bit 3 from ``trim2``, a
line of ``ample_analog`` copied from the one above with its input left unedited. The currents of
the output core at each code stay as they are, because the current deck drives the core's switches
directly, but in every deck through ``ample_analog`` bit 3 follows bit 2. The window deck then holds
codes 28 and 44 where the model reads 28 and 36, and the fit gives half the integrating capacitance
and a window charge that moves the model's balance down by about two codes. The full loop on
transistors meets another transfer, in which codes 40 to 43 carry the current of 32 to 35. On a
patched copy (``signoff sim signoff/ample.toml model``, extracted core) the model ended on code 30
at tt and at ss, and the transistors on 32 at tt (balance 31.79, error 2 LSB) and on 40 at ss
(balance 32.70, error 10 LSB), so row ``model_code`` misses at both corners. Row ``model_sweep``
missed as well (2.15 and 2.8 LSB). The sign-off runs it as a ``[[fault]]`` of the project's row
``model_code_typical``, the same figure and limit as ``model_code`` at tt alone, so that the fault
reruns one model bench.

Three earlier candidates were not caught and are kept in the design notes ("Planted model fault"):
a reset PMOS with its gate on ``int_rst`` stopped the bench at its window deck, so the row got no
value; a reset switch with W and L swapped moved the transistors' code by one code at ff only,
because the search approaches these balances from one side; and the trim dump diode with its gate
on vss moved the model's gate time constant with the transistors and left both codes at 32.
