import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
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


def test_both_picks_without_a_request(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LOOP_PICK", raising=False)
    monkeypatch.delenv("CAL_LOOP_SEEDS", raising=False)
    assert cal_loop.requested() == ("pick", None)
    monkeypatch.setenv("CAL_LOOP_SEEDS", "19,4")
    assert cal_loop.requested() == ("seeds", [19, 4])


@pytest.mark.parametrize("listed", ["", "4;5", "four"])
def test_garbled_seeds_fail(monkeypatch, listed):
    monkeypatch.delenv("SIGNOFF_LOOP_PICK", raising=False)
    monkeypatch.setenv("CAL_LOOP_SEEDS", listed)
    with pytest.raises(measure.MeasureError):
        cal_loop.requested()


def test_loop_deck_keeps_trtol_before_its_transient():
    lines = cal_loop.loop_deck(HEADER, "* cells").splitlines()
    assert lines.index("set xtrtol=7") < next(number for number, line in enumerate(lines) if line.startswith("tran "))


def test_pick_of_a_sign_off_run(monkeypatch):
    monkeypatch.setenv("CAL_LOOP_SEEDS", "19,4")
    monkeypatch.setenv("SIGNOFF_LOOP_PICK", "2.0")
    assert cal_loop.requested() == ("pick", 2)
    monkeypatch.setenv("SIGNOFF_LOOP_PICK", "1")
    assert cal_loop.requested() == ("pick", 1)


@pytest.mark.parametrize("given", ["1.5", "one", "", "0", "3", "-1", "nan", "inf", "1.0.0"])
def test_garbled_sign_off_pick_fails(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_LOOP_PICK", given)
    with pytest.raises(measure.MeasureError):
        cal_loop.requested()


@pytest.mark.parametrize("balances", [{1: 30.1, 2: 32.85, 3: 32.69, 4: 33.4, 5: 32.8},
                                      {5: 32.8, 4: 33.4, 3: 32.69, 2: 32.85, 1: 30.1}])
def test_pick_takes_the_lowest_balances_above_the_floor(balances):
    assert cal_loop.pick(balances) == [5, 2]


def test_pick_without_two_balances_above_the_floor_fails():
    with pytest.raises(measure.MeasureError):
        cal_loop.pick({1: 30.1, 2: 32.7, 3: 34.0})


def test_balance_from_three_codes():
    assert cal_loop.balance(100e-6, 109.6e-6, 118.9e-6, 109.6e-6 + 0.3e-6 * 0.8) == pytest.approx(32.8)


def test_quick_balance_reads_its_deck(tmp_path, monkeypatch):
    printed = "source_current 0 1.0e-4\nsource_current 32 1.096e-4\nsource_current 63 1.189e-4\nsink_current 1.0984e-4\n"
    decks = []
    monkeypatch.setattr(cal_loop.cal, "ngspice", lambda deck, folder, name: decks.append(deck) or printed)
    deck = cal_loop.dc_deck(HEADER, "* cells", 1.8, cal_loop.QUICK_CODES)
    assert cal_loop.quick_balance(deck, tmp_path, {"xdut.iref": 1.0}) == pytest.approx(32.8)
    assert ".nodeset v(xdut.iref)=1" in decks[0]
    assert cal_loop.quick_balance(deck, tmp_path, None) == pytest.approx(32.8)
    assert ".nodeset" not in decks[1]


@pytest.mark.parametrize("printed", ["source_current 0 1.0e-4\nsource_current 63 1.189e-4\nsink_current 1.0984e-4\n",
                                     "source_current 0 1.0e-4\nsource_current 32 x\nsource_current 63 1.189e-4\n"
                                     "sink_current 1.0984e-4\n",
                                     "source_current 0 1.0e-4\nsource_current 32 1.096e-4\nsource_current 63 1.189e-4\n"])
def test_quick_balance_of_a_garbled_run_fails(tmp_path, monkeypatch, printed):
    monkeypatch.setattr(cal_loop.cal, "ngspice", lambda deck, folder, name: printed)
    with pytest.raises(measure.MeasureError):
        cal_loop.quick_balance(cal_loop.dc_deck(HEADER, "* cells", 1.8, cal_loop.QUICK_CODES), tmp_path, None)


def test_quick_deck_sets_each_code():
    deck = cal_loop.dc_deck(HEADER, "* cells", 1.8, cal_loop.QUICK_CODES)
    assert [line for line in deck.splitlines() if line.startswith("alter vcode")] == \
        ["alter vcode dc=0", "alter vcode dc=32", "alter vcode dc=63"]
    assert cal.SWEEP not in deck
