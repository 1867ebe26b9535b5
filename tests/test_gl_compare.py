import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gl_compare  # noqa: E402

HEADER = "time_ns strobe int_rst trim cal_done busy connect snk_en src_en pd_a"
VCCD = 1.8


def calibration(cycles=40, strobe_at=(8, 14, 20), done_at=30):
    """Outputs at every half cycle of a short calibration with comp low."""
    half = np.arange(2 * cycles)
    strobe = np.zeros(len(half), dtype=int)
    trim = np.full(len(half), 32)
    for number, cycle in enumerate(strobe_at):
        strobe[2 * cycle:2 * cycle + 2] = 1
        trim[2 * cycle + 1:] = 32 + sum(16 >> step for step in range(number + 1))
    done = (half >= 2 * done_at).astype(int)
    outputs = {
        "strobe": strobe, "int_rst": strobe, "trim": trim, "cal_done": done, "busy": 1 - done,
        "connect": np.zeros(len(half), dtype=int), "snk_en": 15 * (1 - done), "src_en": 15 * (1 - done),
        "pd_a": np.zeros(len(half), dtype=int),
    }
    return 950 + 500 * half, outputs


def write_trace(path, times_ns, outputs):
    lines = [HEADER]
    for index, time in enumerate(times_ns):
        lines.append(" ".join([str(time)] + [str(outputs[name][index]) for name in HEADER.split()[1:]]))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_table(path, times_ns, outputs, delay_ns=3.0):
    """Node voltages as ngspice would write them, each level switching a few ns after its clock edge."""
    edges = np.array(times_ns, dtype=float) * 1e-9 - 450e-9 + delay_ns * 1e-9
    time = np.concatenate(([0.0], np.ravel(np.column_stack((edges, edges + 0.5e-9))), [edges[-1] + 500e-9]))
    columns = {"time": time}
    for name, nodes in gl_compare.BUSES.items():
        word = np.array(outputs[name])
        for bit, node in enumerate(nodes):
            level = VCCD * ((word >> bit) & 1)
            before = np.concatenate(([level[0]], level[:-1]))
            columns[node] = np.concatenate(([level[0]], np.ravel(np.column_stack((before, level))), [level[-1]]))
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def run(tmp_path, trace_outputs, table_outputs, times_ns):
    trace = write_trace(tmp_path / "trace.txt", times_ns, trace_outputs)
    table = write_table(tmp_path / "ctrl_gl.dat", times_ns, table_outputs)
    return gl_compare.compare(trace, table, VCCD)


def test_matching_sequence_passes(tmp_path):
    times, outputs = calibration()
    samples, report, _ = run(tmp_path, outputs, outputs, times)
    assert samples == len(times)
    assert report == []


def test_events_of_a_known_sequence(tmp_path):
    times, outputs = calibration()
    _, _, found = run(tmp_path, outputs, outputs, times)
    assert found == ["strobe rises 8.95 14.95 20.95", "int_rst falls 9.95 15.95 21.95",
                     "trim codes 32 48 56 60", "cal_done rises 30.95"]


@pytest.mark.parametrize("trace_at, netlist_at", [((8, 14, 20), (7, 14, 20)), ((7, 14, 20), (8, 14, 20))])
def test_strobe_one_cycle_apart_fails(tmp_path, trace_at, netlist_at):
    times, trace = calibration(strobe_at=trace_at)
    _, netlist = calibration(strobe_at=netlist_at)
    _, report, _ = run(tmp_path, trace, netlist, times)
    assert any(line.startswith("strobe differs at 7.95 us") for line in report)
    assert any(line.startswith("trim differs") for line in report)


@pytest.mark.parametrize("trace_at, netlist_at", [(30, 31), (31, 30)])
def test_cal_done_one_cycle_apart_fails(tmp_path, trace_at, netlist_at):
    times, trace = calibration(done_at=trace_at)
    _, netlist = calibration(done_at=netlist_at)
    _, report, _ = run(tmp_path, trace, netlist, times)
    assert report[0].startswith("cal_done differs at 30.95 us")
    assert [line.split()[0] for line in report if not line.startswith(" ")] == ["cal_done", "busy", "snk_en", "src_en"]


def test_cal_done_never_rising_is_named(tmp_path):
    times, trace = calibration()
    _, netlist = calibration(done_at=100)
    _, report, found = run(tmp_path, trace, netlist, times)
    assert found[-1] == "cal_done rises never"
    assert report[0].startswith("cal_done differs")


def test_skipped_trim_code_fails(tmp_path):
    times, outputs = calibration()
    wrong = dict(outputs, trim=np.where(outputs["trim"] == 56, 60, outputs["trim"]))
    _, report, _ = run(tmp_path, outputs, wrong, times)
    assert report[0].startswith("trim differs")


def test_missing_table_fails(tmp_path):
    times, outputs = calibration()
    trace = write_trace(tmp_path / "trace.txt", times, outputs)
    with pytest.raises(gl_compare.CompareError, match="no such table"):
        gl_compare.compare(trace, tmp_path / "absent.dat", VCCD)


def test_missing_trace_fails(tmp_path):
    times, outputs = calibration()
    table = write_table(tmp_path / "ctrl_gl.dat", times, outputs)
    with pytest.raises(gl_compare.CompareError, match="no such trace"):
        gl_compare.compare(tmp_path / "absent.txt", table, VCCD)


def test_unknown_trace_value_fails(tmp_path):
    times, outputs = calibration()
    table = write_table(tmp_path / "ctrl_gl.dat", times, outputs)
    trace = write_trace(tmp_path / "trace.txt", times, outputs)
    lines = trace.read_text().splitlines()
    lines[3] = lines[3].replace(" 32 ", " x ", 1)
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(gl_compare.CompareError, match="not a plain number"):
        gl_compare.compare(trace, table, VCCD)


def test_truncated_trace_line_fails(tmp_path):
    times, outputs = calibration()
    table = write_table(tmp_path / "ctrl_gl.dat", times, outputs)
    trace = write_trace(tmp_path / "trace.txt", times, outputs)
    trace.write_text(trace.read_text().rsplit(" ", 3)[0] + "\n")
    with pytest.raises(gl_compare.CompareError, match="fields where the header has"):
        gl_compare.compare(trace, table, VCCD)


def test_trace_without_header_fails(tmp_path):
    times, outputs = calibration()
    table = write_table(tmp_path / "ctrl_gl.dat", times, outputs)
    trace = write_trace(tmp_path / "trace.txt", times, outputs)
    trace.write_text("\n".join(trace.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(gl_compare.CompareError, match="header"):
        gl_compare.compare(trace, table, VCCD)


def test_table_missing_a_node_fails(tmp_path):
    times, outputs = calibration()
    trace = write_trace(tmp_path / "trace.txt", times, outputs)
    table = write_table(tmp_path / "ctrl_gl.dat", times, outputs)
    lines = table.read_text().splitlines()
    lines[0] = lines[0].replace("v(cal_done)", "v(done)")
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(gl_compare.CompareError, match="no column v\\(cal_done\\)"):
        gl_compare.compare(trace, table, VCCD)


def test_garbled_table_fails(tmp_path):
    times, outputs = calibration()
    trace = write_trace(tmp_path / "trace.txt", times, outputs)
    table = write_table(tmp_path / "ctrl_gl.dat", times, outputs)
    lines = table.read_text().splitlines()
    lines[5] = lines[5][:40]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(gl_compare.CompareError):
        gl_compare.compare(trace, table, VCCD)


def test_short_simulation_fails(tmp_path):
    times, outputs = calibration()
    trace = write_trace(tmp_path / "trace.txt", times, outputs)
    table = write_table(tmp_path / "ctrl_gl.dat", times[:-10], {name: values[:-10] for name, values in outputs.items()})
    with pytest.raises(gl_compare.CompareError, match="the simulation covers"):
        gl_compare.compare(trace, table, VCCD)


def test_level_between_rails_fails(tmp_path):
    times, outputs = calibration()
    trace = write_trace(tmp_path / "trace.txt", times, outputs)
    table = write_table(tmp_path / "ctrl_gl.dat", times, outputs)
    lines = table.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(pd_a)")
    for number in range(1, len(lines)):
        fields = lines[number].split()
        fields[column] = "9.0e-01"
        lines[number] = " ".join(fields)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(gl_compare.CompareError, match="away from both rails"):
        gl_compare.compare(trace, table, VCCD)
