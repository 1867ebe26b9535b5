#!/usr/bin/env python3
"""Supply-current figures from the tables that benches/overhead.sp and benches/powerdown.sp write."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

OVERHEAD = ["time", "v(connect)", "i(vsense)", "i(vvdd)", "i(vvccd)", "v(bench)", "v(vccd)", "v(rst_n)",
            "v(cal_done)"] + measure.TRIM_COLUMNS
POWERDOWN = ["time", "v(pd_a)", "v(rst_n)", "i(vvdd)", "i(vvccd)", "v(bench)"]


# the middle 10 cycles of each 20-cycle phase of benches/overhead.sp
OVERHEAD_WINDOW = 10e-6


def overhead(table):
    """Supply current less the electrode current over the middle 10 us of each phase, with the controller's timing."""
    time, half = table["time"], float(table["v(bench)"][-1]) / 2
    figures = measure.phase_overhead(time, measure.supply_current(table), table["i(vsense)"], table["v(connect)"], half,
                                     window=OVERHEAD_WINDOW)
    if len(figures) != 2:
        raise measure.MeasureError(f"{len(figures)} phases, where one pulse makes 2")
    (cathodic_start, cathodic_stop), (anodic_start, anodic_stop) = measure.high_intervals(time, table["v(connect)"], half)
    cal_time, code = measure.calibration(table)
    return {"overhead_ua": 1e6 * max(figures), "cathodic_overhead_ua": 1e6 * figures[0], "anodic_overhead_ua": 1e6 * figures[1],
            "cal_time_us": 1e6 * cal_time, "trim_code": code, "cathodic_us": 1e6 * (cathodic_stop - cathodic_start),
            "gap_us": 1e6 * (anodic_start - cathodic_stop), "anodic_us": 1e6 * (anodic_stop - anodic_start)}


def powerdown(table):
    """Supply current over 10 us, 20 us after the analog side was told to power down."""
    time, half = table["time"], float(table["v(bench)"][-1]) / 2
    release = measure.crossing(time, table["v(rst_n)"], half, "rise")
    start = measure.crossing(time, table["v(pd_a)"], half, "rise", after=release) + 20e-6
    return {"total_na": 1e9 * measure.average(time, measure.supply_current(table), start, start + 10e-6)}


def main():
    kind = sys.argv[1]
    folder = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        if kind == "overhead":
            return overhead(measure.read_table(folder / "overhead.dat", OVERHEAD))
        if kind == "powerdown":
            return powerdown(measure.read_table(folder / "powerdown.dat", POWERDOWN))
        raise measure.MeasureError(f"unknown figure set {kind!r}")

    measure.report("power_post", compute)


if __name__ == "__main__":
    main()
