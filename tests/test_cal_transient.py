import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import cal_transient  # noqa: E402
import measure  # noqa: E402

DECK = "\n".join(["* currents", "vcode code 0 0", "vout out 0 1.65", ".option reltol=1e-5 bypass=1", ".control",
                  "set num_threads=1", cal.SWEEP, "let source = i(vout)", "op", ".endc", ".end"]) + "\n"


def test_transient_replaces_the_sweep():
    deck = cal_transient.transient_deck(DECK, 10e-6, 0)
    assert cal.SWEEP not in deck and "\nop\n" not in deck
    assert ".option reltol=1e-05 bypass=0" in deck
    assert f"tran 10n {13 * 10e-6:.9g} 0 5e-08" in deck
    assert deck.count("meas tran held") == 13
    assert "vcode code 0 pwl(0 26 1e-05 26 1.001e-05 27" in deck


def test_transient_without_a_step_limit():
    assert f"tran 10n {13 * 40e-6:.9g}\n" in cal_transient.transient_deck(DECK, 40e-6, 1, 1e-3, 0)


def test_deck_without_sweep_options_takes_them():
    deck = cal_transient.transient_deck(DECK.replace(".option reltol=1e-5 bypass=1\n", ""), 10e-6, 1, 1e-3)
    assert deck.count(".option reltol=0.001 bypass=1\n.control") == 1


@pytest.mark.parametrize("deck", [DECK.replace("vcode code 0 0\n", ""), DECK.replace(cal.SWEEP + "\n", "")])
def test_deck_without_its_parts_fails(deck):
    with pytest.raises(measure.MeasureError):
        cal_transient.transient_deck(deck, 10e-6, 0)


def test_held_currents_against_the_sweep():
    swept = [1e-4 + code * cal.LSB for code in range(64)]
    text = "".join(f"held_current {code} {swept[code] - (0.5 * cal.LSB if code % 2 else 0):.9e}\n"
                   for code in range(cal_transient.FIRST, cal_transient.LAST + 1))
    found = cal_transient.differences(cal_transient.held_currents(text), swept)
    assert found[27] == pytest.approx(-0.5) and found[28] == pytest.approx(0)


@pytest.mark.parametrize("text", ["", "held_current 26 x\n"])
def test_missing_or_garbled_held_current_fails(text):
    with pytest.raises(measure.MeasureError):
        cal_transient.held_currents(text)
