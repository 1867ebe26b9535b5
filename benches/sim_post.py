#!/usr/bin/env python3
"""Figures of the full-loop bench from the table that benches/sim.sp writes."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

FULL_SCALE = 125e-6
GUARD = 0.5e-6
COLUMNS = ["time", "v(connect)", "i(vsense)", "v(cal_done)", "v(rst_n)", "v(vccd)", "i(vvdd)", "i(vvccd)"] + [f"v(trim{bit})" for bit in range(6)]


def figures(table):
    time, current = table["time"], table["i(vsense)"]
    half = float(table["v(vccd)"][-1]) / 2
    phases = measure.phase_charges(time, current, table["v(connect)"], half, GUARD)
    if len(phases) != 4:
        raise measure.MeasureError(f"{len(phases)} electrode phases, where two pulses make 4")
    mismatch = measure.pulse_mismatch_pct(phases, FULL_SCALE)
    cathodic_end = phases[0][1]
    cal_time, code = measure.calibration(table)
    result = {
        "mismatch_pct": measure.worst_magnitude(mismatch),
        "sink_ua": -1e6 * measure.average(time, current, cathodic_end - 40e-6, cathodic_end),
        "cal_time_us": 1e6 * cal_time,
        "trim_code": code,
        "analog_overhead_ua": 1e6 * max(measure.phase_overhead(time, measure.supply_current(table), current,
                                                               table["v(connect)"], half)),
    }
    for number, pulse in enumerate(mismatch, 1):
        result[f"pulse{number}_mismatch_pct"] = pulse
    for number, (start, stop, charge) in enumerate(phases, 1):
        result[f"phase{number}_nc"] = 1e9 * charge
        result[f"phase{number}_us"] = 1e6 * (stop - start)
    return result


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    measure.report("sim_post", lambda: figures(measure.read_table(folder / "sim.dat", COLUMNS)))


if __name__ == "__main__":
    main()
