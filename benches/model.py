#!/usr/bin/env python3
"""Model bench: the model's calibration against the calibration on transistors at the same corner, and the
electrode offset of the long train on the same parameters."""
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import cal_loop  # noqa: E402
import corner  # noqa: E402
import longrun  # noqa: E402
import measure  # noqa: E402
import model_parameters  # noqa: E402

MODEL_BENCH = "build/model/model_bench.vvp"
LOOP_SAVES = ["v(cal_done)", "v(rst_n)", "v(vccd)"] + measure.TRIM_COLUMNS + ["v(strobe)", "v(xdut.out)", "v(vmid)"]
# the integrator is read this long before the strobe, ahead of the comparator's kickback
STROBE_LEAD = 2e-9
# strobes are compared only while the integrator is this close to vmid, because it clips further out
STROBE_RANGE = 1.0


def loop_deck(header, netlist):
    """The calibration part of the full loop, saving the integrator and the strobe as well."""
    deck = cal_loop.loop_deck(header, netlist)
    listed = " ".join(["v(cal_done)", "v(rst_n)", "v(vccd)"] + measure.TRIM_COLUMNS)
    for command in ("save", "wrdata cal_loop.dat"):
        if deck.count(f"{command} {listed}\n") != 1:
            raise measure.MeasureError(f"the loop deck has no single '{command}' line to extend")
        deck = deck.replace(f"{command} {listed}\n", f"{command} {' '.join(LOOP_SAVES)}\n")
    return deck


def strobe_integrators(table):
    """Integrator voltage against vmid just before each strobe of the calibration."""
    time_axis = table["time"]
    half = float(table["v(vccd)"][-1]) / 2
    release = measure.crossing(time_axis, table["v(rst_n)"], half, "rise")
    done = measure.crossing(time_axis, table["v(cal_done)"], half, "rise", after=release)
    values = []
    for start, _ in measure.high_intervals(time_axis, table["v(strobe)"], half):
        if release < start < done:
            when = start - STROBE_LEAD
            values.append(float(np.interp(when, time_axis, table["v(xdut.out)"] - table["v(vmid)"])))
    if not values:
        raise measure.MeasureError("no strobe between the reset release and cal_done")
    return values


def strobe_error(transistor, model, offset):
    """Largest integrator difference at the strobes that both runs reach with the same decisions so far,
    and the number of strobes compared. Strobes where either integrator clips are left out."""
    if not transistor or not model:
        raise measure.MeasureError("no strobe to compare")
    worst, compared = 0.0, 0
    for ours, theirs in zip(transistor, model):
        if abs(ours) < STROBE_RANGE and abs(theirs) < STROBE_RANGE:
            worst = max(worst, abs(ours - theirs))
            compared += 1
        if (ours > offset) != (theirs > offset):
            break
    if compared == 0:
        raise measure.MeasureError("no strobe found both integrators within range")
    return worst, compared


def phase_charge_error(model, transistor):
    """Largest difference of a phase's charge between the model and the transistors."""
    if len(model) != len(transistor) or not model:
        raise measure.MeasureError(f"{len(model)} model phases against {len(transistor)} on transistors")
    return measure.worst_magnitude(ours - theirs for ours, theirs in zip(model, transistor))


def net_edge_charge(parameters):
    """Signed charge of a pulse beyond its settled currents, anodic positive."""
    try:
        charges = [parameters[name] for name in ("edge_charge_sink", "edge_charge_source")]
    except KeyError as error:
        raise measure.MeasureError(f"no value for {error}") from None
    if not all(np.isfinite(charges)):
        raise measure.MeasureError("an edge charge is not finite")
    return sum(charges)


def train_offsets(train_code, figures, model_code):
    """Offset figures of the long train, which must have calibrated to the model bench's code."""
    if train_code != model_code:
        raise measure.MeasureError(f"the long train calibrated to code {train_code}, the model bench to {model_code}")
    return figures


def main():
    def compute():
        started = time.time()
        folder, header, netlist, vdd, vccd = model_parameters.environment()
        made = model_parameters.make(folder, header, netlist, vdd, vccd)
        parameters = folder / "parameters.txt"

        text = model_parameters.vvp(MODEL_BENCH, folder, "model_calibration.log", f"+parameters={parameters}",
                                    f"+pulse_code={model_parameters.PULSE_CODE}")
        model_code = model_parameters.printed(text, "model_code")
        if len(model_code) != 1:
            raise measure.MeasureError("the model printed more than one code")
        model_code = int(model_code[0])
        offsets = train_offsets(*longrun.train(folder, parameters), model_code)
        model_strobes = model_parameters.printed(text, "strobe_integrator")
        model_phases = model_parameters.printed(text, "phase_charge")
        transistor_phases = [charge for _, charge in made["phases"]]
        if len(model_phases) != len(transistor_phases):
            raise measure.MeasureError(f"the model printed {len(model_phases)} phases, not {len(transistor_phases)}")
        sweep = model_parameters.printed(model_parameters.vvp(MODEL_BENCH, folder, "model_sweep.log",
                                                              f"+parameters={parameters}", "+sweep"),
                                         "sweep_worst_lsb")

        cal.ngspice(loop_deck(header, netlist), folder, "loop")
        table = measure.read_table(folder / "cal_loop.dat", ["time"] + LOOP_SAVES)
        transistor_code = cal_loop.loop_code(table)
        offset = made["parameters"]["comp_offset"]
        worst_strobe, compared = strobe_error(strobe_integrators(table), model_strobes, offset)
        step = (made["source"][63] - made["source"][0]) / 63
        lsb_volts = step * 4e-6 / made["parameters"]["integrator_capacitance"]

        return {
            "model_code": model_code,
            "transistor_code": transistor_code,
            "code_error_lsb": abs(model_code - transistor_code),
            "dc_balance": cal_loop.balance_of(made["source"], made["sink"]),
            "phase_charge_error_pc": 1e12 * phase_charge_error(model_phases[:4], transistor_phases[:4]),
            "short_gap_charge_error_pc": 1e12 * phase_charge_error(model_phases[4:], transistor_phases[4:]),
            "edge_charge_sink_pc": 1e12 * made["parameters"]["edge_charge_sink"],
            "edge_charge_source_pc": 1e12 * made["parameters"]["edge_charge_source"],
            "edge_charge_pc": 1e12 * net_edge_charge(made["parameters"]),
            "gate_tau_ns": 1e9 * made["parameters"]["gate_tau"],
            "gate_tau_spread_ns": 1e9 * (max(made["taus"]) - min(made["taus"])),
            "comp_offset_mv": 1e3 * offset,
            "strobe_error_lsb": worst_strobe / lsb_volts,
            "strobes_compared": compared,
            "sweep_worst_lsb": sweep[0],
            **offsets,
            **corner.figures(cal.RUNS),
            "run_minutes": (time.time() - started) / 60,
        }

    measure.report("model", compute)


if __name__ == "__main__":
    main()
