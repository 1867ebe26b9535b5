#!/usr/bin/env python3
"""Plot of a full-loop run: electrode current and voltage, trim code and cal_done."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

COLUMNS = ["time", "i(vsense)", "v(elec)", "v(vmid)", "v(cal_done)", "v(vccd)"] + [f"v(trim{bit})" for bit in range(6)]


def main():
    folder, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    netlist = sys.argv[3] if len(sys.argv) > 3 else "schematic"
    try:
        table = measure.read_table(folder / "sim.dat", COLUMNS)
    except measure.MeasureError as error:
        sys.exit(f"plot_sim: {error}")
    time = table["time"] * 1e6
    half = table["v(vccd)"] / 2
    code = sum((table[f"v(trim{bit})"] > half) * (1 << bit) for bit in range(6))

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7), dpi=90)
    axes[0].plot(time, table["i(vsense)"] * 1e6, lw=0.8)
    axes[0].set_ylabel("elec current (uA)")
    axes[1].plot(time, (table["v(elec)"] - table["v(vmid)"]) * 1e3, lw=0.8)
    axes[1].set_ylabel("elec - vmid (mV)")
    axes[2].step(time, code, where="post", lw=0.8)
    axes[2].set_ylabel("trim code")
    axes[3].plot(time, table["v(cal_done)"], lw=0.8)
    axes[3].set_ylabel("cal_done (V)")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"AMPLE full loop, {netlist}, {folder.name}")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
