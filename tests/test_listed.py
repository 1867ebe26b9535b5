import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import listed  # noqa: E402
import measure  # noqa: E402
from test_measure import biphasic, write_table  # noqa: E402


def calibration_table(code, release=20e-6, done=75e-6):
    time = np.arange(0, 100e-6, 0.1e-6)
    table = {"time": time, "v(vccd)": np.full_like(time, 1.8),
             "v(rst_n)": np.where(time > release, 1.8, 0.0), "v(cal_done)": np.where(time > done, 1.8, 0.0)}
    for bit in range(6):
        table[f"v(trim{bit})"] = np.full_like(time, 1.8 * ((code >> bit) & 1))
    return table


def test_calibration_known_answer():
    result = listed.calibration(calibration_table(33))
    assert result["trim_code"] == 33
    assert result["cal_time_us"] == pytest.approx(55, abs=0.2)


def test_calibration_without_cal_done_fails():
    table = calibration_table(33, done=1)
    with pytest.raises(measure.MeasureError):
        listed.calibration(table)


def sim_table(cathodic_ua, anodic_ua, edge_pc=0.0):
    time, current, connect = biphasic([cathodic_ua], [anodic_ua])
    start = np.argmax(connect > 0.9)
    current[start:start + 4] -= edge_pc * 1e-12 / (4 * (time[1] - time[0]))
    table = {"time": time, "i(vsense)": current, "v(connect)": connect, "v(vccd)": np.full_like(time, 1.8)}
    return table


def test_edge_charge_known_answer():
    result = listed.edge_charges(sim_table(125, 125, edge_pc=10))
    assert result["phase1_settled_ua"] == pytest.approx(-125, rel=1e-6)
    assert result["phase1_edge_pc"] == pytest.approx(-10, rel=0.02)
    assert result["phase2_edge_pc"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("cathodic, anodic", [(125, 120), (120, 125)])
def test_edge_charge_per_phase_in_both_orders(cathodic, anodic):
    result = listed.edge_charges(sim_table(cathodic, anodic))
    assert result["phase1_settled_ua"] == pytest.approx(-cathodic, rel=1e-6)
    assert result["phase2_settled_ua"] == pytest.approx(anodic, rel=1e-6)


def test_edge_charge_without_phase_fails():
    table = sim_table(125, 125)
    table["v(connect)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        listed.edge_charges(table)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "cal_loop.dat").write_text("time v(cal_done)\n0 x\n1 2\n")
    with pytest.raises(measure.MeasureError):
        listed.figures("cal_loop", tmp_path)


def test_params_go_ahead_of_control():
    deck = "title\n.param pw=50\n.control\ntran 1n 1u\n.endc\n.end\n"
    text = listed.with_params(deck, ["pw=5", "ipg=3"])
    assert text.index(".param pw=5\n") > text.index(".param pw=50\n")
    assert text.index(".param ipg=3") < text.index(".control")


def test_params_without_control_fail():
    with pytest.raises(measure.MeasureError):
        listed.with_params("title\n.end\n", ["pw=5"])


def test_command_figures_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("seed7_balance = 33.26\nseed7_loop_code = 33\nnot a figure\n")
    assert listed.command_figures(log) == {"seed7_balance": 33.26, "seed7_loop_code": 33}


@pytest.mark.parametrize("text", ["", "seed7_balance = high\n", "nothing here\n"])
def test_command_figures_garbled_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(measure.MeasureError):
        listed.command_figures(log)


def test_command_figures_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        listed.command_figures(tmp_path / "command.log")
