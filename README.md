# AMPLE

AMPLE is a charge-balanced biphasic current stimulator IP for SKY130. It drives
an electrode with a cathodic and then an anodic phase of up to 125 uA, and at
every power-up it calibrates its PMOS source against its NMOS sink so that the
two phases carry the same charge. Source and sink drive a 5 pF capacitor
together, a StrongARM comparator reads the sign of the net charge after 4 us,
and a six-bit successive-approximation search with a final rounding step sets
the source trim. In stimulation each phase's current first settles into VMID
and only then is switched onto the electrode, so the electrode receives the
settled current that calibration measured.

The analog part uses g5v0d10v5 MOS on VDD (3.0 to 3.6 V), res_high_po and
cap_mim_m3_1. The controller is sky130_fd_sc_hd logic on VCCD (1.8 V).

```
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
```

## Results

The table below comes from the CI run of `make test` on a clean clone of
671e6d9 (`signoff run signoff/ample.toml`, SIGNOFF PASS, 34.2 minutes on eight
cores for the whole of `.ci/run`), and `make datasheet` writes it from that
run's folder. The datasheet (`doc/datasheet.rst`) holds the same rows with their least, typical
and greatest values and their statistics. Every bench that holds `ample_core`
simulates its extracted layout (Magic, capacitance only), and every other
block is simulated from its schematic with junction areas and estimated wire
loads. The controller is co-simulated in Icarus through d_cosim, or runs as
its synthesised netlist on the kit's cell SPICE where the row counts logic
current. The model rows run the SystemVerilog model in Icarus with parameters
made from block simulations of the extracted core at the same corner, the
logic rows run the RTL in Icarus, and the flow rows come from the controller
routed by the stock OpenROAD flow. The corners are tt (3.3 V, 27 C), ss
(3.0 V, 0 C, high R and C) and ff (3.6 V, 70 C, low R and C). The compliance
rows run at 3.0 V at each corner. The mismatch rows draw the kit's mismatch at
30 fixed seeds at each corner, and every sigma is one standard deviation of
those 30 samples. A cell with two numbers gives the least and the greatest of
the samples or seeds at that corner.

<!-- table made by scripts/datasheet_table.py from one sign-off run -->

| Row | Limit | Unit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|---|
| Supply current beyond the electrode current, both supplies (`overhead.overhead_ua`) | at most 30 | uA | 23.78 |  |  | extracted core | met |
| Source-sink mismatch after calibration, full loop, typical (`sim.mismatch_pct`) | at most 0.5 | %FS | 0.0145 |  |  | extracted core | met |
| Full-scale sink current, full loop, typical (`sim.sink_ua`) | at least 118.75, at most 131.25 | uA | 125.1 |  |  | extracted core | met |
| Source-sink mismatch after calibration, full loop (`sim.mismatch_pct`) | at most 0.5 | %FS | 0.0145 | 0.04479 | 0.1222 | extracted core | met |
| Full-scale sink current, full loop (`sim.sink_ua`) | at least 93.75, at most 156.25 | uA | 125.1 | 112.2 | 142.2 | extracted core | met |
| Calibration time from reset release, 1 MHz clock (`sim.cal_time_us`) | at most 60 | us | 54.5 | 54.5 | 54.5 | extracted core | met |
| Residual after trim, full loop (`sim.mismatch_pct`) | at most 0.2 (stretch) | %FS | 0.0145 | 0.04479 | 0.1222 | extracted core | met (stretch) |
| Model's final trim code against the transistors' code (`model.code_error_lsb`) | at most 1 | LSB | 0 | 0 | 0 | model against the extracted core | met |
| Electrode offset after 10,000 pulses at 100 Hz without shorting, model (`model.offset_mv`) | at most 20 (stretch) | mV | 15.89 | 17.23 | 24.28 | model, parameters from the extracted core | missed (stretch) |
| Power-down current, both supplies (`powerdown.total_na`) | at most 100 | nA |  |  | 39.67 | extracted core | met |
| Sink current to 95% of final value from the phase start (`settle.sink_us`) | at most 3 | us | 0.02288 | 0.02372 | 0.02013 | extracted core | met |
| Source current to 95% of final value from the phase start (`settle.source_us`) | at most 3 | us | 0.01459 | 0.0134 | 0.0139 | extracted core | met |
| Error-amplifier loop phase margin (`loop.pm_deg`) | at least 55 | deg | 71.71 | 73.09 | 69.33 | extracted core | met |
| Reference current within 1% of final, after the end of a 10 us supply ramp (`startup.fast_us`) | at most 20 | us | 1.495 | 2.895 | 0.085 | extracted core | met |
| Reference current within 1% of final, after the end of a 1 ms supply ramp (`startup.slow_us`) | at most 20 | us | 0 | 0 | 0 | extracted core | met |
| Sink current change, electrode node 0.8 V to VDD - 0.8 V, VDD 3.0 V (`compliance.sink_dev_pct`) | at most 2 | % | 0.3349 | 0.3721 | 0.2945 | extracted core | met |
| Source current change, electrode node 0.8 V to VDD - 0.8 V, VDD 3.0 V (`compliance.source_dev_pct`) | at most 2 | % | 0.156 | 0.3498 | 0.128 | extracted core | met |
| Source-sink mismatch after trim, every mismatch sample (`cal.trimmed_pct`) | at most 0.5 | %FS | 0 to 0.1288 | 0.0008 to 0.1104 | 0.0416 to 0.1344 | extracted core | met |
| Residual after trim, every mismatch sample (`cal.trimmed_pct`) | at most 0.2 (stretch) | %FS | 0 to 0.1288 | 0.0008 to 0.1104 | 0.0416 to 0.1344 | extracted core | met (stretch) |
| Smallest trim step; a step under 0.1 LSB counts as a missing code (`cal.step_min_lsb`) | at least 0.1 | LSB | 0.8 to 0.9792 | 0.7264 to 0.9024 | 0.9088 to 1.085 | extracted core | met |
| Mean trim step over the 63 steps (nominal 0.25 %FS, 16 %FS over 64 codes) (`cal.step_mean_pct`) | at least 0.2, at most 0.3 | %FS | 0.2336 to 0.2522 | 0.2143 to 0.2327 | 0.2601 to 0.2786 | extracted core | met |
| Smaller of the trim's reach up and down from the mid code (`cal.reach_min_pct`) | at least 6 | %FS | 7.218 to 7.816 | 6.618 to 7.21 | 8.038 to 8.634 | extracted core | met |
| Untrimmed source-sink mismatch at the mid code, mean (`cal.untrimmed_pct`) | at least -6, at most 6 | %FS | -0.2421 | -0.1817 | -0.3457 | extracted core | met |
| Untrimmed source-sink mismatch at the mid code, sigma (`cal.untrimmed_pct`) | at most 1.5 | %FS | 0.8043 | 0.7955 | 0.8032 | extracted core | met |
| Failures of the self-checking bench around the model (`logic.failures`) | at most 0 |  | 0 |  |  | RTL in Icarus | met |
| Output bits unknown after reset, Icarus (`logic.reset_unknown`) | at most 0 |  | 0 |  |  | RTL in Icarus | met |
| Worst setup slack, slow and fast corners, 5% derate (`flow.setup_slack_ns`) | at least 0 | ns | 295.7 |  |  | routed controller | met |
| Worst hold slack, slow and fast corners, 5% derate (`flow.hold_slack_ns`) | at least 0 | ns | 0.1514 |  |  | routed controller | met |
| Violations after detailed routing (`flow.route_violations`) | at most 0 |  | 0 |  |  | routed controller | met |
| Calibrated code of the loop on transistors against the code of the same run's DC currents, at mismatch seeds with the balance just above code 32 (`cal_loop.code_error_lsb`, project row) | at most 0 | LSB | 0 to 0 |  |  | extracted core | met |
| Model's final trim code against the transistors' code, typical corner (`model.code_error_lsb`, project row) | at most 1 | LSB | 0 |  |  | model against the extracted core | met |
| Model's phase charge against a pulse on transistors at code 32, worst phase of a pulse at pw 50 and one at pw 5, both with ipg 10 (`model.phase_charge_error_pc`, project row) | at most 5 | pC | 1.741 | 1.696 | 1.844 | model against the extracted core | met |
| Net charge of a pw 50 pulse at code 32 beyond its settled currents times its phase widths (`model.edge_charge_pc`, project row) | at least -1, at most 1 | pC | 0.5596 | 0.4102 | 0.6138 | model against the extracted core | met |
| Final code of the model's search against the balance, swept from code 8 to 56 in steps of 0.05 LSB with the measured gate time constant (`model.sweep_worst_lsb`, project row) | at most 0.6 | LSB | 0.5 | 0.5 | 0.5 | model against the extracted core | met |

Run: CI run of 671e6d9, verdict SIGNOFF PASS.

<!-- end of the table -->

The output core alone passes `signoff run signoff/core.toml` in the same CI
run: zero DRC errors, an LVS match, a full-scale sink ratio of 25.03 to 25.06
over the three corners on the extracted core, and its planted layout fault
caught by LVS. The four planted faults of `signoff/ample.toml` were caught in
the same run: a Miller capacitor drawn ten times too small (row
`phase_margin`), the start-up pull-up's power-down PMOS with its gate on the
complement of `pd_a` (`startup_fast`), the level shifter of trim bit 3 fed from bit 2 (`model_code`,
see `doc/model.rst`) and the rounding step not skipped at code 63
(`logic_bench`).

The trim covers the untrimmed spread at 7.80 sigma (`trim_cover_sigma`, the
least reach less the largest mean untrimmed mismatch, over the largest sigma;
extracted core, same CI run), against the specification's 4.

On the schematic core the same 30 seeds at tt give an untrimmed mean of
-0.180 %FS and a 1-sigma spread of 0.608 %FS, and a worst trimmed mismatch of
0.117 %FS (`signoff sim signoff/ample.toml cal --corner tt --schematic`, before
the trim copy was widened, outside CI). The seeds draw different devices on
the schematic and the extracted netlist, because extraction lists the devices
in another order, so each set is a separate draw of 30 samples, and a sigma
from 30 samples carries about 13% of sampling error. On these 30 seeds the
extracted core's sigma is about 40% higher than the schematic's. On 100
samples of each view (`make sigma-views` at 59ca7f2) the two give 0.933 and
0.863 %FS, and both agree with the 0.87 %FS that the kit's area law gives by
hand (design notes, "Untrimmed sigma of the two views"). All three corners
use the same seeds, so their sigmas are not independent draws.

Row `cal_loop_code` is the project's own. It runs the calibration part of the
full loop at two kit mismatch seeds, one run each, and compares the loop's
code with the code that the same run's DC currents give. The bench picks the
seeds from a fixed list of 12 by their DC balance on the netlist that it
simulates, the two lowest above 32.7, and prints them. In the CI run they were
seeds 7 and 8 at balances of 33.14 and 33.34, so the row's title, which still
says just above code 32, describes the seeds of earlier netlists. Row `model_code_typical`, also the project's, holds
`model_code` at tt alone, so that the planted model fault reruns one model
bench.

Outside CI, `make crossings` ran the shortest bench of each block once at six
crossings of the ranges (slow transistors with low R and C at 0 C, fast ones
with high R and C at 70 C and 3.0 V, sf, fs, and tt at 0 C and 70 C), and every
row was met there. `doc/crossings.rst` holds the table. `make listed` makes the
runs that the design review lists, and `doc/design_review.rst` records them.

`signoff/pending` lists what is not met. The stretch row `electrode_offset`
was missed at ff in that CI run (24.3 mV against 20 mV, with 15.9 and 17.2 mV
at tt and ss, model with parameters from the extracted core). The worst offset falls on a neighbour of the model's code, so
it holds only where the balance without mismatch lies within about 0.2 of a
code, and at ff it lies at 32.49. The net edge charge is 0.41 to 0.61 pC a
pulse at the three corners (project row `edge_charge`, pulses on the extracted
core). `.ci/run` took
34.2 minutes, inside the plan's budget of 45 and above the specification's aim
of 30 (`ci_time` in `signoff/pending`). The gate-level overhead run
(22.6 minutes) sets the floor of the spec check's 26.7 minutes, and the model
fault's rerun of the model bench at tt follows it. The design notes give each
bench's time. The transistors end on the model's code at every corner, and
the worst mean trim step lies 7.1% above its lower limit at ss and 7.1% below
its upper limit at ff (extracted core, same CI run), and 4.0% and 3.8% inside
them on seeds 1 to 60 (design notes, "Trim step spread").

The full loop at tt from the same CI run: electrode current and voltage, the
trim code as the level shifters deliver it, and `cal_done`.

![Full loop at tt](doc/ample_sim_tt.png)

The drawn output core, from the GDS that `make core` writes
(`doc/layout.rst` describes it).

![Output core layout](doc/ample_core_layout.png)

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| `vdd`, `vccd`, `vss` | supply | | 3.0 to 3.6 V analog, 1.8 V logic, ground. Either supply may come first |
| `vbg` | input | analog | 1.25 V reference |
| `vmid` | input | analog | VDD/2, electrode return, integrator reset level and comparator reference |
| `elec` | output | analog | Electrode |
| `clk` | input | 1.8 V | 1 MHz clock |
| `rst_n` | input | 1.8 V | Active-low reset, released at least 30 us after both supplies are in range |
| `pd` | input | 1.8 V | Power-down. The trim code of a completed calibration is kept |
| `stim` | input | 1.8 V | Starts one biphasic pulse |
| `amp[3:0]` | input | 1.8 V | Amplitude, 8.333 uA a step, 125 uA at 15 |
| `pw[7:0]`, `ipg[7:0]` | input | 1.8 V | Phase width and interphase gap in clock cycles, sampled with `amp` at `stim`. An `ipg` below 3 runs as 3 |
| `cal_done`, `busy` | output | 1.8 V | Calibration finished; a pulse or a wake-up is in progress |
| `trim[5:0]` | output | 1.8 V | Trim code |

## Use

Two commands do all the set-up, from a clean clone:

```
make sim      # the whole stimulator at CORNER=tt VDD=3.3 TEMP=27, figures and build/ample_sim.png
make test     # what CI runs: builds, unit tests, both sign-off runs and the pending list
```

`make core` draws the output core in Magic, redraws its PNG and runs
`signoff run signoff/core.toml` (DRC, LVS, extraction and its ratio row) on
its own. `make listed` makes the runs that the design review lists outside CI
and prints their figures.

`make sim` takes any kit corner, supply and temperature (for example
`make sim CORNER=ss VDD=3.0 TEMP=0`). A full-loop run takes 15 to 21 minutes
on one core, and `make test` about 35 minutes on eight. `make cal MC=N` runs the
calibration bench on N fixed-seed mismatch samples at the typical corner and
prints the mismatch before and after trim and the final code of each.

`make gl-compare` runs the synthesised controller on the kit's cell SPICE for
73 us, through calibration and one pulse at `ipg` 2, and compares its outputs
at every clock edge with the RTL in Icarus. It takes about 16 minutes on one
core and is not part of `make test`. `make crossings` runs
the shortest bench of each block at the crossings of the ranges through
`signoff sim`, three runs at a time, and writes its results to
`doc/crossings.rst`. It is not part of CI either.

`make logic` runs the self-checking logic bench around the model and the
reset test of the controller in Icarus, and prints `failures` and
`reset_unknown` with a line for each missed check. It takes about two seconds,
and CI runs the same script as the bench `logic`.

`make model CORNER=ss` makes the model's parameters from block simulations at
that corner, runs the model's calibration and the calibration on transistors,
steps the model through 10,000 pulses at 100 Hz with the same parameters, and
prints both codes, the model's phase charge error, its balance sweep and the
electrode offset. CI runs the same bench at every corner (`doc/model.rst`).
`make longrun CORNER=ss` runs the long train alone, remaking the parameters;
CI does not run it.

`make datasheet RUN_FOLDER=... RUN_NAME=...` rewrites the table of electrical
characteristics and the open items of `doc/datasheet.rst` and redraws its
plots from the folder of one sign-off run.

`make flow` runs the controller through the stock OpenROAD flow to detailed
routing, in `build/flow`, and prints its setup and hold slack at the slow and
fast corners and the router's violations (`doc/flow.rst`). It takes about
2.5 minutes on two cores, and CI runs the same bench as `flow`.

The project needs the `signoff` command, which holds every figure to the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

It also needs ngspice with d_cosim, xschem, Magic, netgen, Icarus Verilog,
Yosys, KLayout's Python module (under `$PYTHON_EXE`), the stock OpenROAD
flow under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. `make` installs the Python packages that the
measurements and the plot use (pytest, matplotlib and numpy).

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells and their symbols. Each schematic is typed out by `scripts/schematic.py` from its device table in `xschem/tables/`, which is the source |
| `layout/` | Magic Tcl script that draws `ample_core` from its placement maps |
| `spice/` | The levels above the leaf cells, and the d_cosim wrapper of the controller |
| `rtl/` | Controller |
| `model/` | SystemVerilog model of the stimulator around the controller |
| `flow/` | Configuration, constraints and timing script of the controller in the stock OpenROAD flow |
| `benches/` | ngspice decks and the scripts that measure their output |
| `scripts/` | Measurement library, deck runner, synthesis and plots |
| `tests/` | Unit tests of the measurements, the controller smoke bench and the planted faults |
| `signoff/` | Sign-off configuration, the specification's limits and the pending list |
| `doc/` | Datasheet, design review, design notes, the model, the flow, the layout of the output core and the results at the corner crossings |
