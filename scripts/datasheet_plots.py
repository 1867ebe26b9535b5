#!/usr/bin/env python3
"""Plots of the datasheet, from the run folders of one sign-off run of signoff/ample.toml."""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
FULL_SCALE = 125e-6


def figures_of(path):
    """The 'name = number' lines of a command bench's log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such log")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", path.read_text(errors="replace")):
        try:
            found[name] = float(value)
            if not np.isfinite(found[name]):
                raise ValueError
        except ValueError:
            raise measure.MeasureError(f"{path}: {name} is not a number ({value})") from None
    return found


def samples(spec, corner):
    """Sample folders of the calibration bench at one corner, in sample order."""
    folders = [path for path in (spec / "cal").glob(f"{corner}_sample_*") if path.is_dir()]
    if not folders:
        raise measure.MeasureError(f"{spec / 'cal'}: no samples at {corner}")
    return sorted(folders, key=lambda path: int(path.name.rsplit("_", 1)[1]))


def save(figure, target):
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def compliance(spec, target, run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90, sharey=True)
    for corner in CORNERS:
        table = measure.read_table(spec / "compliance" / f"{corner}_vdd_3.0" / "compliance.dat",
                                   ["time", "v(elec)", "sink", "source"])
        sweep = table["time"] >= 40e-6
        elec = table["v(elec)"][sweep]
        for axis, name in zip(axes, ["sink", "source"]):
            current = table[name][sweep]
            middle = np.interp(1.5, elec, current)
            axis.plot(elec, 100 * (current / middle - 1), color=COLOURS[corner], lw=1, label=corner)
    for axis, name in zip(axes, ["Sink", "Source"]):
        axis.set_title(f"{name}, full scale, VDD 3.0 V")
        axis.set_xlabel("electrode voltage (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("current change from 1.5 V (%)")
    axes[1].legend()
    figure.suptitle(f"Output compliance, extracted core, {run}", fontsize=9)
    save(figure, target)


def trim_transfer(spec, target, run):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), dpi=90, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for folder in samples(spec, corner):
            source, sink = cal.parse_currents((folder / "currents.log").read_text(errors="replace"))
            axis.plot(range(cal.CODES), 100 * (np.array(source) - sink) / FULL_SCALE, lw=0.5,
                      color=COLOURS[corner], alpha=0.6)
        axis.axhline(0, color="black", lw=0.6)
        axis.set_title(corner)
        axis.set_xlabel("trim code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("source - sink (%FS)")
    figure.suptitle(f"Trim transfer of 30 mismatch samples, extracted core, {run}", fontsize=9)
    save(figure, target)


def mismatch(spec, target, run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for corner in CORNERS:
        logs = [figures_of(folder / "command.log") for folder in samples(spec, corner)]
        untrimmed = [log["untrimmed_pct"] for log in logs]
        trimmed = [log["trimmed_pct"] for log in logs]
        axes[0].hist(untrimmed, bins=np.arange(-3, 3.01, 0.25), histtype="step", color=COLOURS[corner], label=corner)
        axes[1].hist(trimmed, bins=np.arange(0, 0.201, 0.0125), histtype="step", color=COLOURS[corner], label=corner)
    axes[0].set_xlabel("untrimmed source - sink (%FS)")
    axes[1].set_xlabel("trimmed |source - sink| (%FS)")
    for axis in axes:
        axis.set_ylabel("samples")
        axis.grid(alpha=0.3)
        axis.legend()
    figure.suptitle(f"Mismatch of 30 samples before and after trim, extracted core, {run}", fontsize=9)
    save(figure, target)


def loop_gain(spec, target, run):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.6), dpi=90, sharex=True)
    for corner in CORNERS:
        table = measure.read_table(spec / "loop" / corner / "loop.dat", ["frequency", "mag", "phase"])
        axes[0].semilogx(table["frequency"], table["mag"], color=COLOURS[corner], lw=1, label=corner)
        axes[1].semilogx(table["frequency"], table["phase"], color=COLOURS[corner], lw=1)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].axhline(0, color="black", lw=0.6)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    axes[0].legend()
    figure.suptitle(f"Reference loop gain and phase, {run}", fontsize=9)
    save(figure, target)


def startup(spec, target, run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90, sharey=True)
    for axis, ramp, title in zip(axes, ["fast", "slow"], ["10 us supply ramp", "1 ms supply ramp"]):
        for corner in CORNERS:
            table = measure.read_table(spec / "startup" / corner / f"{ramp}.dat", ["time", "i(vsense)"])
            scale = 1e6 if ramp == "fast" else 1e3
            axis.plot(table["time"] * scale, table["i(vsense)"] * 1e6, color=COLOURS[corner], lw=1, label=corner)
        axis.set_title(title)
        axis.set_xlabel("time (us)" if ramp == "fast" else "time (ms)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("reference current (uA)")
    axes[1].legend()
    figure.suptitle(f"Start-up of the reference, {run}", fontsize=9)
    save(figure, target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a sign-off run, such as build/signoff/ample/spec")
    parser.add_argument("--run", required=True, help="name of the run, printed in each title")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)
    try:
        compliance(spec, out / "datasheet_compliance.png", args.run)
        trim_transfer(spec, out / "datasheet_trim.png", args.run)
        mismatch(spec, out / "datasheet_mismatch.png", args.run)
        loop_gain(spec, out / "datasheet_loop.png", args.run)
        startup(spec, out / "datasheet_startup.png", args.run)
    except measure.MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
