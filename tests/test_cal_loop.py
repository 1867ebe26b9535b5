import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal_loop  # noqa: E402
import measure  # noqa: E402
from test_listed import calibration_table as loop_table  # noqa: E402

HEADER = ".lib /kit/sky130.lib.spice tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n"


def test_loop_code_known_answer():
    assert cal_loop.loop_code(loop_table(33)) == 33
    assert cal_loop.loop_code(loop_table(0)) == 0
    assert cal_loop.loop_code(loop_table(63)) == 63


def test_loop_code_reads_after_cal_done():
    table = loop_table(33)
    late = table["time"] > 90e-6
    table["v(trim0)"][late] = 0.0
    assert cal_loop.loop_code(table) == 33


def test_loop_code_without_cal_done_fails():
    with pytest.raises(measure.MeasureError):
        cal_loop.loop_code(loop_table(33, done=1))


def test_loop_code_ending_at_cal_done_fails():
    with pytest.raises(measure.MeasureError):
        cal_loop.loop_code(loop_table(33, done=99.5e-6))


def test_balance_known_answer():
    source = 100e-6 + 0.3e-6 * np.arange(64)
    assert cal_loop.balance_of(source, source[32] + 0.3e-6 * 1.25) == pytest.approx(33.25)


def test_balance_of_a_falling_trim_fails():
    source = 120e-6 - 0.3e-6 * np.arange(64)
    with pytest.raises(measure.MeasureError):
        cal_loop.balance_of(source, 110e-6)


@pytest.mark.parametrize("pairs", [[(33, 33), (31, 33)], [(31, 33), (33, 33)]])
def test_code_error_is_the_worst_in_both_orders(pairs):
    assert cal_loop.code_error(pairs) == 2


def test_code_error_counts_both_signs():
    assert cal_loop.code_error([(34, 33), (33, 33)]) == 1


def test_code_error_without_seeds_fails():
    with pytest.raises(measure.MeasureError):
        cal_loop.code_error([])


def test_mismatch_switched_on_at_the_seed():
    switched = cal_loop.with_mismatch(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in switched
    assert ".option seed=7" in switched
    assert "MC_MM_SWITCH=0" not in switched


@pytest.mark.parametrize("header", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1\n", ""), ""])
def test_mismatch_on_a_garbled_header_fails(header):
    with pytest.raises(measure.MeasureError):
        cal_loop.with_mismatch(header, 7)


def test_seeds_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LOOP_SEED", raising=False)
    monkeypatch.delenv("CAL_LOOP_SEEDS", raising=False)
    assert cal_loop.seeds() == cal_loop.SEEDS
    monkeypatch.setenv("CAL_LOOP_SEEDS", "19,4")
    assert cal_loop.seeds() == [19, 4]


@pytest.mark.parametrize("listed", ["", "4;5", "four"])
def test_garbled_seeds_fail(monkeypatch, listed):
    monkeypatch.delenv("SIGNOFF_LOOP_SEED", raising=False)
    monkeypatch.setenv("CAL_LOOP_SEEDS", listed)
    with pytest.raises(measure.MeasureError):
        cal_loop.seeds()


def test_loop_deck_keeps_trtol_before_its_transient():
    lines = cal_loop.loop_deck(HEADER, "* cells").splitlines()
    assert lines.index("set xtrtol=7") < next(number for number, line in enumerate(lines) if line.startswith("tran "))


def test_seed_of_a_sign_off_run(monkeypatch):
    monkeypatch.setenv("CAL_LOOP_SEEDS", "19,4")
    monkeypatch.setenv("SIGNOFF_LOOP_SEED", "8.0")
    assert cal_loop.seeds() == [8]
    monkeypatch.setenv("SIGNOFF_LOOP_SEED", "7")
    assert cal_loop.seeds() == [7]


@pytest.mark.parametrize("given", ["7.5", "seven", "", "0", "-3", "nan", "inf", "8.0.0"])
def test_garbled_sign_off_seed_fails(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_LOOP_SEED", given)
    with pytest.raises(measure.MeasureError):
        cal_loop.seeds()
