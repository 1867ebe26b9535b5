import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import longrun  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import model_parameters as parameters  # noqa: E402


def gate_table(tau, low=120e-6, high=125e-6):
    """Source current through the gate deck's steps, each a first-order lag."""
    time = np.linspace(0, parameters.STEP_HOLD * (1 + 2 * len(parameters.GATE_STEPS)), 25001)
    current = np.full_like(time, low)
    for number in range(len(parameters.GATE_STEPS)):
        rise = parameters.STEP_HOLD * (1 + 2 * number)
        fall = rise + parameters.STEP_HOLD
        up = (time >= rise) & (time < fall)
        current[up] = high - (high - low) * np.exp(-(time[up] - rise) / tau)
        down = (time >= fall) & (time < fall + parameters.STEP_HOLD)
        current[down] = low + (high - low) * np.exp(-(time[down] - fall) / tau)
    return {"time": time, "i(velec)": current}


def test_gate_tau_known_answer():
    taus = parameters.gate_tau(gate_table(0.3e-6))
    assert len(taus) == 2 * len(parameters.GATE_STEPS)
    assert taus == pytest.approx([0.3e-6] * len(taus), rel=0.02)


def test_gate_tau_of_a_falling_trim_keeps_its_value():
    assert parameters.gate_tau(gate_table(0.4e-6, low=125e-6, high=120e-6)) == pytest.approx([0.4e-6] * 4, rel=0.02)


def test_gate_tau_without_a_step_fails():
    with pytest.raises(measure.MeasureError):
        parameters.gate_tau(gate_table(0.3e-6, low=125e-6, high=125e-6))


def test_gate_tau_of_a_short_record_fails():
    table = gate_table(0.3e-6)
    keep = table["time"] < 2.5 * parameters.STEP_HOLD
    with pytest.raises(measure.MeasureError):
        parameters.gate_tau({name: values[keep] for name, values in table.items()})


def pulse_table(sink=125e-6, source=125e-6, edge=0.0, skip=None):
    """Electrode current and connect of the pulse deck, with an edge charge at each phase start."""
    step = 10e-9
    time = np.arange(0, parameters.PULSE_END, step)
    current = np.zeros_like(time)
    connect = np.zeros_like(time)
    for number, pulse in enumerate(parameters.PULSES):
        if number == skip:
            continue
        start, width, gap = pulse["start"] * 1e-6, pulse["pw"] * 1e-6, max(pulse["ipg"], 3) * 1e-6
        for begin, value in ((start + 2e-6, -sink), (start + 2e-6 + width + gap, source)):
            inside = (time >= begin) & (time < begin + width)
            current[inside] = value
            connect[inside] = 1.8
            first = np.flatnonzero(inside)[0]
            current[first] += edge / step
    return {"time": time, "i(vsense)": current, "v(connect)": connect}


def control_edges(lines, name, rising):
    """Times at which one PWL control of the pulse deck rises or falls."""
    line = next(line for line in lines if line.split()[0] == name)
    values = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
    times, levels = values[0::2], values[1::2]
    return [times[index] for index in range(len(levels) - 1) if (levels[index + 1] > levels[index]) == rising
            and levels[index + 1] != levels[index]]


def test_pulse_controls_run_a_short_gap_as_3():
    lines = parameters.pulse_controls(1.8, parameters.PULSE_CODE)
    sink_off = control_edges(lines, "vsnk_en0", False)
    source_on = control_edges(lines, "vsrc_en0", True)
    closes = control_edges(lines, "vconnect", True)
    opens = control_edges(lines, "vconnect", False)
    assert len(sink_off) == len(source_on) == len(parameters.PULSES)
    assert len(closes) == len(opens) == 2 * len(parameters.PULSES)
    for number, pulse in enumerate(parameters.PULSES):
        anodic = closes[2 * number + 1]
        assert anodic - opens[2 * number] == pytest.approx(max(pulse["ipg"], 3) * parameters.CYCLE)
        assert anodic - source_on[number] == pytest.approx(2 * parameters.CYCLE)
        assert sink_off[number] <= source_on[number] + 1e-12
    assert min(pulse["ipg"] for pulse in parameters.PULSES) < 3


def test_phase_charges_known_answer():
    phases = parameters.phase_charges(pulse_table(sink=125e-6, source=126e-6), 1.8)
    assert len(phases) == 2 * len(parameters.PULSES)
    assert phases[0][1] == pytest.approx(-125e-6 * 50e-6, rel=1e-3)
    assert phases[1][1] == pytest.approx(126e-6 * 50e-6, rel=1e-3)
    assert phases[3][1] == pytest.approx(126e-6 * 5e-6, rel=1e-3)


def test_phase_charges_with_a_pulse_missing_fail():
    with pytest.raises(measure.MeasureError):
        parameters.phase_charges(pulse_table(skip=1), 1.8)


def test_phase_charges_of_reversed_phases_fail():
    with pytest.raises(measure.MeasureError):
        parameters.phase_charges(pulse_table(sink=-125e-6, source=-125e-6), 1.8)


def test_edge_charges_known_answer():
    phases = parameters.phase_charges(pulse_table(sink=125e-6, source=126e-6, edge=2e-12), 1.8)
    source = [126e-6] * 64
    edge_sink, edge_source = parameters.edge_charges(phases, source, 125e-6)
    assert edge_sink == pytest.approx(2e-12, abs=0.05e-12)
    assert edge_source == pytest.approx(2e-12, abs=0.05e-12)


def test_net_edge_charge_known_answer():
    phases = parameters.phase_charges(pulse_table(sink=125e-6, source=126e-6, edge=2e-12), 1.8)
    edge_sink, edge_source = parameters.edge_charges(phases, [126e-6] * 64, 125e-6)
    net = model.net_edge_charge({"edge_charge_sink": edge_sink, "edge_charge_source": edge_source})
    assert net == pytest.approx(4e-12, abs=0.1e-12)


def test_net_edge_charge_keeps_its_sign():
    assert model.net_edge_charge({"edge_charge_sink": 1e-12, "edge_charge_source": -3e-12}) == pytest.approx(-2e-12)
    assert model.net_edge_charge({"edge_charge_sink": -3e-12, "edge_charge_source": 1e-12}) == pytest.approx(-2e-12)


@pytest.mark.parametrize("values", [{"edge_charge_sink": 1e-12}, {"edge_charge_source": 1e-12},
                                    {"edge_charge_sink": math.nan, "edge_charge_source": 1e-12}])
def test_net_edge_charge_with_a_value_missing_or_not_finite_fails(values):
    with pytest.raises(measure.MeasureError):
        model.net_edge_charge(values)


def test_parameter_text_lists_every_name():
    values = {name: 1e-6 for name in parameters.NAMES}
    text = parameters.parameter_text(values)
    assert len(text.splitlines()) == len(parameters.NAMES)
    assert text.splitlines()[0].split()[0] == "source_current_0"


def test_parameter_text_with_a_missing_or_infinite_value_fails():
    values = {name: 1e-6 for name in parameters.NAMES}
    del values["gate_tau"]
    with pytest.raises(measure.MeasureError):
        parameters.parameter_text(values)
    values["gate_tau"] = math.nan
    with pytest.raises(measure.MeasureError):
        parameters.parameter_text(values)


def test_printed_values_in_order():
    text = "strobe_integrator 1 = 0.5\nother = 3\nstrobe_integrator 2 = -1e-3\n"
    assert parameters.printed(text, "strobe_integrator") == [0.5, -1e-3]
    assert parameters.printed("model_code = 33\n", "model_code") == [33]


def test_printed_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        parameters.printed("model_code = 33\n", "sweep_worst_lsb")
    with pytest.raises(measure.MeasureError):
        parameters.printed("model_code = x3\n", "model_code")
    with pytest.raises(measure.MeasureError):
        parameters.printed("model_code = nan\n", "model_code")


def test_pwl_starts_low_and_holds_each_level():
    text = parameters.pwl(1.8, [(1e-6, 1), (2e-6, 1), (3e-6, 0)])
    assert text == "pwl(0 0 1e-06 0 1.0005e-06 1.8 3e-06 1.8 3.0005e-06 0)"
    assert parameters.pwl(1.8, [(1e-6, 0)], 1) == "pwl(0 1.8 1e-06 1.8 1.0005e-06 0)"


def test_strobe_error_known_answer():
    worst, compared = model.strobe_error([0.10, 4.0, -0.52], [0.08, 3.9, -0.50], 0.0)
    assert worst == pytest.approx(0.02)
    assert compared == 2


@pytest.mark.parametrize("transistor, model_values", [([0.1, 0.3], [0.1, 0.2]), ([0.1, 0.2], [0.1, 0.3])])
def test_strobe_error_picks_the_worst_in_either_order(transistor, model_values):
    assert model.strobe_error(transistor, model_values, 0.0)[0] == pytest.approx(0.1)


def test_strobe_error_stops_after_a_different_decision():
    worst, compared = model.strobe_error([0.1, -0.2, 0.5], [0.1, 0.2, 0.0], 0.0)
    assert compared == 2
    assert worst == pytest.approx(0.4)


def test_strobe_error_with_nothing_in_range_fails():
    with pytest.raises(measure.MeasureError):
        model.strobe_error([3.0, 2.0], [3.1, 2.2], 0.0)
    with pytest.raises(measure.MeasureError):
        model.strobe_error([], [], 0.0)


def strobe_table(levels):
    time = np.arange(0, 100e-6, 1e-9)
    table = {"time": time, "v(vccd)": np.full_like(time, 1.8), "v(rst_n)": np.where(time > 20e-6, 1.8, 0.0),
             "v(cal_done)": np.where(time > 80e-6, 1.8, 0.0), "v(vmid)": np.full_like(time, 1.65)}
    strobe = np.zeros_like(time)
    out = np.full_like(time, 1.65)
    for number, level in enumerate(levels):
        start = 30e-6 + 6e-6 * number
        strobe[(time >= start) & (time < start + 1e-6)] = 1.8
        out[(time >= start - 4e-6) & (time < start + 1e-6)] = 1.65 + level
    table["v(strobe)"], table["v(xdut.out)"] = strobe, out
    return table


def test_strobe_integrators_known_answer():
    assert model.strobe_integrators(strobe_table([0.2, -0.1, 0.05])) == pytest.approx([0.2, -0.1, 0.05])


def test_strobe_integrators_without_a_strobe_fail():
    with pytest.raises(measure.MeasureError):
        model.strobe_integrators(strobe_table([]))


@pytest.mark.parametrize("model_phases, transistor", [([1e-12, -3e-12], [0.0, 0.0]), ([0.0, 0.0], [1e-12, -3e-12])])
def test_phase_charge_error_picks_the_worst_in_either_order(model_phases, transistor):
    assert model.phase_charge_error(model_phases, transistor) == pytest.approx(3e-12)


def test_phase_charge_error_of_unequal_lists_fails():
    with pytest.raises(measure.MeasureError):
        model.phase_charge_error([1e-12], [1e-12, 2e-12])
    with pytest.raises(measure.MeasureError):
        model.phase_charge_error([], [])


def test_loop_deck_saves_the_integrator():
    deck = model.loop_deck(".param MC_MM_SWITCH=0", "* cells")
    assert "wrdata cal_loop.dat " + " ".join(model.LOOP_SAVES) in deck
    assert "save " + " ".join(model.LOOP_SAVES) in deck


def test_offsets_known_answer():
    text = "model_code = 33\noffset_code 32 = -18.4\noffset_code 33 = -2.7\noffset_code 34 = 12.9\n"
    found = longrun.offsets(text)
    assert found == {32: -18.4, 33: -2.7, 34: 12.9}
    assert longrun.worst_offset(found, 33) == pytest.approx(18.4)


@pytest.mark.parametrize("values", [(-18.4, 12.9), (18.4, -12.9)])
def test_worst_offset_in_either_order(values):
    assert longrun.worst_offset({32: values[0], 33: 0.0, 34: values[1]}, 33) == pytest.approx(18.4)


def test_worst_offset_at_the_top_code_takes_two():
    assert longrun.worst_offset({62: 3.0, 63: -1.0}, 63) == pytest.approx(3.0)


def test_worst_offset_with_a_code_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        longrun.worst_offset({32: 1.0, 33: 2.0}, 33)
    with pytest.raises(measure.MeasureError):
        longrun.offsets("offset_code 32 = abc\n")
    with pytest.raises(measure.MeasureError):
        longrun.worst_offset(longrun.offsets("nothing here\n"), 33)


TRAIN = "model_code = 33\nsink_width_us = 50.0\noffset_code 32 = -18.4\noffset_code 33 = 2.7\noffset_code 34 = 12.9\n"


def test_train_figures_known_answer():
    code, figures = longrun.train_figures(TRAIN)
    assert code == 33
    assert figures == {"offset_mv": pytest.approx(18.4), "offset_code32_mv": -18.4, "offset_code33_mv": 2.7,
                       "offset_code34_mv": 12.9}


@pytest.mark.parametrize("text", [TRAIN.replace("model_code = 33\n", ""), TRAIN + "model_code = 34\n",
                                  TRAIN.replace("offset_code 34 = 12.9\n", ""), TRAIN.replace("12.9", "1x.9"), ""])
def test_train_figures_with_a_line_missing_or_garbled_fail(text):
    with pytest.raises(measure.MeasureError):
        longrun.train_figures(text)


def test_train_offsets_at_the_model_code():
    code, figures = longrun.train_figures(TRAIN)
    assert model.train_offsets(code, figures, 33)["offset_mv"] == pytest.approx(18.4)


def test_train_offsets_at_another_code_fail():
    code, figures = longrun.train_figures(TRAIN)
    with pytest.raises(measure.MeasureError):
        model.train_offsets(code, figures, 32)


def window_table(capacitance, extra, source, sink):
    """Integrator through the window deck, ramping at the DC net current over capacitance after a step."""
    time = np.arange(0, parameters.WINDOW_OPEN[-1] * 1e-6 + 4.5e-6, 5e-9)
    voltage = np.zeros_like(time)
    for start, code in zip(parameters.WINDOW_OPEN, parameters.WINDOW_CODES):
        inside = (time >= start * 1e-6) & (time <= start * 1e-6 + parameters.WINDOW)
        ramp = (source[code] - sink) * (time[inside] - start * 1e-6) / capacitance
        voltage[inside] = extra / capacitance + ramp
    return {"time": time, "v(xdut.out)": 1.65 + voltage, "v(vmid)": np.full_like(time, 1.65)}


def test_window_fit_known_answer():
    source = [125e-6 + (code - 32.3) * 0.3e-6 for code in range(64)]
    capacitance, charge = parameters.window_fit(window_table(9.5e-12, 0.2e-12, source, 125e-6), source, 125e-6)
    assert capacitance == pytest.approx(9.5e-12, rel=0.01)
    assert charge == pytest.approx(0.2e-12, abs=0.01e-12)


def test_window_fit_of_a_flat_or_short_record_fails():
    source = [125e-6] * 64
    with pytest.raises(measure.MeasureError):
        parameters.window_fit(window_table(9.5e-12, 0.0, source, 125e-6), source, 125e-6)
    source = [125e-6 + (code - 32.3) * 0.3e-6 for code in range(64)]
    table = window_table(9.5e-12, 0.0, source, 125e-6)
    keep = table["time"] < 30e-6
    with pytest.raises(measure.MeasureError):
        parameters.window_fit({name: values[keep] for name, values in table.items()}, source, 125e-6)


def powerup_table(amplitude, tau, settled=0.06e-6):
    time = np.arange(0, parameters.DRIFT_SPANS[-1][1] + 1e-9, 10e-9)
    current = settled + amplitude * np.exp(-(time - parameters.RELEASE) / tau)
    return {"time": time, "i(velec)": current}


def test_drift_known_answer():
    amplitude, tau = parameters.drift(powerup_table(0.2e-6, 30e-6), 0.06e-6)
    assert amplitude == pytest.approx(0.2e-6, rel=0.02)
    assert tau == pytest.approx(30e-6, rel=0.02)


def test_drift_of_a_falling_current_keeps_its_sign():
    amplitude, tau = parameters.drift(powerup_table(-0.2e-6, 20e-6), 0.06e-6)
    assert amplitude == pytest.approx(-0.2e-6, rel=0.02)
    assert tau == pytest.approx(20e-6, rel=0.02)


def test_drift_below_the_floor_is_none():
    assert parameters.drift(powerup_table(1e-9, 30e-6), 0.06e-6)[0] == 0.0


def test_drift_that_grows_or_turns_fails():
    with pytest.raises(measure.MeasureError):
        parameters.drift(powerup_table(0.2e-6, -30e-6), 0.06e-6)
    table = powerup_table(0.2e-6, 30e-6)
    late = table["time"] > 54e-6
    table["i(velec)"][late] = 0.0
    with pytest.raises(measure.MeasureError):
        parameters.drift(table, 0.06e-6)


def test_every_parameter_deck_limits_its_step():
    decks = [parameters.gate_deck("* header", "* cells", 1.8), parameters.window_deck("* header", "* cells", 1.8),
             parameters.powerup_deck("* header", "* cells"), parameters.pulse_deck("* header", "* cells", 1.8)]
    for deck in decks:
        tran = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
        assert len(tran) == 1 and len(tran[0]) == 5
        assert float(tran[0][4]) == parameters.MAX_STEP
