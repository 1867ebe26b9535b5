import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402

LSB = 0.3125e-6


def ideal_source(sink=125e-6, offset_codes=0.0):
    """A source that balances the sink at 32 + offset_codes, one LSB a code."""
    return [sink + (code - 32 - offset_codes) * LSB for code in range(64)]


def test_figures_of_an_ideal_trim():
    figures = cal.cal_figures(ideal_source(), 125e-6, 32)
    assert figures["untrimmed_pct"] == pytest.approx(0)
    assert figures["trimmed_pct"] == pytest.approx(0)
    assert figures["step_min_lsb"] == pytest.approx(1)
    assert figures["step_mean_pct"] == pytest.approx(0.25)
    assert figures["reach_min_pct"] == pytest.approx(7.75)


@pytest.mark.parametrize("shift, untrimmed", [(4, -1.0), (-4, 1.0)])
def test_untrimmed_keeps_its_sign_and_trimmed_is_a_magnitude(shift, untrimmed):
    source = ideal_source(offset_codes=shift)
    figures = cal.cal_figures(source, 125e-6, 32 + shift + (1 if shift < 0 else -1))
    assert figures["untrimmed_pct"] == pytest.approx(untrimmed)
    assert figures["trimmed_pct"] == pytest.approx(0.25)
    assert figures["ideal_code"] == 32 + shift


@pytest.mark.parametrize("low, high", [(10, 50), (50, 10)])
def test_smallest_step_is_found_wherever_it_lies(low, high):
    source = ideal_source()
    for code in range(low + 1, 64):
        source[code] -= 0.95 * LSB
    for code in range(high + 1, 64):
        source[code] -= 0.5 * LSB
    assert cal.cal_figures(source, 125e-6, 32)["step_min_lsb"] == pytest.approx(0.05)


@pytest.mark.parametrize("top, bottom", [(2.0, 1.0), (1.0, 2.0)])
def test_reach_is_the_smaller_side(top, bottom):
    source = ideal_source()
    source[63] = source[32] + top * 31 * LSB
    source[0] = source[32] - bottom * 32 * LSB
    expected = 100 * min(top * 31, bottom * 32) * LSB / 125e-6
    assert cal.cal_figures(source, 125e-6, 32)["reach_min_pct"] == pytest.approx(expected)


def test_short_sweep_fails():
    with pytest.raises(measure.MeasureError):
        cal.cal_figures(ideal_source()[:63], 125e-6, 32)


def test_code_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        cal.cal_figures(ideal_source(), 125e-6, 64)


def test_currents_are_read_back():
    text = "\n".join(f"source_current {code} {value:.6e}" for code, value in enumerate(ideal_source()))
    source, sink = cal.parse_currents(text + "\nsink_current 1.25e-04\n")
    assert source[40] == pytest.approx(ideal_source()[40])
    assert sink == pytest.approx(125e-6)


def test_missing_code_fails():
    text = "\n".join(f"source_current {code} 1e-4" for code in range(64) if code != 17)
    with pytest.raises(measure.MeasureError):
        cal.parse_currents(text + "\nsink_current 1.25e-04\n")


def test_garbled_current_fails():
    text = "\n".join(f"source_current {code} 1e-4" for code in range(64))
    with pytest.raises(measure.MeasureError):
        cal.parse_currents(text.replace("source_current 5 1e-4", "source_current 5 1e-4x") + "\nsink_current 1.25e-04\n")


def test_missing_sink_fails():
    text = "\n".join(f"source_current {code} 1e-4" for code in range(64))
    with pytest.raises(measure.MeasureError):
        cal.parse_currents(text)


@pytest.mark.parametrize("text, offset", [("offset_mv = 0.2\n", 0.2e-3), ("offset_mv = -23.5\n", -23.5e-3)])
def test_offset_is_read(text, offset):
    assert cal.parse_offset(text) == pytest.approx(offset)


@pytest.mark.parametrize("value", ["-24.8", "24.9", "nan"])
def test_offset_at_the_ramp_end_fails(value):
    with pytest.raises(measure.MeasureError):
        cal.parse_offset(f"offset_mv = {value}\n")


def test_missing_offset_fails():
    with pytest.raises(measure.MeasureError):
        cal.parse_offset("offset = 1\n")


# the controller's search on known currents
@pytest.mark.parametrize("balance, expected", [(37.4, 37), (37.6, 38), (21.7, 22), (32.45, 32), (62.3, 62), (62.7, 63), (63.5, 63), (80.0, 63), (-8.0, 0)])
def test_search_ends_on_the_nearer_code(tmp_path, balance, expected):
    source = ideal_source(offset_codes=balance - 32)
    assert cal.search(source, 125e-6, 0.0, tmp_path) == expected


@pytest.mark.parametrize("offset_mv, expected", [(30.0, 38), (-30.0, 37)])
def test_search_sees_the_comparator_offset(tmp_path, offset_mv, expected):
    # balance exactly between 37 and 38, so the sign of the offset decides
    source = ideal_source(offset_codes=37.5 - 32)
    assert cal.search(source, 125e-6, offset_mv * 1e-3, tmp_path) == expected


# operating point that starts the current sweep
NETS = ["xref.vbn", "iref"]
START = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nv(xref.vbn) = 9.1975666256e-01\nv(iref) = 9.6797949148e-01\n"
DECK = "* currents\nvcode code 0 0\n.control\nset num_threads=1\nalter vsnk_en0 dc=0\ndc vcode 0 63 1\nop\n.endc\n.end\n"


def test_start_voltages_are_read():
    assert cal.parse_voltages(START, NETS) == {"xref.vbn": pytest.approx(0.91975666256), "iref": pytest.approx(0.96797949148)}


@pytest.mark.parametrize("text", [START.replace("v(iref) = 9.6797949148e-01\n", ""),
                                  START.replace("9.6797949148e-01", "9.67979x"),
                                  START.replace("9.6797949148e-01", "nan"),
                                  START + "v(iref) = 1.0\n", ""])
def test_missing_or_garbled_start_voltage_fails(text):
    with pytest.raises(measure.MeasureError):
        cal.parse_voltages(text, NETS)


def test_start_deck_stops_before_the_sweep():
    deck = cal.start_deck(DECK, NETS)
    assert "alter vsnk_en0 dc=0\nop\nprint v(xref.vbn) v(iref)\n.endc\n.end\n" in deck
    assert "dc vcode" not in deck


def test_sweep_deck_holds_the_nodesets():
    deck = cal.sweep_deck(DECK, {"xref.vbn": 0.91975666256, "iref": 0.96797949148})
    assert ".nodeset v(xref.vbn)=0.9197566626 v(iref)=0.9679794915\n" + cal.SWEEP_OPTIONS + "\n.control\n" in deck
    assert deck.count("dc vcode 0 63 1") == 1


@pytest.mark.parametrize("deck", [DECK.replace("dc vcode 0 63 1\n", ""), DECK.replace(".control\n", ""),
                                  DECK + DECK, DECK.replace("dc vcode 0 63 1\n", "").replace("* currents\n", "* currents\ndc vcode 0 63 1\n")])
def test_deck_without_one_sweep_fails(deck):
    with pytest.raises(measure.MeasureError):
        cal.start_deck(deck, NETS)
    with pytest.raises(measure.MeasureError):
        cal.sweep_deck(deck, {"iref": 1.0})


@pytest.mark.parametrize("log, found", [("Note: Starting dynamic gmin stepping\n", True),
                                        ("Warning: Dynamic gmin stepping failed\n", True),
                                        ("Note: Starting source stepping\n", True),
                                        ("source_current 0 0.00010597\nsink_current 0.000113482\n", False),
                                        ("", False)])
def test_stepping_is_found_in_a_log(log, found):
    assert cal.stepped(log) is found


def sweep_outputs(stepping):
    """A stand-in for ngspice: the start deck's voltages, a sweep with a false current at code 48 that
    stepped or not, and a cold sweep with the true one."""
    start = "".join(f"v({net}) = 1.0\n" for net in cal.START_NETS)
    good = "".join(f"source_current {code} {1e-4 + code * 2.7e-7:.6g}\n" for code in range(64))
    false = good.replace(f"source_current 48 {1e-4 + 48 * 2.7e-7:.6g}", "source_current 48 -0.00343471")
    sink = "sink_current 0.000113482\n"
    notes = "Note: Starting true gmin stepping\nWarning: Dynamic gmin stepping failed\n" if stepping else ""
    outputs = {"start": (start, ""), "currents": (false + sink if stepping else good + sink, notes),
               "currents_cold": (good + sink, "Note: Starting true gmin stepping\n")}
    decks = []

    def fake(deck, folder, name):
        decks.append((name, deck))
        stdout, stderr = outputs[name]
        (folder / f"{name}.log").write_text(stdout + stderr)
        return stdout
    return fake, decks


@pytest.mark.parametrize("stepping", [True, False])
def test_sweep_that_stepped_is_solved_again_from_cold(tmp_path, monkeypatch, stepping):
    fake, decks = sweep_outputs(stepping)
    monkeypatch.setattr(cal, "ngspice", fake)
    source, sink = cal.dc_currents(DECK, tmp_path)
    assert source[48] == pytest.approx(1e-4 + 48 * 2.7e-7, rel=1e-5)
    assert sink == pytest.approx(0.000113482)
    assert [name for name, _ in decks] == ["start", "currents"] + (["currents_cold"] if stepping else [])
    if stepping:
        assert decks[-1][1] == DECK
