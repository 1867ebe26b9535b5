#!/usr/bin/env python3
"""Compare the outputs of the controller's kit-cell netlist in ngspice with its Icarus trace."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

BUSES = {
    "strobe": ["v(strobe)"],
    "int_rst": ["v(int_rst)"],
    "trim": [f"v(trim{bit})" for bit in range(6)],
    "cal_done": ["v(cal_done)"],
    "busy": ["v(busy)"],
    "connect": ["v(connect)"],
    "snk_en": [f"v(snk_en{bit})" for bit in range(4)],
    "src_en": [f"v(src_en{bit})" for bit in range(4)],
    "pd_a": ["v(pd_a)"],
}
RAIL_SHARE = 0.1


class CompareError(Exception):
    pass


def read_trace(path):
    """Sample times in seconds and one integer column per output, from the Icarus trace."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such trace")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0][0] != "time_ns":
        raise CompareError(f"{path}: no header line starting with time_ns")
    names = lines[0][1:]
    unknown = [name for name in names if name not in BUSES]
    if unknown or not names:
        raise CompareError(f"{path}: unknown columns {' '.join(unknown) or '(none)'}")
    if len(lines) < 3:
        raise CompareError(f"{path}: fewer than two samples")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names) + 1:
            raise CompareError(f"{path}:{number}: {len(fields)} fields where the header has {len(names) + 1}")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise CompareError(f"{path}:{number}: a value is not a plain number: {' '.join(fields)}") from None
    rows = np.array(rows, dtype=np.int64)
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise CompareError(f"{path}: sample times do not increase")
    return rows[:, 0] * 1e-9, {name: rows[:, index + 1] for index, name in enumerate(names)}


def sample_netlist(table, times, names, vccd):
    """Each output as an integer at the trace's sample times; a level away from both rails is an error."""
    time = table["time"]
    if times[0] < time[0] or times[-1] > time[-1]:
        raise CompareError(f"the simulation covers {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                           f"the trace {times[0] * 1e6:g} to {times[-1] * 1e6:g} us")
    values = {}
    for name in names:
        word = np.zeros(len(times), dtype=np.int64)
        for bit, column in enumerate(BUSES[name]):
            level = np.interp(times, time, table[column]) / vccd
            undefined = np.flatnonzero((level > RAIL_SHARE) & (level < 1 - RAIL_SHARE))
            if len(undefined):
                first = undefined[0]
                raise CompareError(f"{column} is {level[first] * vccd:.3f} V at {times[first] * 1e6:g} us, "
                                   "away from both rails")
            word |= (level > 0.5).astype(np.int64) << bit
        values[name] = word
    return values


def changes(times, values):
    steps = np.flatnonzero(np.diff(values)) + 1
    return [f"{times[step] * 1e6:g}:{values[step]}" for step in steps]


def events(times, values):
    """Strobe rises, integrator reset releases, trim codes and the rise of cal_done, as a reader checks them."""
    found = []
    if "strobe" in values:
        rises = np.flatnonzero(np.diff(values["strobe"]) > 0) + 1
        found.append("strobe rises " + " ".join(f"{times[step] * 1e6:g}" for step in rises))
    if "int_rst" in values:
        falls = np.flatnonzero(np.diff(values["int_rst"]) < 0) + 1
        found.append("int_rst falls " + " ".join(f"{times[step] * 1e6:g}" for step in falls))
    if "trim" in values:
        steps = np.flatnonzero(np.diff(values["trim"])) + 1
        found.append("trim codes " + " ".join(str(values["trim"][step]) for step in np.concatenate(([0], steps))))
    if "cal_done" in values:
        rises = np.flatnonzero(np.diff(values["cal_done"]) > 0) + 1
        found.append("cal_done rises " + (f"{times[rises[0]] * 1e6:g}" if len(rises) else "never"))
    return found


def compare(trace_path, table_path, vccd):
    times, reference = read_trace(trace_path)
    columns = ["time"] + [column for name in reference for column in BUSES[name]]
    try:
        table = measure.read_table(table_path, columns)
    except measure.MeasureError as error:
        raise CompareError(str(error)) from None
    netlist = sample_netlist(table, times, list(reference), vccd)
    report = []
    for name in reference:
        wrong = np.flatnonzero(reference[name] != netlist[name])
        if len(wrong):
            first = wrong[0]
            report.append(f"{name} differs at {times[first] * 1e6:g} us (trace {reference[name][first]}, "
                          f"netlist {netlist[name][first]}), {len(wrong)} samples in all")
            report.append(f"  trace changes (us:value)   {' '.join(changes(times, reference[name])[:12])}")
            report.append(f"  netlist changes (us:value) {' '.join(changes(times, netlist[name])[:12])}")
    return len(times), report, events(times, netlist)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", help="Icarus trace of tests/ctrl_trace.sv")
    parser.add_argument("table", help="wrdata table of tests/ctrl_gl.sp")
    parser.add_argument("--vccd", type=float, default=1.8)
    args = parser.parse_args()
    try:
        samples, report, found = compare(args.trace, args.table, args.vccd)
    except CompareError as error:
        sys.exit(f"gl_compare: {error}")
    print("netlist (us): " + "; ".join(found))
    if report:
        print("\n".join(report))
        sys.exit(f"gl_compare: the netlist departs from the trace in {sum(not line.startswith(' ') for line in report)} outputs")
    print(f"gl_compare: {samples} samples of every output agree")


if __name__ == "__main__":
    main()
