AMPLE datasheet
===============

AMPLE is a charge-balanced biphasic current stimulator IP for SKY130. It
drives one electrode with a cathodic phase and then an anodic phase of up to
125 uA in 16 amplitude steps. At every release of ``rst_n`` it calibrates its
PMOS source against its NMOS sink, so that the two phases carry the same
charge within 0.5 % of full scale over process, supply, temperature and device
mismatch. The analog part runs on a 3.0 to 3.6 V supply from g5v0d10v5 devices,
res_high_po resistors and cap_mim_m3_1 capacitors. The controller is
sky130_fd_sc_hd logic on a 1.8 V supply with a 1 MHz clock.

Block diagram
-------------

::

               vbg                      vdd                               vmid
                |                        |                                  |
      +---------v---------+   iref   +---v----------------------------+     |
      | ample_ref         |--------->| ample_core                     |     |
      |  ample_bias       |  5 uA    |  sink mirror  x25, 4 segments  | out |
      |  ample_erramp     |          |  trim DAC 6 bit -> source copy |--+--+---> elec
      |  ample_iref       |          |  source mirror x25, 4 segments |  |  connect
      +---------+---------+          +---------------^----------------+  |
                | ref_ok                             | snk_en src_en     |
                |                                    | trim connect      |
                |                     +--------------+----+   +----------v--------+
                |                     | ample_lshift x18  |   | ample_comp        |
                |                     | VCCD -> VDD       |   | 5 pF, StrongARM,  |
                |                     +--------------^----+   | SR latch          |
                |                                    |        +----------+--------+
                |                      +-------------+----------+        | comp
                +--------------------->| ample_ctrl (VCCD)      |<-------+
                                       | SAR search, sequencer, |
     clk rst_n pd stim amp pw ipg ---->| clock gate             |----> cal_done busy trim
                                       +------------------------+

A 5 uA reference current (1.25 V across 250 kOhm of res_high_po, held by a
two-stage Miller error amplifier) is mirrored by 25 into an NMOS sink with four
binary segments. A fixed NMOS copy of 92 % of the reference plus a six-bit trim
DAC of 0.25 % steps feeds a PMOS diode, which a PMOS mirror multiplies by 25
with the same four segments. During calibration both mirrors drive a 5 pF
capacitor together, and a StrongARM comparator reads the sign of the net
charge after 4 us for each decision of a successive-approximation search.

Ports
-----

=================  =========  ======  ====================================================
Port               Direction  Domain  Description
=================  =========  ======  ====================================================
``vdd``            supply             Analog supply, 3.0 to 3.6 V
``vccd``           supply             Logic supply, 1.8 V
``vss``            supply             Ground
``vbg``            input      analog  1.25 V reference
``vmid``           input      analog  VDD/2. Electrode return, integrator reset level and
                                      sink for the settling currents (125 uA for 2 us
                                      before each phase)
``elec``           output     analog  Electrode
``clk``            input      1.8 V   1 MHz clock
``rst_n``          input      1.8 V   Active-low reset. Calibration starts at its release
``pd``             input      1.8 V   Power-down
``stim``           input      1.8 V   A rising edge starts one biphasic pulse
``amp[3:0]``       input      1.8 V   Amplitude, 8.333 uA a step, 125 uA at 15
``pw[7:0]``        input      1.8 V   Phase width in clock cycles
``ipg[7:0]``       input      1.8 V   Interphase gap in clock cycles, 3 at least
``cal_done``       output     1.8 V   Calibration finished
``busy``           output     1.8 V   A calibration, a pulse or a wake-up is in progress
``trim[5:0]``      output     1.8 V   Trim code, for test
=================  =========  ======  ====================================================

Operating conditions
--------------------

==========================  ==========================================  ===========
Parameter                   Condition                                   Value
==========================  ==========================================  ===========
Analog supply ``vdd``                                                   3.0 to 3.6 V
Logic supply ``vccd``       corners ss, tt, ff                          1.62, 1.8, 1.98 V
Temperature                                                             0 to 70 C
Clock                                                                   1 MHz
``vbg``                                                                 1.25 V
``vmid``                                                                VDD/2
Electrode load              returned to ``vmid``                        1 kOhm in series with
                                                                        100 nF, shunted by
                                                                        10 MOhm
Reset release               after both supplies are in range            30 us at least
Supply order                                                            either first
==========================  ==========================================  ===========

The sign-off corners are tt (3.3 V, 27 C, VCCD 1.8 V), ss (3.0 V, 0 C, high
resistance and capacitance, VCCD 1.62 V) and ff (3.6 V, 70 C, low resistance
and capacitance, VCCD 1.98 V).

Calibration sequence
--------------------

The controller starts when ``rst_n`` is high, ``pd`` is low and ``ref_ok``
(the reference's own current check) has been high for 10 cycles. Source and
sink are both on at full scale from the start of that wait, so the mirrors
have settled before the first window. Six SAR bits and one rounding step
follow, six cycles each.

================  ==============================================================
Cycle of a step   Action
================  ==============================================================
1                 Falling edge: the decision is captured, the next trial code is
                  applied and the integrator reset closes
2                 Reset closed, both currents settle into VMID for 1.5 us
3 to 6            Reset open, the net current integrates for 4 us. The rising
                  edge that ends cycle 6 strobes the comparator
================  ==============================================================

The rounding step runs at codes c, c + 1, c + 1 and c for one cycle each, so
the lag of the PMOS gate cancels to first order, and it is skipped at c = 63.
The integrator node behaves as 8.7 to 10.5 pF over the corners (the 5 pF
capacitor, the comparator's input filter and the mirror outputs), so one LSB of
mismatch gives about 130 mV in a 4 us window at tt. Calibration ends 54.5 us
after the release of ``rst_n`` (row ``cal_time``), when ``cal_done`` rises and
``busy`` falls.

Stimulation sequence
--------------------

A rising ``stim`` starts one pulse with ``amp``, ``pw`` and ``ipg`` held from
its start. The table counts clock cycles from the rising edge on which the
controller leaves its ready state, two to three cycles after ``stim`` rises.

========================  ====================  ======================================================
Interval                  Length (cycles)       State of the output
========================  ====================  ======================================================
Sink settling             2                     Sink on into VMID, electrode switch open
Cathodic phase            ``pw``                Electrode switch closed, sink current out of ``elec``
Gap                       ``ipg`` (3 at least)  Switch open, sink off after one cycle, source on for
                                                the last two cycles into VMID
Anodic phase              ``pw``                Electrode switch closed, source current into ``elec``
Tail                      1                     Switch open, source off, ``busy`` falls
========================  ====================  ======================================================

``stim`` is ignored while ``busy`` is high or before ``cal_done``, and a
``pw`` of zero starts no pulse. An ``ipg`` below 3 runs as 3, because with a
gap of 2 the sink would turn off while the source settles, and the disturbed
reference would cost the anodic phase about 10 pC. ``pd`` is synchronised and acted on only
between pulses, so a pulse in progress completes. A ``pd`` during calibration
aborts it, and calibration runs again once ``pd`` is low and ``ref_ok`` has
been high for 10 cycles. After ``pd`` falls, ``busy`` stays high until
``ref_ok`` has been high for 10 cycles. In power-down the bias, the mirrors,
the comparator and the controller clock stop, and the trim code of a completed
calibration is kept.

Electrical characteristics
--------------------------

Every row of the specification is a row of ``signoff run
signoff/ample.toml``. The figures below come from the CI run named under each
table. A figure from the extracted core comes from a bench that holds the core
as Magic extracted it (capacitance only) with every other analog block as its
schematic, junction areas and estimated wire loads, and the controller
co-simulated in Icarus or, where logic current counts, as its synthesised
netlist on the kit's cell SPICE. Typical is tt, and minimum and maximum are
taken over tt, ss and ff. A mismatch figure draws the kit's mismatch at 30
fixed seeds at each corner, and its sigma is one standard deviation of those
30 samples.

.. table made by scripts/datasheet_table.py from a sign-off run's figures

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Statistic
     - Source
     - Status
   * - ``overhead``: Supply current beyond the electrode current, both supplies
     - at most 30
     - 23.78
     - 23.78
     - 23.78
     - uA
     - tt
     - no mismatch
     - extracted core
     - met
   * - ``loop_typical``: Source-sink mismatch after calibration, full loop, typical
     - at most 0.5
     - 0.0145
     - 0.0145
     - 0.0145
     - %FS
     - tt
     - no mismatch
     - extracted core
     - met
   * - ``amplitude_typical``: Full-scale sink current, full loop, typical
     - at least 118.75, at most 131.25
     - 125.1
     - 125.1
     - 125.1
     - uA
     - tt
     - no mismatch
     - extracted core
     - met
   * - ``mismatch_loop``: Source-sink mismatch after calibration, full loop
     - at most 0.5
     - 0.0145
     - 0.0145
     - 0.1222
     - %FS
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met
   * - ``amplitude``: Full-scale sink current, full loop
     - at least 93.75, at most 156.25
     - 112.2
     - 125.1
     - 142.2
     - uA
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met
   * - ``cal_time``: Calibration time from reset release, 1 MHz clock
     - at most 60
     - 54.5
     - 54.5
     - 54.5
     - us
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met
   * - ``residual_loop``: Residual after trim, full loop
     - at most 0.2 (stretch)
     - 0.0145
     - 0.0145
     - 0.1222
     - %FS
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met (stretch)
   * - ``model_code``: Model's final trim code against the transistors' code
     - at most 1
     - 0
     - 0
     - 0
     - LSB
     - tt, ss, ff
     - no mismatch
     - model against the extracted core
     - met
   * - ``electrode_offset``: Electrode offset after 10,000 pulses at 100 Hz without shorting, model
     - at most 20 (stretch)
     - 15.89
     - 15.89
     - 24.28
     - mV
     - tt, ss, ff
     - no mismatch
     - model, parameters from the extracted core
     - missed (stretch)
   * - ``powerdown``: Power-down current, both supplies
     - at most 100
     - 39.67
     -
     - 39.67
     - nA
     - ff
     - no mismatch
     - extracted core
     - met
   * - ``settle_sink``: Sink current to 95% of final value from the phase start
     - at most 3
     - 0.02013
     - 0.02288
     - 0.02372
     - us
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met
   * - ``settle_source``: Source current to 95% of final value from the phase start
     - at most 3
     - 0.0134
     - 0.01459
     - 0.01459
     - us
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met
   * - ``phase_margin``: Error-amplifier loop phase margin
     - at least 55
     - 69.33
     - 71.71
     - 73.09
     - deg
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met
   * - ``startup_fast``: Reference current within 1% of final, after the end of a 10 us supply ramp
     - at most 20
     - 0.085
     - 1.495
     - 2.895
     - us
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met
   * - ``startup_slow``: Reference current within 1% of final, after the end of a 1 ms supply ramp
     - at most 20
     - 0
     - 0
     - 0
     - us
     - tt, ss, ff
     - no mismatch
     - extracted core
     - met
   * - ``compliance_sink``: Sink current change, electrode node 0.8 V to VDD - 0.8 V, VDD 3.0 V
     - at most 2
     - 0.2945
     - 0.3349
     - 0.3721
     - %
     - tt, ss, ff
     - at vdd 3, typical is the tt mean
     - extracted core
     - met
   * - ``compliance_source``: Source current change, electrode node 0.8 V to VDD - 0.8 V, VDD 3.0 V
     - at most 2
     - 0.128
     - 0.156
     - 0.3498
     - %
     - tt, ss, ff
     - at vdd 3, typical is the tt mean
     - extracted core
     - met
   * - ``mismatch_samples``: Source-sink mismatch after trim, every mismatch sample
     - at most 0.5
     - 0
     - 0.07493
     - 0.1344
     - %FS
     - tt, ss, ff
     - 30 samples a corner, typical is the tt mean
     - extracted core
     - met
   * - ``residual_samples``: Residual after trim, every mismatch sample
     - at most 0.2 (stretch)
     - 0
     - 0.07493
     - 0.1344
     - %FS
     - tt, ss, ff
     - 30 samples a corner, typical is the tt mean
     - extracted core
     - met (stretch)
   * - ``trim_monotonic``: Smallest trim step; a step under 0.1 LSB counts as a missing code
     - at least 0.1
     - 0.7264
     - 0.9199
     - 1.085
     - LSB
     - tt, ss, ff
     - 30 samples a corner, typical is the tt mean
     - extracted core
     - met
   * - ``trim_step``: Mean trim step over the 63 steps (nominal 0.25 %FS, 16 %FS over 64 codes)
     - at least 0.2, at most 0.3
     - 0.2143
     - 0.2449
     - 0.2786
     - %FS
     - tt, ss, ff
     - 30 samples a corner, typical is the tt mean
     - extracted core
     - met
   * - ``trim_reach``: Smaller of the trim's reach up and down from the mid code
     - at least 6
     - 6.618
     - 7.586
     - 8.634
     - %FS
     - tt, ss, ff
     - 30 samples a corner, typical is the tt mean
     - extracted core
     - met
   * - ``untrimmed_mean``: Untrimmed source-sink mismatch at the mid code, mean
     - at least -6, at most 6
     - -0.3457
     - -0.2421
     - -0.1817
     - %FS
     - tt, ss, ff
     - mean of 30 samples
     - extracted core
     - met
   * - ``untrimmed_sigma``: Untrimmed source-sink mismatch at the mid code, sigma
     - at most 1.5
     - 0.7955
     - 0.8043
     - 0.8043
     - %FS
     - tt, ss, ff
     - 1-sigma of 30 samples
     - extracted core
     - met
   * - ``logic_bench``: Failures of the self-checking bench around the model
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - no mismatch
     - RTL in Icarus
     - met
   * - ``logic_reset``: Output bits unknown after reset, Icarus
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - no mismatch
     - RTL in Icarus
     - met
   * - ``flow_setup``: Worst setup slack, slow and fast corners, 5% derate
     - at least 0
     - 295.7
     - 295.7
     - 295.7
     - ns
     - tt
     - no mismatch
     - routed controller
     - met
   * - ``flow_hold``: Worst hold slack, slow and fast corners, 5% derate
     - at least 0
     - 0.1514
     - 0.1514
     - 0.1514
     - ns
     - tt
     - no mismatch
     - routed controller
     - met
   * - ``flow_route``: Violations after detailed routing
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - no mismatch
     - routed controller
     - met
   * - ``cal_loop_code``: Calibrated code of the loop on transistors against the code of the same run's DC currents, at mismatch seeds with the balance just above code 32 (project row)
     - at most 0
     - 0
     - 0
     - 0
     - LSB
     - tt
     - at loop_pick 1, 2, typical is the tt mean
     - extracted core
     - met
   * - ``model_code_typical``: Model's final trim code against the transistors' code, typical corner (project row)
     - at most 1
     - 0
     - 0
     - 0
     - LSB
     - tt
     - no mismatch
     - model against the extracted core
     - met
   * - ``model_phase_charge``: Model's phase charge against a pulse on transistors at code 32, worst phase of a pulse at pw 50 and one at pw 5, both with ipg 10 (project row)
     - at most 5
     - 1.696
     - 1.741
     - 1.844
     - pC
     - tt, ss, ff
     - no mismatch
     - model against the extracted core
     - met
   * - ``edge_charge``: Net charge of a pw 50 pulse at code 32 beyond its settled currents times its phase widths (project row)
     - at least -1, at most 1
     - 0.4102
     - 0.5596
     - 0.6138
     - pC
     - tt, ss, ff
     - no mismatch
     - model against the extracted core
     - met
   * - ``model_sweep``: Final code of the model's search against the balance, swept from code 8 to 56 in steps of 0.05 LSB with the measured gate time constant (project row)
     - at most 0.6
     - 0.5
     - 0.5
     - 0.5
     - LSB
     - tt, ss, ff
     - no mismatch
     - model against the extracted core
     - met

Run: CI run of 671e6d9, verdict SIGNOFF PASS.

.. end of the table

Notes on the table:

- ``sim.mismatch_pct`` is the charge difference of the two phases through
  ``elec`` over the full-scale phase charge, worst of two pulses.
- ``compliance`` is the largest change of the full-scale current as the
  electrode node sweeps from 0.8 V to VDD - 0.8 V at VDD 3.0 V, against its
  value at VDD/2. The figure includes the recovery of the mirror at the start
  of the sweep, which is larger than the slope of the curve.
- The trim covers the untrimmed spread at 7.80 sigma (the least reach less the
  largest mean untrimmed mismatch, over the largest sigma; extracted core, CI
  run of 671e6d9), against the 4 sigma that the specification asks for.

Model
-----

``model/ample_model.sv`` is a real-valued SystemVerilog model of the analog
part around the unchanged controller RTL, so the model runs the same search
and sequencer as the chip. Its parameters are made at each corner from block
simulations of the extracted core: the source current at every trim code, the
sink current, the comparator offset, the gate time constant of the PMOS
mirror, the integrating capacitance and window charge, the mirrors' recovery
after turn-on, and the edge charge of each phase. The model manual ("Model of
the stimulator") gives its equations. Row ``model_code`` compares its final
code with the calibration on transistors at each corner, and the same bench
steps it through 10,000 pulses at 100 Hz from one phase edge to the next.

Controller
----------

``ample_ctrl`` is synthesisable SystemVerilog on sky130_fd_sc_hd. A
self-checking testbench around the model (bench ``logic``, ``make logic``)
covers final codes over the whole trim range, pulse shapes with ``amp``,
``pw`` and ``ipg`` changed during a pulse, ``stim`` while busy and before
``cal_done``, ``pd`` at every cycle of a calibration and of a pulse,
``ref_ok`` falling and ``rst_n`` asserted in a phase. The controller goes
through the stock OpenROAD flow at 1 MHz with the slow and fast corners and a
5% derate (bench ``flow``, "Controller through the stock flow").

Logic leakage
-------------

The power-down row is judged in ngspice, with the controller as its
synthesised netlist on the kit's cell SPICE and ``clk`` running. At ff, 70 C
and VCCD 1.98 V the stimulator draws 39.67 nA in power-down (bench
``powerdown``, CI run of 671e6d9). Averaged over the same 10 us of the same
run's ``powerdown.dat``, 30.5 nA of it comes from VCCD and 9.1 nA from VDD.

The kit's Liberty gives a far higher leakage for the same logic. OpenSTA's
``report_power`` on the project's synthesised controller (76 flip-flops, the
netlist that the power benches simulate; ``make gl-leakage``, outside CI)
gives:

=====================  ============  ===============
Liberty                Leakage       Current at its
                       power         supply
=====================  ============  ===============
tt_025C_1v80           1.75 nW       0.97 nA
ff_n40C_1v95           2.63 nW       1.35 nA
ff_100C_1v95           4.62 uW       2.37 uA
=====================  ============  ===============

The kit has no fast Liberty at 70 C. Taken exponential in temperature between
the two fast files, the leakage at 70 C would be about 0.5 uA, five times the
100 nA power-down limit. The routed controller from the stock flow (84
flip-flops, with its hold buffers) gives 3.34 uA at ff_100C_1v95 (figure
``flow.liberty_leakage_na``, CI run of 671e6d9). The specification judges the
power-down current on transistors. For one dfrtp_1 on the kit's cell SPICE
at ff and 1.95 V, ngspice's operating point over the four levels of ``CLK``
and ``D`` with the reset released gives 0.77 to 1.16 nA at 70 C and 3.4 to
4.7 nA at 100 C, where the ff_100C_1v95 Liberty gives 35.4 nW, about 18 nA
(a single-cell deck run once outside CI). Which of the two views holds on
silicon has not been settled here, so a user who needs the power-down figure
at high temperature should budget for the Liberty value.

Typical characteristics
-----------------------

``make datasheet RUN_FOLDER=... RUN_NAME=...`` draws the plots below from the
run folders of one sign-off run, named in each plot's title
(``scripts/datasheet_plots.py``, and ``scripts/plot_sim.py`` for the full
loop). ``make core`` draws the layout plot.

.. image:: ample_sim_tt.png

Full loop at tt: electrode current and voltage, trim code as the level
shifters deliver it, and ``cal_done`` (bench ``sim``, extracted core).

.. image:: datasheet_compliance.png

Full-scale sink and source current against the electrode voltage at VDD
3.0 V (bench ``compliance``, extracted core).

.. image:: datasheet_trim.png

Source current less sink current at every trim code, for the 30 mismatch
samples at each corner (bench ``cal``, extracted core).

.. image:: datasheet_mismatch.png

Mismatch of the 30 samples at each corner before trim (code 32) and after trim
(bench ``cal``, extracted core).

.. image:: datasheet_loop.png

Loop gain and phase of the reference's error amplifier (bench ``loop``,
schematic).

.. image:: datasheet_startup.png

Reference current after a 10 us and a 1 ms supply ramp (bench ``startup``,
extracted core).

Layout
------

Only the output core ``ample_core`` is drawn (Magic Tcl, ``make core``). It
holds the NMOS array, the PMOS array and the trim array in common centroid.
Its own sign-off (``signoff run signoff/core.toml``) has zero DRC errors, an
LVS match and a full-scale sink ratio of 25.03 to 25.06 over the corners on the
extracted core. The layout manual describes it.

.. image:: ample_core_layout.png

Open items
----------

The open items are those of ``signoff/pending``.

.. list made by scripts/datasheet_table.py from signoff/pending

- ``electrode_offset``: stretch row, printed and unmet at ff: the model bench's worst offset over the model's code and its two neighbours is 24.3 mV at ff against 20 mV (15.9 mV at tt and 17.2 mV at ss, CI run of 671e6d9, model with parameters from the extracted core). It falls on code 31, one below the model's code 32 and 1.49 LSB from the balance of 32.49 without mismatch, where one code moves the offset by about 17 mV and the edge charge of 0.6 pC a pulse adds 0.6 mV. The band holds at a corner only where its balance lies within about 0.2 of a code. With the edge charge cancelled and the earlier trim reference, whose step ran higher at ff, the ff balance was 31.15 and the offset 19.2 mV (915e050, design notes "Edge charge"); the longer trim reference moved it to 32.49 (design notes "Trim step spread"). No change aimed at the balance has been tried
- ``ci_time``: .ci/run took 34.2 minutes on a clean clone of 671e6d9 on eight cores (spec check 26.7 minutes, planted faults 6.7), inside the plan's budget of 45 minutes and above the specification's aim of 30. The gate-level overhead run (22.6 minutes) sets the floor of the spec check, and the model fault's rerun of the model bench at tt follows it

.. end of the list
