import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
import run_deck  # noqa: E402

LIMITS = {"spec": [
    {"name": "phase_margin", "figure": "loop.pm_deg", "min": 55, "unit": "deg"},
    {"name": "compliance_sink", "figure": "compliance.sink_dev_pct", "max": 2, "unit": "%", "at": {"vdd": 3.0}},
    {"name": "mismatch_samples", "figure": "cal.trimmed_pct", "max": 0.5, "samples": 30},
    {"name": "residual_samples", "figure": "cal.trimmed_pct", "max": 0.2, "samples": 30, "stretch": True},
    {"name": "untrimmed_mean", "figure": "cal.untrimmed_pct", "min": -6, "max": 6, "statistic": "mean"},
    {"name": "untrimmed_sigma", "figure": "cal.untrimmed_pct", "max": 1.5, "statistic": "sigma"},
    {"name": "overhead", "figure": "loop.overhead_ua", "max": 30, "corners": ["tt"]},
]}


def kit_section(name):
    body = re.search(rf"(?ms)^\.lib {name}\n(.*?)^\.endl {name}", run_deck.KIT_LIB.read_text())[1]
    return [line.strip() for line in body.splitlines() if line.strip() and not line.startswith("*")]


def composed(fet, res, cap, mismatch=False):
    _, text = run_deck.library_section(fet, res, cap, mismatch)
    return [line.replace(f"{run_deck.KIT_LIB.parent}/", "") for line in text.splitlines()[1:-1]]


# parser
def test_figures_are_read_among_other_lines():
    text = "sink_mid_a = 1.2e-04\ngain_db = 75.9\nugf_khz  =  2075.2\nnote: done\npm_deg = 67.29\n"
    assert crossings.parse_figures(text, ["gain_db", "ugf_khz", "pm_deg"]) == {
        "gain_db": 75.9, "ugf_khz": 2075.2, "pm_deg": 67.29}


def test_missing_figure_fails():
    with pytest.raises(crossings.FigureError, match="pm_deg"):
        crossings.parse_figures("gain_db = 75.9\n", ["gain_db", "pm_deg"])


def test_empty_output_fails():
    with pytest.raises(crossings.FigureError):
        crossings.parse_figures("", ["pm_deg"])


@pytest.mark.parametrize("value", ["abc", "", "1.2.3", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(crossings.FigureError):
        crossings.parse_figures(f"pm_deg = {value}\n", ["pm_deg"])


def test_figure_printed_twice_with_different_values_fails():
    with pytest.raises(crossings.FigureError):
        crossings.parse_figures("pm_deg = 60\npm_deg = 50\n", ["pm_deg"])


# rows and verdicts
@pytest.mark.parametrize("value, outcome", [(54.9, "miss"), (55, "pass"), (90, "pass")])
def test_lower_bound(value, outcome):
    assert crossings.judge(value, {"min": 55}) == outcome


@pytest.mark.parametrize("value, outcome", [(-6.1, "miss"), (-6, "pass"), (6, "pass"), (6.1, "miss")])
def test_two_sided_bound(value, outcome):
    assert crossings.judge(value, {"min": -6, "max": 6}) == outcome


def test_rows_of_one_sample_leave_out_sigma_and_typical_only_rows():
    assert [spec["name"] for spec in crossings.rows_of("cal", LIMITS)["untrimmed_pct"]] == ["untrimmed_mean"]
    assert "overhead_ua" not in crossings.rows_of("loop", LIMITS)


def test_a_row_sets_its_own_supply():
    assert crossings.bench_supply("compliance", crossings.CROSSINGS["sf"], LIMITS) == 3.0
    assert crossings.bench_supply("loop", crossings.CROSSINGS["sf"], LIMITS) == 3.3


def result(bench, figures, error=""):
    return {"bench": bench, "crossing": "ss_cold", "figures": figures, "error": error, "seconds": 1.0,
            "vdd": 3.0, "commands": [["python3", "x"]]}


@pytest.mark.parametrize("trimmed, verdict", [(0.1, "pass"), (0.3, "pass, stretch miss"), (0.6, "miss")])
def test_stretch_miss_does_not_make_a_miss(trimmed, verdict):
    figures = {"untrimmed_pct": 1.0, "trimmed_pct": trimmed}
    assert crossings.figure_lines(result("cal", figures), LIMITS)[1] == verdict


@pytest.mark.parametrize("first, second", [(0.1, 0.6), (0.6, 0.1)])
def test_one_missed_row_makes_the_run_a_miss_in_either_order(first, second):
    figures = {"untrimmed_pct": first * 20, "trimmed_pct": second}
    assert crossings.figure_lines(result("cal", figures), LIMITS)[1] == "miss"


def test_a_run_without_figures_is_no_result():
    lines, verdict = crossings.figure_lines(result("loop", None, "ngspice failed"), LIMITS)
    assert verdict == "no result"
    assert "ngspice failed" in lines[0]
    assert "no result" in crossings.table([result("loop", None, "ngspice failed")], LIMITS)


# composed library sections
@pytest.mark.parametrize("fet, res, cap, kit", [("ss", "nom", "nom", "ss"), ("tt", "low", "low", "ll"),
                                                ("tt", "high", "high", "hh"), ("tt", "low", "high", "lh"),
                                                ("fs", "nom", "nom", "fs_mm")])
def test_composed_section_equals_the_kits_own(fet, res, cap, kit):
    assert composed(fet, res, cap, kit.endswith("_mm")) == kit_section(kit)


def test_crossing_section_takes_the_slow_fets_and_low_passives():
    lines = composed("ss", "low", "low")
    assert lines[5] == ".include continuous/parameters_fet_ss.spice"
    assert lines[6:8] == [".include continuous/parameters_res_low.spice", ".include continuous/parameters_cap_low.spice"]
    assert lines[-2:] == [".include rescap/res_low__cap_low.spice", ".include rescap/res_low__cap_low__lin.spice"]


@pytest.mark.parametrize("fet, res, cap", [("xx", "nom", "nom"), ("ss", "low", "nom"), ("ss", "typical", "low")])
def test_corner_the_kit_lacks_fails(fet, res, cap):
    with pytest.raises(ValueError):
        run_deck.library_section(fet, res, cap)


def test_nominal_passives_keep_the_kits_section(tmp_path):
    assert run_deck.library_call(tmp_path, "sf") == f".lib {run_deck.KIT_LIB} sf"
    assert not list(tmp_path.iterdir())
