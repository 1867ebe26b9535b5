"""Parameters of the SystemVerilog model at one corner, from block simulations without mismatch."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402
from run_deck import inline  # noqa: E402

CYCLE = 1e-6
# Without a maximum step ngspice steps no further than the print step, 25,000 points in the gate deck.
# The code and phase edges are PWL corners, which it steps onto anyway.
MAX_STEP = 100e-9
PULSE_CODE = 32
# The edge charge comes from the first pulse and the second checks the model at a short width.
# The third has an ipg of 2, which the controller runs as 3.
PULSES = [{"start": 10, "pw": 50, "ipg": 10}, {"start": 130, "pw": 5, "ipg": 10}, {"start": 160, "pw": 5, "ipg": 2}]
PULSE_END = 180e-6
# the charge of a phase is counted from this long before its switch closes until after it opens
GUARD = 0.5e-6
# code steps of the gate deck, each held for STEP_HOLD
GATE_STEPS = [(32, 33), (32, 48)]
STEP_HOLD = 10e-6
EDGE = 0.5e-9
# integration windows at two held codes, opening at these times in us, each 4 us long; the reset
# is closed for 20 us between them, so that a slow reset leaves nothing of the first in the second
WINDOW_CODES = [28, 36]
WINDOW_OPEN = [20.5, 45.0]
WINDOW = 4e-6
# power-up deck: supplies ramp for SUPPLY_RAMP, the controller leaves reset at RELEASE and turns
# both mirrors on 2.5 us later, as in the loop; the drift is read over two stretches after that
SUPPLY_RAMP = 10e-6
RELEASE = 40e-6
MIRRORS_ON = RELEASE + 2.5e-6
DRIFT_SPANS = [(48e-6, 52e-6), (56e-6, 60e-6)]
# a drift below this is left out of the model
DRIFT_FLOOR = 5e-9
CONTROLS = [f"snk_en{segment}" for segment in range(4)] + [f"src_en{segment}" for segment in range(4)]
PINS = " ".join(CONTROLS + [f"trim{bit}" for bit in range(6)] + ["connect", "int_rst", "strobe", "pd_a"])
NAMES = [f"source_current_{code}" for code in range(64)] + [
    "sink_current", "comp_offset", "gate_tau", "edge_charge_sink", "edge_charge_source",
    "integrator_capacitance", "window_charge", "drift_current", "drift_tau"]


def pwl(level, changes, initial=0):
    """PWL text for a logic signal that starts at initial and takes each (time, value) in turn."""
    points = [f"0 {initial * level:.6g}"]
    state = initial
    for when, value in changes:
        if value != state:
            points.append(f"{when:.9g} {state * level:.6g}")
            points.append(f"{when + EDGE:.9g} {value * level:.6g}")
            state = value
    return "pwl(" + " ".join(points) + ")"


def analog_top(header, netlist):
    return [header, netlist, cal.KIT_CELLS, inline((ROOT / "spice/ample_analog.spice").read_text()),
            f"xdut vdd vccd 0 vbg vmid elec {PINS} comp ref_ok ample_analog",
            "vvdd vdd 0 {vdd}", "vvccd vccd 0 {vccd}", "vvbg vbg_src 0 1.25", "rvbg vbg_src vbg 1k"]


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def gate_deck(header, netlist, vccd):
    """Source current into a held electrode while the trim code steps up and back at each pair."""
    changes = {bit: [] for bit in range(6)}
    for number, (low, high) in enumerate(GATE_STEPS):
        start = STEP_HOLD * (1 + 2 * number)
        for bit in range(6):
            changes[bit] += [(start, code_bits(high)[bit]), (start + STEP_HOLD, code_bits(low)[bit])]
    first = code_bits(GATE_STEPS[0][0])
    lines = ["* source gate time constant"] + analog_top(header, netlist)
    lines += ["vvmid vmid 0 {vdd/2}", "velec elec 0 {vdd/2}", "vconnect connect 0 {vccd}", "vint_rst int_rst 0 0",
              "vstrobe strobe 0 0", "vpd_a pd_a 0 0"]
    lines += [f"v{name} {name} 0 {vccd if name.startswith('src') else 0}" for name in CONTROLS]
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit} 0 {pwl(vccd, changes[bit], first[bit])}")
    stop = STEP_HOLD * (1 + 2 * len(GATE_STEPS))
    lines += [".control", "set num_threads=1", "save i(velec)", f"tran 2n {stop:.9g} 0 {MAX_STEP:.9g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata gate.dat i(velec)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_tau(table):
    """Time constants of each code step: the charge missing behind the step over the step's size.

    Each step rises at an odd multiple of STEP_HOLD and falls back one STEP_HOLD later, and the
    current must have settled before each edge. Returns one value for each edge."""
    time, current = table["time"], table["i(velec)"]
    taus = []
    for number in range(len(GATE_STEPS)):
        rise = STEP_HOLD * (1 + 2 * number)
        for start in (rise, rise + STEP_HOLD):
            stop = start + STEP_HOLD
            if stop > time[-1] + 1e-12:
                raise measure.MeasureError(f"the gate record ends before {stop * 1e6:g} us")
            before = measure.average(time, current, start - 1e-6, start - 0.1e-6)
            after = measure.average(time, current, stop - 1e-6, stop - 0.1e-6)
            step = after - before
            if abs(step) < 1e-9:
                raise measure.MeasureError(f"the code step at {start * 1e6:g} us moved the current by {step:g} A")
            missing = after * (stop - start) - measure.integral(time, current, start, stop)
            taus.append(missing / step)
    return taus


def window_deck(header, netlist, vccd):
    """Both mirrors on at full scale and the reset opened for one window at each held code."""
    lines = ["* integration windows at held codes"] + analog_top(header, netlist)
    lines += ["bmid vmid_src 0 v=v(vdd)/2", "rmid vmid_src vmid 10", "cmid vmid 0 10n",
              "vsense elec eload 0", "rseries eload ecap 1k", "celec ecap vmid 100n", "rshunt ecap vmid 10meg"]
    lines += [f"v{name} {name} 0 {vccd}" for name in CONTROLS]
    lines += ["vconnect connect 0 0", "vstrobe strobe 0 0", "vpd_a pd_a 0 0"]
    reset = []
    for start in WINDOW_OPEN:
        reset += [(start * CYCLE, 0), (start * CYCLE + WINDOW + 0.5 * CYCLE, 1)]
    lines.append(f"vint_rst int_rst 0 {pwl(vccd, reset, 1)}")
    # each code is set as the reset closes after the window before
    first = code_bits(WINDOW_CODES[0])
    for bit in range(6):
        changes = [(WINDOW_OPEN[number - 1] * CYCLE + WINDOW + 0.5 * CYCLE, code_bits(code)[bit])
                   for number, code in enumerate(WINDOW_CODES) if number > 0]
        lines.append(f"vtrim{bit} trim{bit} 0 {pwl(vccd, changes, first[bit])}")
    stop = WINDOW_OPEN[-1] * CYCLE + WINDOW + 0.5 * CYCLE
    lines += [".control", "set num_threads=1", "save v(xdut.out) v(vmid)", f"tran 5n {stop:.9g} 0 {MAX_STEP:.9g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata window.dat v(xdut.out) v(vmid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_fit(table, source, sink):
    """Effective integrating capacitance and the charge that each window gathers beyond the DC currents.

    The integrator at the end of each window is the DC net charge over that capacitance plus a fixed
    step, fitted through the windows at the two held codes."""
    time_axis, voltage = table["time"], table["v(xdut.out)"] - table["v(vmid)"]
    ends = []
    for start in WINDOW_OPEN:
        stop = start * CYCLE + WINDOW
        if stop > time_axis[-1]:
            raise measure.MeasureError(f"the window record ends before {stop * 1e6:g} us")
        ends.append(float(np.interp(stop - 2e-9, time_axis, voltage)))
    charges = [(source[code] - sink) * WINDOW for code in WINDOW_CODES]
    if ends[1] == ends[0]:
        raise measure.MeasureError("both windows end at the same voltage")
    capacitance = (charges[1] - charges[0]) / (ends[1] - ends[0])
    if not 1e-12 < capacitance < 50e-12:
        raise measure.MeasureError(f"the windows give an integrating capacitance of {capacitance:g} F")
    return capacitance, (ends[0] - charges[0] / capacitance) * capacitance


def powerup_deck(header, netlist):
    """Net current of both mirrors at code 32 into a held electrode, from the supply ramp on."""
    lines = ["* net current after power-up"] + [header, netlist, cal.KIT_CELLS,
                                                inline((ROOT / "spice/ample_analog.spice").read_text()),
                                                f"xdut vdd vccd 0 vbg vmid elec {PINS} comp ref_ok ample_analog"]
    lines += [f"vvdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.9g} {{vdd}})", f"vvccd vccd 0 pwl(0 0 {SUPPLY_RAMP:.9g} {{vccd}})",
              "vvbg vbg_src 0 1.25", "rvbg vbg_src vbg 1k", "bmid vmid_src 0 v=v(vdd)/2", "rmid vmid_src vmid 10",
              "cmid vmid 0 10n", "velec elec 0 {vdd/2}"]
    lines += [f"b{name} {name} 0 v=v(vccd)*(time > {MIRRORS_ON:.9g} ? 1 : 0)" for name in CONTROLS]
    lines += ["bconnect connect 0 v=v(vccd)", "vint_rst int_rst 0 0", "vstrobe strobe 0 0", "vpd_a pd_a 0 0"]
    lines += [f"btrim{bit} trim{bit} 0 v=v(vccd)*{value}" for bit, value in enumerate(code_bits(PULSE_CODE))]
    stop = DRIFT_SPANS[-1][1]
    lines += [".control", "set num_threads=1", "save i(velec)", f"tran 10n {stop:.9g} 0 {MAX_STEP:.9g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata powerup.dat i(velec)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drift(table, settled):
    """Amplitude at the reset release and time constant of the net current's decay towards its DC value.

    Read as the mean excess over two stretches of the calibration. An excess under DRIFT_FLOOR in the
    first stretch counts as none; one that does not decay with the same sign cannot be modelled."""
    excess = [measure.average(table["time"], table["i(velec)"], start, stop) - settled for start, stop in DRIFT_SPANS]
    if abs(excess[0]) < DRIFT_FLOOR:
        return 0.0, 1e-6
    if excess[1] * excess[0] <= 0 or abs(excess[1]) >= abs(excess[0]):
        raise measure.MeasureError(f"the net current after power-up does not decay: {excess[0]:g} A, then {excess[1]:g} A")
    middles = [(start + stop) / 2 for start, stop in DRIFT_SPANS]
    tau = (middles[1] - middles[0]) / math.log(excess[0] / excess[1])
    return excess[0] * math.exp((middles[0] - RELEASE) / tau), tau


def pulse_controls(vccd, code):
    """Level of each control at each edge, as the controller sequences a pulse."""
    snk, src, connect, reset = [], [], [], []
    for pulse in PULSES:
        start, width, gap = pulse["start"], pulse["pw"], max(pulse["ipg"], 3)
        snk += [(start, 1), (start + 3 + width, 0)]
        connect += [(start + 2, 1), (start + 2 + width, 0), (start + 2 + width + gap, 1), (start + 2 + 2 * width + gap, 0)]
        reset += [(start + 2, 0), (start + 2 + width, 1), (start + 2 + width + gap, 0), (start + 2 + 2 * width + gap, 1)]
        src += [(start + width + gap, 1), (start + 3 + 2 * width + gap, 0)]

    def scaled(changes):
        return sorted((when * CYCLE, value) for when, value in changes)
    lines = [f"vsnk_en{segment} snk_en{segment} 0 {pwl(vccd, scaled(snk))}" for segment in range(4)]
    lines += [f"vsrc_en{segment} src_en{segment} 0 {pwl(vccd, scaled(src))}" for segment in range(4)]
    lines += [f"vconnect connect 0 {pwl(vccd, scaled(connect))}",
              f"vint_rst int_rst 0 {pwl(vccd, scaled(reset), 1)}"]
    lines += [f"vtrim{bit} trim{bit} 0 {vccd * value}" for bit, value in enumerate(code_bits(code))]
    lines += ["vstrobe strobe 0 0", "vpd_a pd_a 0 0"]
    return lines


def pulse_deck(header, netlist, vccd, code=PULSE_CODE):
    lines = ["* biphasic pulses at a fixed code"] + analog_top(header, netlist)
    lines += ["bmid vmid_src 0 v=v(vdd)/2", "rmid vmid_src vmid 10", "cmid vmid 0 10n",
              "vsense elec eload 0", "rseries eload ecap 1k", "celec ecap vmid 100n", "rshunt ecap vmid 10meg"]
    lines += pulse_controls(vccd, code)
    lines += [".control", "set num_threads=1", "save i(vsense) v(connect)", f"tran 10n {PULSE_END:.9g} 0 {MAX_STEP:.9g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata pulse.dat i(vsense) v(connect)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def phase_charges(table, vccd):
    """Charge through the electrode in each phase, cathodic and anodic of each pulse in turn."""
    phases = measure.phase_charges(table["time"], table["i(vsense)"], table["v(connect)"], vccd / 2, GUARD)
    if len(phases) != 2 * len(PULSES):
        raise measure.MeasureError(f"{len(phases)} phases in the pulse record, not {2 * len(PULSES)}")
    for number, (start, stop, charge) in enumerate(phases):
        pulse = PULSES[number // 2]
        if abs(stop - start - pulse["pw"] * CYCLE) > 0.05 * CYCLE:
            raise measure.MeasureError(f"phase {number + 1} lasts {(stop - start) * 1e6:g} us, not {pulse['pw']} us")
        if (charge < 0) != (number % 2 == 0):
            raise measure.MeasureError(f"phase {number + 1} has charge {charge:g} C of the wrong sign")
    return [(stop - start, charge) for start, stop, charge in phases]


def edge_charges(phases, source, sink, code=PULSE_CODE):
    """Charge of the first pulse's phases beyond their settled current times their width."""
    (sink_width, sink_charge), (source_width, source_charge) = phases[0], phases[1]
    return sink_charge + sink * sink_width, source_charge - source[code] * source_width


def parameter_text(parameters):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise measure.MeasureError(f"no value for {', '.join(missing)}")
    for name in NAMES:
        if not math.isfinite(parameters[name]):
            raise measure.MeasureError(f"{name} is not finite")
    return "".join(f"{name} {parameters[name]:.12e}\n" for name in NAMES)


def make(folder, header, netlist, vdd, vccd):
    """Every parameter of the model at the bench's corner, written to folder/parameters.txt."""
    folder = pathlib.Path(folder)
    reference = (ROOT / "spice/ample_ref.spice").read_text()
    source, sink = cal.dc_currents(cal.current_deck(header, netlist + "\n" + cal.KIT_CELLS, reference, vdd), folder)
    offset = cal.parse_offset(cal.ngspice(cal.offset_deck(header, netlist + "\n" + cal.KIT_CELLS), folder, "offset"))
    cal.ngspice(gate_deck(header, netlist, vccd), folder, "gate")
    taus = gate_tau(measure.read_table(folder / "gate.dat", ["time", "i(velec)"]))
    cal.ngspice(window_deck(header, netlist, vccd), folder, "window")
    capacitance, window_charge = window_fit(measure.read_table(folder / "window.dat", ["time", "v(xdut.out)", "v(vmid)"]),
                                            source, sink)
    cal.ngspice(powerup_deck(header, netlist), folder, "powerup")
    drift_current, drift_tau = drift(measure.read_table(folder / "powerup.dat", ["time", "i(velec)"]),
                                     source[PULSE_CODE] - sink)
    cal.ngspice(pulse_deck(header, netlist, vccd), folder, "pulse")
    phases = phase_charges(measure.read_table(folder / "pulse.dat", ["time", "i(vsense)", "v(connect)"]), vccd)
    edge_sink, edge_source = edge_charges(phases, source, sink)

    parameters = {f"source_current_{code}": value for code, value in enumerate(source)}
    parameters.update({"sink_current": sink, "comp_offset": offset, "gate_tau": taus[0],
                       "edge_charge_sink": edge_sink, "edge_charge_source": edge_source,
                       "integrator_capacitance": capacitance, "window_charge": window_charge,
                       "drift_current": drift_current, "drift_tau": drift_tau})
    (folder / "parameters.txt").write_text(parameter_text(parameters))
    return {"parameters": parameters, "source": source, "sink": sink, "taus": taus, "phases": phases}


def environment():
    """Folder, header, netlist and supplies of a command bench."""
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_VCCD"]))
    except KeyError as error:
        raise measure.MeasureError(f"{error} is not set; run the bench through signoff") from None


def vvp(program, folder, log, *arguments):
    """Run a compiled Icarus bench, keep what it printed in folder/log, and return it."""
    program = ROOT / program
    if not program.is_file():
        raise measure.MeasureError(f"{program} is not built; run make model-benches")
    done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    (pathlib.Path(folder) / log).write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^(error|fatal)", done.stdout + done.stderr):
        raise measure.MeasureError(f"{program.name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def printed(text, name):
    """Every value printed as 'name = number' or 'name index = number', in order."""
    found = re.findall(rf"(?m)^{re.escape(name)}(?: (\d+))? = (\S+)\s*$", text)
    values = []
    for _, word in found:
        try:
            values.append(float(word))
        except ValueError:
            raise measure.MeasureError(f"{name} is printed as {word!r}") from None
    if not values or not all(np.isfinite(values)):
        raise measure.MeasureError(f"no finite {name} was printed")
    return values
