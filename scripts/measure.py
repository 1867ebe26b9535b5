"""Waveform figures of the AMPLE benches, from tables that ngspice writes with wrdata."""
import math
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows and header differ in length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: rows[:, header.index(name)] for name in names}
    if "time" in table and np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossing(time, signal, level, edge="rise", count=1, after=None):
    """Time of the count-th crossing of level on the given edge, by linear interpolation."""
    above = signal > level
    if edge == "rise":
        steps = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    if after is not None:
        steps = steps[time[steps + 1] > after]
    if len(steps) < count:
        raise MeasureError(f"no {edge} crossing number {count} of {level:g}")
    index = steps[count - 1]
    t0, t1, y0, y1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def _value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def integral(time, signal, start, stop):
    """Trapezoidal integral over [start, stop], which must lie inside the record."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([_value_at(time, signal, start)], signal[inside], [_value_at(time, signal, stop)]))
    return float(np.sum((t[1:] - t[:-1]) * (y[1:] + y[:-1]) / 2))


def average(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def high_intervals(time, control, level):
    """Complete intervals in which control is above level."""
    rises = [crossing(time, control, level, "rise", n + 1) for n in range(_count(time, control, level, "rise"))]
    intervals = []
    for rise in rises:
        try:
            intervals.append((rise, crossing(time, control, level, "fall", 1, after=rise)))
        except MeasureError:
            break
    return intervals


def _count(time, signal, level, edge):
    above = signal > level
    if edge == "rise":
        return int(np.count_nonzero(~above[:-1] & above[1:]))
    return int(np.count_nonzero(above[:-1] & ~above[1:]))


def phase_charges(time, current, control, level, guard):
    """Charge through the electrode in each interval where control is high, widened by guard on both sides."""
    phases = []
    for start, stop in high_intervals(time, control, level):
        phases.append((start, stop, integral(time, current, start - guard, stop + guard)))
    return phases


def pulse_mismatch_pct(phases, full_scale):
    """Net charge of each cathodic-anodic pair over full scale times the cathodic width, in %FS."""
    if len(phases) < 2 or len(phases) % 2:
        raise MeasureError(f"{len(phases)} phases do not make whole pulses")
    figures = []
    for cathodic, anodic in zip(phases[0::2], phases[1::2]):
        if not (cathodic[2] < 0 < anodic[2]):
            raise MeasureError("a pulse is not cathodic first and anodic second")
        width = cathodic[1] - cathodic[0]
        figures.append(100 * (cathodic[2] + anodic[2]) / (full_scale * width))
    return figures


def worst_magnitude(values):
    """The largest magnitude among values."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite value to choose from")
    return max(abs(value) for value in values)


def settle_time(time, signal, start, stop, fraction=0.95):
    """From start until signal last crosses fraction of its value at stop, moving towards it."""
    final = _value_at(time, signal, stop)
    if final == 0:
        raise MeasureError("the final value is zero")
    window = (time >= start) & (time <= stop)
    t, y = time[window], signal[window] / final
    if len(t) < 2:
        raise MeasureError("the settling window holds no samples")
    below = y < fraction
    if not below.any():
        return 0.0
    last = int(np.flatnonzero(below)[-1])
    if last == len(t) - 1:
        raise MeasureError("the signal never reaches its settling band")
    t0, t1, y0, y1 = t[last], t[last + 1], y[last], y[last + 1]
    return float(t0 + (fraction - y0) * (t1 - t0) / (y1 - y0) - start)


def print_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


TRIM_COLUMNS = [f"v(trim{bit})" for bit in range(6)]


def calibration(table, settle=1e-6):
    """Time from the rise of rst_n to the rise of cal_done, and the trim code settle after cal_done."""
    time = table["time"]
    half = float(table["v(vccd)"][-1]) / 2
    release = crossing(time, table["v(rst_n)"], half, "rise")
    done = crossing(time, table["v(cal_done)"], half, "rise", after=release)
    if done + settle > time[-1]:
        raise MeasureError(f"the run ends within {1e6 * settle:g} us of cal_done")
    code = sum(1 << bit for bit, name in enumerate(TRIM_COLUMNS) if np.interp(done + settle, time, table[name]) > half)
    return done - release, code


def report(program, compute):
    """Print the figures that compute() returns, or leave with the reason none can be measured."""
    try:
        for name, value in compute().items():
            print_figure(name, value)
    except MeasureError as error:
        sys.exit(f"{program}: {error}")


def supply_current(table):
    """Current drawn from vdd and vccd together; a source's own current is negative when it delivers."""
    return -(table["i(vvdd)"] + table["i(vvccd)"])


def phase_overhead(time, supply, electrode, connect, threshold, window=40e-6):
    """Supply current less the current sourced into the electrode, averaged over the middle of each phase."""
    delivered = supply - np.maximum(electrode, 0)
    phases = high_intervals(time, connect, threshold)
    if not phases:
        raise MeasureError("no electrode phase")
    if min(stop - start for start, stop in phases) < window:
        raise MeasureError(f"a phase is shorter than the {window * 1e6:g} us window")
    return [average(time, delivered, (start + stop - window) / 2, (start + stop + window) / 2) for start, stop in phases]
