import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import sim_post  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def biphasic(cathodic_ua, anodic_ua, pulses=1, width=50e-6, gap=10e-6, step=50e-9):
    """Electrode current and connect control of whole pulses, cathodic first."""
    time = np.arange(0, pulses * (2 * width + gap + 40e-6) + 20e-6, step)
    current = np.zeros_like(time)
    connect = np.zeros_like(time)
    start = 10e-6
    for pulse in range(pulses):
        cathodic = (time >= start) & (time < start + width)
        anodic = (time >= start + width + gap) & (time < start + 2 * width + gap)
        current[cathodic] = -cathodic_ua[pulse] * 1e-6
        current[anodic] = anodic_ua[pulse] * 1e-6
        connect[cathodic | anodic] = 1.8
        start += 2 * width + gap + 40e-6
    return time, current, connect


# reading tables
def test_table_reads_named_columns(tmp_path):
    path = write_table(tmp_path / "t.dat", {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([1.0, 2.0, 3.0])})
    table = measure.read_table(path, ["time", "v(a)"])
    assert table["v(a)"].tolist() == [1.0, 2.0, 3.0]


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["time"])


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.zeros(3)})
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(b)"])


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time v(a)\n0 1\n1 x2\n2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(a)"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time v(a)\n0 1\n1\n2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(a)"])


def test_nan_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time v(a)\n0 1\n1 nan\n2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(a)"])


# crossings, integrals, averages
def test_crossing_of_a_ramp():
    time = np.linspace(0, 10e-6, 11)
    signal = np.concatenate((np.linspace(0, 1.8, 6), np.linspace(1.44, 0, 5)))
    assert measure.crossing(time, signal, 0.9, "rise") == pytest.approx(2.5e-6)
    assert measure.crossing(time, signal, 0.9, "fall") == pytest.approx(7.5e-6)


def test_missing_crossing_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, np.zeros(5), 0.9, "rise")


def test_integral_of_a_constant():
    time = np.linspace(0, 100e-6, 1001)
    current = np.full_like(time, 125e-6)
    assert measure.integral(time, current, 10e-6, 60e-6) == pytest.approx(6.25e-9, rel=1e-9)
    assert measure.average(time, current, 10e-6, 60e-6) == pytest.approx(125e-6, rel=1e-9)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, np.ones(11), 0.5e-6, 2e-6)


# phases and mismatch
def test_phase_charges_know_the_answer():
    time, current, connect = biphasic([125], [125])
    phases = measure.phase_charges(time, current, connect, 0.9, 0.5e-6)
    assert len(phases) == 2
    assert phases[0][2] == pytest.approx(-6.25e-9, rel=2e-3)
    assert phases[1][2] == pytest.approx(6.25e-9, rel=2e-3)
    assert phases[0][1] - phases[0][0] == pytest.approx(50e-6, rel=2e-3)


@pytest.mark.parametrize("anodic, expected", [(126.25, 1.0), (123.75, -1.0)])
def test_mismatch_has_the_sign_of_the_net_charge(anodic, expected):
    time, current, connect = biphasic([125], [anodic])
    phases = measure.phase_charges(time, current, connect, 0.9, 0.5e-6)
    assert measure.pulse_mismatch_pct(phases, 125e-6)[0] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("values", [[-0.3, 0.1], [0.1, -0.3], [0.3, -0.1], [-0.1, 0.3]])
def test_worst_is_taken_by_magnitude(values):
    assert measure.worst_magnitude(values) == pytest.approx(0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([])


def test_anodic_first_fails():
    time, current, connect = biphasic([125], [125])
    phases = measure.phase_charges(time, -current, connect, 0.9, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.pulse_mismatch_pct(phases, 125e-6)


def test_settle_time_of_a_first_order_step():
    time = np.linspace(0, 20e-6, 20001)
    tau = 1e-6
    signal = np.where(time < 2e-6, 0.0, 1 - np.exp(-(time - 2e-6) / tau))
    assert measure.settle_time(time, signal, 2e-6, 20e-6) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settle_time_of_a_falling_step():
    time = np.linspace(0, 20e-6, 20001)
    signal = np.where(time < 2e-6, 0.0, -(1 - np.exp(-(time - 2e-6) / 0.5e-6)))
    assert measure.settle_time(time, signal, 2e-6, 20e-6) == pytest.approx(0.5e-6 * math.log(20), rel=1e-3)


# full-loop figures
def sim_table(cathodic, anodic, sink_overhead=22e-6, source_overhead=22e-6):
    time, current, connect = biphasic(cathodic, anodic, pulses=2)
    table = {"time": time, "i(vsense)": current, "v(connect)": connect, "v(vccd)": np.full_like(time, 1.8)}
    supply = np.where(current < 0, sink_overhead, 0) + np.where(current > 0, source_overhead + current, 0)
    table["i(vvdd)"], table["i(vvccd)"] = -0.95 * supply, -0.05 * supply
    table["v(rst_n)"] = np.where(time > 1e-6, 1.8, 0.0)
    table["v(cal_done)"] = np.where(time > 5e-6, 1.8, 0.0)
    for bit in range(6):
        table[f"v(trim{bit})"] = np.full_like(time, 1.8 if bit in (1, 5) else 0.0)
    return table


@pytest.mark.parametrize("anodic", [[125, 124.5], [124.5, 125], [125.5, 125], [125, 125.5]])
def test_sim_figures_take_the_worse_pulse(anodic):
    result = sim_post.figures(sim_table([125, 125], anodic))
    assert result["mismatch_pct"] == pytest.approx(0.4, abs=0.01)
    assert result["sink_ua"] == pytest.approx(125, rel=1e-3)
    assert result["cal_time_us"] == pytest.approx(4, abs=0.1)
    assert result["trim_code"] == 34
    assert result["analog_overhead_ua"] == pytest.approx(22, rel=1e-3)


@pytest.mark.parametrize("sink_overhead, source_overhead", [(21e-6, 23e-6), (23e-6, 21e-6)])
def test_sim_overhead_is_the_worse_phase(sink_overhead, source_overhead):
    result = sim_post.figures(sim_table([125, 125], [125, 125], sink_overhead, source_overhead))
    assert result["analog_overhead_ua"] == pytest.approx(23, rel=1e-3)


def test_sim_figures_fail_on_a_missing_pulse():
    table = sim_table([125, 125], [125, 125])
    table["v(connect)"][table["time"] > 150e-6] = 0
    with pytest.raises(measure.MeasureError):
        sim_post.figures(table)


def test_sim_post_fails_without_its_table(tmp_path):
    with pytest.raises(SystemExit) as stop:
        sys.argv = ["sim_post.py", str(tmp_path)]
        sim_post.main()
    assert stop.value.code not in (0, None)


# settling figures
import settle_post  # noqa: E402


def settle_table(sink_tau, source_tau):
    time = np.linspace(0, 160e-6, 160001)
    connect = np.where(((time > 42e-6) & (time < 92e-6)) | ((time > 102e-6) & (time < 152e-6)), 1.8, 0.0)
    current = np.zeros_like(time)
    sink = (time > 42e-6) & (time < 92e-6)
    source = (time > 102e-6) & (time < 152e-6)
    current[sink] = -125e-6 * (1 - np.exp(-(time[sink] - 42e-6) / sink_tau))
    current[source] = 125e-6 * (1 - np.exp(-(time[source] - 102e-6) / source_tau))
    return {"time": time, "v(con_drv)": connect, "i(vsense)": current, "v(bench)": np.full_like(time, 1.8)}


@pytest.mark.parametrize("sink_tau, source_tau", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_settle_figures_keep_each_path_apart(sink_tau, source_tau):
    result = settle_post.figures(settle_table(sink_tau, source_tau))
    assert result["sink_us"] == pytest.approx(1e6 * sink_tau * math.log(20), rel=2e-3)
    assert result["source_us"] == pytest.approx(1e6 * source_tau * math.log(20), rel=2e-3)
    assert result["sink_end_ua"] == pytest.approx(125, rel=1e-3)


def test_settle_figures_fail_on_a_missing_phase():
    table = settle_table(0.2e-6, 0.2e-6)
    table["v(con_drv)"][table["time"] > 100e-6] = 0
    with pytest.raises(measure.MeasureError):
        settle_post.figures(table)


# supply currents
import power_post  # noqa: E402


def overhead_table(cathodic_ua, anodic_ua, width=50e-6, gap=10e-6, code=31, done=8e-6):
    time, current, connect = biphasic([125], [125], width=width, gap=gap)
    supply = np.where(current < 0, cathodic_ua * 1e-6, 0) + np.where(current > 0, anodic_ua * 1e-6 + current, 0)
    table = {"time": time, "v(connect)": connect, "i(vsense)": current, "i(vvdd)": -0.9 * supply,
             "i(vvccd)": -0.1 * supply, "v(bench)": np.full_like(time, 1.8), "v(vccd)": np.full_like(time, 1.8),
             "v(rst_n)": np.where(time > 1e-6, 1.8, 0.0), "v(cal_done)": np.where(time > done, 1.8, 0.0)}
    for bit in range(6):
        table[f"v(trim{bit})"] = np.full_like(time, 1.8 * ((code >> bit) & 1))
    return table


@pytest.mark.parametrize("cathodic_ua, anodic_ua", [(20.0, 25.0), (25.0, 20.0)])
def test_overhead_is_the_worse_phase_less_the_delivered_current(cathodic_ua, anodic_ua):
    result = power_post.overhead(overhead_table(cathodic_ua, anodic_ua))
    assert result["overhead_ua"] == pytest.approx(25.0, rel=1e-3)
    assert result["cathodic_overhead_ua"] == pytest.approx(cathodic_ua, rel=1e-3)
    assert result["anodic_overhead_ua"] == pytest.approx(anodic_ua, rel=1e-3)


def test_overhead_reports_the_controller_timing():
    result = power_post.overhead(overhead_table(20.0, 20.0, width=48e-6, gap=12e-6, code=29, done=7e-6))
    assert result["cal_time_us"] == pytest.approx(6.0, abs=0.1)
    assert result["trim_code"] == 29
    assert result["cathodic_us"] == pytest.approx(48.0, abs=0.1)
    assert result["gap_us"] == pytest.approx(12.0, abs=0.1)
    assert result["anodic_us"] == pytest.approx(48.0, abs=0.1)


@pytest.mark.parametrize("cathodic_ua, anodic_ua", [(20.0, 25.0), (25.0, 20.0)])
def test_overhead_of_short_phases_leaves_out_their_edges(cathodic_ua, anodic_ua):
    table = overhead_table(cathodic_ua, anodic_ua, width=20e-6)
    time, connect = table["time"], table["v(connect)"]
    rising = np.flatnonzero(np.diff(connect) > 0) + 1
    for first in rising:
        edge = (time >= time[first]) & (time < time[first] + 4e-6)
        table["i(vvdd)"] = np.where(edge, table["i(vvdd)"] - 50e-6, table["i(vvdd)"])
    result = power_post.overhead(table)
    assert result["overhead_ua"] == pytest.approx(25.0, rel=1e-3)
    assert result["cathodic_overhead_ua"] == pytest.approx(cathodic_ua, rel=1e-3)
    assert result["cathodic_us"] == pytest.approx(20.0, abs=0.1)


def test_overhead_fails_on_phases_shorter_than_its_window():
    with pytest.raises(measure.MeasureError, match="shorter"):
        power_post.overhead(overhead_table(20.0, 20.0, width=8e-6))


def test_overhead_fails_without_cal_done():
    table = overhead_table(20.0, 20.0)
    table["v(cal_done)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        power_post.overhead(table)


def test_overhead_fails_on_a_missing_column(tmp_path):
    table = overhead_table(20.0, 20.0)
    del table["v(cal_done)"]
    path = write_table(tmp_path / "overhead.dat", table)
    with pytest.raises(measure.MeasureError, match="v\\(cal_done\\)"):
        measure.read_table(path, power_post.OVERHEAD)


def test_overhead_fails_on_a_phase_shorter_than_its_window():
    time, current, connect = biphasic([125], [125])
    connect = np.where((time > 10e-6) & (time < 40e-6), 1.8, connect)
    connect = np.where(time >= 40e-6, 0.0, connect)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.phase_overhead(time, np.full_like(time, 20e-6), current, connect, 0.9)


def test_powerdown_waits_twenty_microseconds():
    time = np.linspace(0, 80e-6, 8001)
    supply = np.where(time < 43e-6, 10e-6, 50e-9)
    table = {"time": time, "v(pd_a)": np.where(time > 24e-6, 3.3, 0.0), "v(rst_n)": np.where(time > 20e-6, 1.8, 0.0),
             "i(vvdd)": -0.5 * supply, "i(vvccd)": -0.5 * supply, "v(bench)": np.full_like(time, 1.8)}
    assert power_post.powerdown(table)["total_na"] == pytest.approx(50, rel=1e-3)


def test_powerdown_fails_without_power_down():
    time = np.linspace(0, 80e-6, 801)
    table = {"time": time, "v(pd_a)": np.zeros_like(time), "v(rst_n)": np.where(time > 20e-6, 1.8, 0.0),
             "i(vvdd)": np.zeros_like(time), "i(vvccd)": np.zeros_like(time), "v(bench)": np.full_like(time, 1.8)}
    with pytest.raises(measure.MeasureError):
        power_post.powerdown(table)


# reference loop and start-up
import ref_post  # noqa: E402


def two_pole_loop(gain, first_pole, second_pole):
    frequency = np.logspace(0, 8, 801)
    response = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    return {"frequency": frequency, "mag": 20 * np.log10(np.abs(response)), "phase": np.degrees(np.unwrap(np.angle(response)))}


def test_loop_figures_of_a_two_pole_loop():
    table = two_pole_loop(1000.0, 1e3, 1e6)
    unity = table["frequency"][np.argmin(np.abs(table["mag"]))]
    result = ref_post.loop(table)
    assert result["gain_db"] == pytest.approx(60, abs=0.01)
    assert result["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.03)
    expected = 180 - math.degrees(math.atan(result["ugf_khz"] * 1e3 / 1e3) + math.atan(result["ugf_khz"] * 1e3 / 1e6))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert 45 < result["pm_deg"] < 60


def test_positive_feedback_fails():
    table = two_pole_loop(1000.0, 1e3, 1e6)
    table["phase"] = table["phase"] + 180
    with pytest.raises(measure.MeasureError):
        ref_post.loop(table)


def test_loop_without_unity_crossing_fails():
    table = two_pole_loop(1000.0, 1e3, 1e6)
    table["mag"] = table["mag"] + 200
    with pytest.raises(measure.MeasureError):
        ref_post.loop(table)


@pytest.mark.parametrize("fast_tau, slow_tau", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_startup_measures_from_the_end_of_each_ramp(fast_tau, slow_tau):
    def ramp(end, tau):
        time = np.linspace(0, end + 100e-6, 200001)
        return {"time": time, "i(vsense)": 5e-6 * np.where(time < end, 0.0, 1 - np.exp(-np.maximum(time - end, 0) / tau))}
    result = ref_post.startup(ramp(10e-6, fast_tau), ramp(1e-3, slow_tau))
    assert result["fast_us"] == pytest.approx(1e6 * fast_tau * math.log(100), rel=2e-3)
    assert result["slow_us"] == pytest.approx(1e6 * slow_tau * math.log(100), rel=2e-3)
    assert result["iref_ua"] == pytest.approx(5, rel=1e-3)


def test_startup_before_the_ramp_end_is_zero():
    time = np.linspace(0, 110e-6, 11001)
    early = {"time": time, "i(vsense)": 5e-6 * (1 - np.exp(-time / 0.5e-6))}
    assert ref_post.startup(early, early)["fast_us"] == 0


def test_dead_reference_fails():
    time = np.linspace(0, 110e-6, 1101)
    dead = {"time": time, "i(vsense)": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        ref_post.startup(dead, dead)


def test_report_prints_figures(capsys):
    measure.report("bench", lambda: {"first_us": 1.5, "second_pct": -0.25})
    assert capsys.readouterr().out == "first_us = 1.5\nsecond_pct = -0.25\n"


@pytest.mark.parametrize("result", [{"figure": math.nan}, {"figure": math.inf}])
def test_report_refuses_a_value_that_is_not_finite(result):
    with pytest.raises(SystemExit):
        measure.report("bench", lambda: result)


def test_report_leaves_on_a_measure_error():
    def broken():
        raise measure.MeasureError("no crossing")
    with pytest.raises(SystemExit, match="bench: no crossing"):
        measure.report("bench", broken)


def calibration_trace(code, done=75e-6, stop=100e-6):
    time = np.arange(0, stop, 0.1e-6)
    table = {"time": time, "v(vccd)": np.full_like(time, 1.8), "v(rst_n)": np.where(time > 20e-6, 1.8, 0.0),
             "v(cal_done)": np.where(time > done, 1.8, 0.0)}
    for bit in range(6):
        table[f"v(trim{bit})"] = np.full_like(time, 1.8 * ((code >> bit) & 1))
    return table


def test_calibration_known_answer():
    cal_time, code = measure.calibration(calibration_trace(45))
    assert code == 45
    assert cal_time == pytest.approx(55e-6, abs=0.2e-6)


def test_calibration_ending_at_cal_done_fails():
    with pytest.raises(measure.MeasureError):
        measure.calibration(calibration_trace(45, done=99.5e-6))
