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

The figures below come from the CI run of `make test` on a clean clone
(`signoff run signoff/ample.toml`, SIGNOFF OPEN, 61 minutes on eight cores).
Every bench that holds `ample_core` simulates its extracted layout (Magic,
capacitance only), and every other block is simulated from its schematic with
junction areas and estimated wire loads. The controller is co-simulated in
Icarus through d_cosim, or runs as its synthesised netlist on the kit's cell
SPICE where the row counts logic current. The corners are tt (3.3 V, 27 C), ss
(3.0 V, 0 C, high R and C) and ff (3.6 V, 70 C, low R and C). The compliance
rows run at 3.0 V at each corner. The mismatch rows draw the kit's mismatch at
30 fixed seeds at each corner, and every sigma is one standard deviation of
those 30 samples.

| Row | Limit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|
| Mismatch after calibration, full loop (`sim.mismatch_pct`) | at most 0.5 %FS (stretch 0.2) | 0.093 | 0.108 | 0.001 | extracted core |
| Full-scale sink current, full loop (`sim.sink_ua`) | 118.75 to 131.25 uA at tt, 93.75 to 156.25 uA | 125.10 | 112.16 | 142.22 | extracted core |
| Calibration time (`sim.cal_time_us`) | at most 60 us | 54.5 | 54.5 | 54.5 | extracted core |
| Mismatch after trim, worst of 30 samples (`cal.trimmed_pct`) | at most 0.5 %FS (stretch 0.2) | 0.122 | 0.112 | 0.138 | extracted core |
| Untrimmed mismatch, mean and 1-sigma of 30 samples (`cal.untrimmed_pct`) | mean within 6 %FS, sigma at most 1.5 %FS | -0.192, 0.851 | -0.397, 0.839 | 0.004, 0.851 | extracted core |
| Smallest trim step, least of 30 samples (`cal.step_min_lsb`) | at least 0.1 LSB | 0.78 | 0.68 | 0.92 | extracted core |
| Mean trim step, range over 30 samples (`cal.step_mean_pct`) | 0.2 to 0.3 %FS | 0.229 to 0.257 | 0.202 to 0.229 | 0.265 to 0.294 | extracted core |
| Trim reach from code 32, least of 30 samples (`cal.reach_min_pct`) | at least 6 %FS | 7.10 | 6.25 | 8.21 | extracted core |
| Loop code against the DC code, two seeds (`cal_loop.code_error_lsb`, project row) | 0 LSB at tt | 0 |  |  | extracted core |
| Sink compliance at 3.0 V (`compliance.sink_dev_pct`) | at most 2 % | 0.333 | 0.389 | 0.284 | extracted core |
| Source compliance at 3.0 V (`compliance.source_dev_pct`) | at most 2 % | 0.156 | 0.350 | 0.128 | extracted core |
| Sink settling (`settle.sink_us`) | at most 3 us | 0.023 | 0.025 | 0.021 | extracted core |
| Source settling (`settle.source_us`) | at most 3 us | 0.013 | 0.012 | 0.013 | extracted core |
| Overhead current (`overhead.overhead_ua`) | at most 30 uA at tt | 22.57 |  |  | extracted core |
| Power-down current, both supplies (`powerdown.total_na`) | at most 100 nA at ff |  |  | 38.2 | extracted core |
| Reference phase margin (`loop.pm_deg`) | at least 55 deg | 71.7 | 73.1 | 69.3 | extracted core |
| Start-up after a 10 us ramp (`startup.fast_us`) | at most 20 us | 0.665 | 2.025 | 0.125 | extracted core |
| Start-up after a 1 ms ramp (`startup.slow_us`) | at most 20 us | 0 | 0 | 0 | extracted core |

The output core alone passes `signoff run signoff/core.toml` in the same CI
run: zero DRC errors, an LVS match, a full-scale sink ratio of 25.03 to 25.06 over the three corners on
the extracted core, and its planted layout fault caught by LVS.

The trim covers the untrimmed spread at 6.88 sigma (`trim_cover_sigma`, the
least reach less the largest mean untrimmed mismatch, over the largest
sigma), against the specification's 4.

On the schematic core the same 30 seeds at tt give an untrimmed mean of
-0.180 %FS and a 1-sigma spread of 0.608 %FS, and a worst trimmed mismatch of
0.117 %FS (`signoff sim signoff/ample.toml cal --corner tt --schematic`, before
the trim copy was widened, outside CI). The extracted core gives a mean of
-0.192 %FS and a sigma of 0.851 %FS at tt. The seeds draw different
devices on the two netlists, because extraction lists the devices in another
order, so each set is a separate draw of 30 samples, and a sigma from 30
samples carries about 13% of sampling error. The sigma on the extracted core is
40% higher, about 1.8 times the combined sampling error of the two draws,
and its cause has not been looked into.
All three corners use the same seeds, so their sigmas are not independent
draws.

Row `cal_loop_code` is the project's own. It runs the calibration part of the
full loop at two kit mismatch seeds whose balance lies just above code 32
(32.80 and 32.85 in CI), and compares the loop's code with the code that the same
run's DC currents give.

Outside CI, `make crossings` ran the shortest bench of each block once at six
crossings of the ranges (slow transistors with low R and C at 0 C, fast ones
with high R and C at 70 C and 3.0 V, sf, fs, and tt at 0 C and 70 C), and every
row was met there. `doc/crossings.rst` holds the table. `make listed` makes the
runs that the design review lists, and `doc/design_review.rst` records them.

The parts that are not built yet are listed in `signoff/pending`: the model
and its long runs, and the logic bench. The CI run takes about an
hour, against the specification's aim of 30 minutes, and `signoff/pending`
says why as a tool item. The worst mean trim step at ss keeps only
0.002 %FS of margin.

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
| `pw[7:0]`, `ipg[7:0]` | input | 1.8 V | Phase width and interphase gap in clock cycles, sampled with `amp` at `stim` |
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
`make sim CORNER=ss VDD=3.0 TEMP=0`). A full-loop run takes about 20 minutes
on one core, and `make test` about an hour on eight. `make cal MC=N` runs the
calibration bench on N fixed-seed mismatch samples at the typical corner and
prints the mismatch before and after trim and the final code of each.

`make gl-compare` runs the synthesised controller on the kit's cell SPICE for
52 us and compares its outputs at every clock edge with the RTL in Icarus. It
takes about 6 minutes and is not part of `make test`. `make crossings` runs
the shortest bench of each block at the crossings of the ranges through
`signoff sim`, three runs at a time, and writes its results to
`doc/crossings.rst`. It is not part of CI either.

`make logic` runs the self-checking logic bench around the model and the
reset test of the controller in Icarus, and prints `failures` and
`reset_unknown` with a line for each missed check. It takes about two seconds,
and CI runs the same script as the bench `logic`.

`make model CORNER=ss` makes the model's parameters from block simulations at
that corner, runs the model's calibration and the calibration on transistors,
and prints both codes, the model's phase charge error and its balance sweep.
`make longrun CORNER=ss` steps the model through 10,000 pulses at 100 Hz and
prints the electrode offset. Each takes about 15 to 20 minutes on one core
(`doc/model.rst`), and CI runs the same benches at every corner.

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
