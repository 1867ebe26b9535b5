import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

LIMITS = {"spec": [
    {"name": "phase_margin", "figure": "loop.pm_deg", "min": 55, "unit": "deg"},
    {"name": "compliance_sink", "figure": "compliance.sink_dev_pct", "max": 2, "unit": "%", "at": {"vdd": 3.0}},
    {"name": "compliance_source", "figure": "compliance.source_dev_pct", "max": 2, "unit": "%", "at": {"vdd": 3.0}},
    {"name": "mismatch_samples", "figure": "cal.trimmed_pct", "max": 0.5, "samples": 30},
    {"name": "residual_samples", "figure": "cal.trimmed_pct", "max": 0.2, "samples": 30, "stretch": True},
    {"name": "untrimmed_mean", "figure": "cal.untrimmed_pct", "min": -6, "max": 6, "statistic": "mean"},
    {"name": "untrimmed_sigma", "figure": "cal.untrimmed_pct", "max": 1.5, "statistic": "sigma"},
    {"name": "overhead", "figure": "loop.overhead_ua", "max": 30, "corners": ["tt"]},
]}

LOOP_OUTPUT = """\
loop ss_cold: gain_db=76.613, ugf_khz=2102.2, pm_deg=67.477
row phase_margin, met on the schematic: 67.4766 deg (at least 55) at ss_cold
Not a sign-off. Schematic of ample_bias; runs in build/signoff/x.sim.loop/spec
"""

COMPLIANCE_OUTPUT = """\
compliance ss_cold vdd=3.0: sink_dev_pct=0.27601, source_dev_pct=0.27385, sink_ua=149.81
row compliance_sink, met on the schematic: 0.276008 % (at most 2) at ss_cold vdd=3.0
row compliance_source, missed on the schematic: 2.5 % (at most 2) at ss_cold vdd=3.0
"""


# signoff output
def test_figures_conditions_and_verdicts_are_read():
    figures, conditions, verdicts = crossings.parse_output(LOOP_OUTPUT, "loop", "ss_cold")
    assert figures == {"gain_db": 76.613, "ugf_khz": 2102.2, "pm_deg": 67.477}
    assert conditions == ""
    assert verdicts == {"phase_margin": "met on the schematic"}


def test_a_rows_supply_is_read():
    figures, conditions, verdicts = crossings.parse_output(COMPLIANCE_OUTPUT, "compliance", "ss_cold")
    assert conditions == "vdd=3.0"
    assert crossings.supply({"conditions": conditions, "crossing": "ss_cold"}) == 3.0
    assert crossings.supply({"conditions": "", "crossing": "ff_hot"}) == 3.0
    assert crossings.supply({"conditions": "", "crossing": "tt_hot"}) == 3.3
    assert figures["sink_ua"] == 149.81


def test_another_crossing_or_bench_is_not_read():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(LOOP_OUTPUT, "loop", "ff_hot")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(LOOP_OUTPUT, "startup", "ss_cold")


def test_empty_output_fails():
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.parse_output("", "loop", "ss_cold")


@pytest.mark.parametrize("value", ["abc", "1.2.3", "nan", "inf", ""])
def test_garbled_figure_fails(value):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(f"loop ss_cold: gain_db=70, pm_deg={value}\n", "loop", "ss_cold")


def test_two_runs_of_one_bench_fail():
    with pytest.raises(crossings.CrossingError, match="more than one"):
        crossings.parse_output("loop tt_hot: pm_deg=60\nloop tt_hot: pm_deg=50\n", "loop", "tt_hot")


# rows and verdicts
def test_rows_of_one_sample_leave_out_sigma_and_typical_only_rows():
    assert [spec["name"] for spec in crossings.rows_of("cal", LIMITS)] == [
        "mismatch_samples", "residual_samples", "untrimmed_mean"]
    assert [spec["name"] for spec in crossings.rows_of("loop", LIMITS)] == ["phase_margin"]


@pytest.mark.parametrize("value, met", [(54.9, False), (55, True), (90, True)])
def test_lower_bound(value, met):
    assert crossings.within(value, {"min": 55}) is met


@pytest.mark.parametrize("value, met", [(-6.1, False), (-6, True), (6, True), (6.1, False)])
def test_two_sided_bound(value, met):
    assert crossings.within(value, {"min": -6, "max": 6}) is met


def test_signoffs_verdict_stands_over_the_bound():
    figures = {"sink_dev_pct": 0.27601, "source_dev_pct": 0.27385}
    verdicts = {"compliance_sink": "met on the schematic", "compliance_source": "missed on the schematic"}
    entries = crossings.judged(figures, verdicts, crossings.rows_of("compliance", LIMITS))
    assert [entry["met"] for entry in entries] == [True, False]


def test_rows_without_a_verdict_are_held_to_their_bound():
    figures = {"trimmed_pct": 0.3, "untrimmed_pct": -7.0}
    entries = crossings.judged(figures, {}, crossings.rows_of("cal", LIMITS))
    assert [(entry["row"], entry["met"]) for entry in entries] == [
        ("mismatch_samples", True), ("residual_samples", False), ("untrimmed_mean", False)]
    assert entries[1]["limit"] == "at most 0.2 (stretch)"


def test_a_figure_that_a_row_needs_must_be_there():
    with pytest.raises(crossings.CrossingError, match="trimmed_pct"):
        crossings.judged({"untrimmed_pct": 1.0}, {}, crossings.rows_of("cal", LIMITS))


def entry(met, stretch=False):
    return {"met": met, "stretch": stretch}


@pytest.mark.parametrize("entries, result", [
    ([entry(True), entry(True)], "met"),
    ([entry(True), entry(False)], "missed"),
    ([entry(False), entry(True)], "missed"),
    ([entry(True), entry(False, True)], "met, stretch missed"),
    ([entry(False, True), entry(True)], "met, stretch missed"),
    ([entry(False, True), entry(False)], "missed"),
    ([entry(False), entry(False, True)], "missed"),
])
def test_worst_outcome_in_either_order(entries, result):
    assert crossings.outcome(entries) == result


# configuration
def test_configuration_adds_the_crossing_and_keeps_the_projects_parts():
    project = tomllib.loads(crossings.CONFIG.read_text())
    text = crossings.config_text(project, "ff_hot")
    config = tomllib.loads(text)
    assert config["include"] == project["include"]
    assert config["library"] == project["library"]
    assert config["cell"] == project["cell"]
    assert config["corner"] == [{"name": "ff_hot", "process": "ff", "res": "high", "cap": "high", "temp": 70,
                                 "vdd": 3.0, "params": {"vccd": 1.8}}]
    assert sorted(bench["name"] for bench in config["bench"]) == sorted(crossings.BENCHES)
    cal = next(bench for bench in config["bench"] if bench["name"] == "cal")
    assert cal == next(bench for bench in project["bench"] if bench["name"] == "cal")


def test_configuration_without_a_bench_fails():
    project = tomllib.loads(crossings.CONFIG.read_text())
    project["bench"] = [bench for bench in project["bench"] if bench["name"] != "settle"]
    with pytest.raises(crossings.CrossingError, match="settle"):
        crossings.config_text(project, "sf")


def test_crossings_follow_the_named_supplies():
    assert {name: crossing["vdd"] for name, crossing in crossings.CROSSINGS.items()} == {
        "ss_cold": 3.3, "ff_hot": 3.0, "sf": 3.3, "fs": 3.3, "tt_cold": 3.3, "tt_hot": 3.3}
    assert crossings.CROSSINGS["ss_cold"]["res"] == crossings.CROSSINGS["ss_cold"]["cap"] == "low"
    assert crossings.CROSSINGS["ff_hot"]["res"] == crossings.CROSSINGS["ff_hot"]["cap"] == "high"


# page
def result(rows, error=""):
    return {"bench": "cal", "crossing": "ss_cold", "minutes": 2.5, "folder": "build/signoff/x", "conditions": "",
            "rows": rows, "error": error}


def test_page_says_what_generates_it_and_lists_a_failed_run():
    text = crossings.page([result([], "no figures of cal at ss_cold in the output")])
    assert text.startswith(".. generated by scripts/crossings.py")
    assert "no figures of cal at ss_cold" in text


def test_page_row_carries_value_limit_and_verdict():
    rows = [{"row": "mismatch_samples", "figure": "trimmed_pct", "value": 0.61, "limit": "at most 0.5 %FS",
             "met": False, "stretch": False}]
    text = crossings.page([result(rows)])
    assert "``mismatch_samples``, at most 0.5 %FS" in text
    assert "     - 0.61\n" in text
    assert "     - no\n" in text
    assert "     - 2.5\n" in text


def test_run_order_holds_every_bench_once():
    assert sorted(crossings.RUN_ORDER) == sorted(crossings.BENCHES)


def test_summary_counts_misses_and_failed_runs():
    rows = [{"row": "mismatch_samples", "figure": "trimmed_pct", "value": 0.61, "limit": "at most 0.5 %FS",
             "met": False, "stretch": False},
            {"row": "untrimmed_mean", "figure": "untrimmed_pct", "value": 0.1, "limit": "-6 to 6 %FS",
             "met": True, "stretch": False}]
    text = crossings.summary([result(rows), result([], "no figures")])
    assert text.startswith("Of 2 row results from 2 runs, 1 are met.")
    assert "Missed: ``mismatch_samples``." in text
    assert "No figures from cal at ss_cold." in text


def test_summary_of_a_clean_run():
    rows = [{"row": "untrimmed_mean", "figure": "untrimmed_pct", "value": 0.1, "limit": "-6 to 6 %FS",
             "met": True, "stretch": False}]
    assert crossings.summary([result(rows)]) == "All 1 row results from 1 runs are met."
