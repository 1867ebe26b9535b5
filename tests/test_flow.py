import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
import measure  # noqa: E402


def timing_report(setup="295.4831", hold="0.0903"):
    return (
        "Group                                  Slack\n"
        "--------------------------------------------\n"
        "No paths found.\n\n"
        f"setup\nworst slack max {setup}\nhold\nworst slack min {hold}\n"
        "Group                    Internal    Switching      Leakage        Total\n"
        "                            Power        Power        Power        Power (Watts)\n"
        "------------------------------------------------------------------------\n"
        "Sequential           3.810530e-06 5.715459e-07 2.901197e-06 7.283273e-06  39.8%\n"
        "------------------------------------------------------------------------\n"
        "Total                7.608636e-06 3.555609e-06 7.095024e-06 1.825927e-05 100.0%\n"
        "                            41.6%        19.7%        38.7%\n"
    )


ROUTER_LOG = (
    "[INFO DRT-0195] Start 0th optimization iteration.\n"
    "    Completing 100% with 209 violations.\n"
    "[INFO DRT-0199]   Number of violations = 285.\n"
    "[INFO DRT-0195] Start 1st optimization iteration.\n"
    "[INFO DRT-0199]   Number of violations = 3.\n"
    "[INFO DRT-0198] Complete detail routing.\n"
)


def test_slack_known_answer():
    report = timing_report()
    assert flow.parse_slack(report, "max") == pytest.approx(295.4831)
    assert flow.parse_slack(report, "min") == pytest.approx(0.0903)
    assert flow.parse_slack(timing_report(hold="-0.0590"), "min") == pytest.approx(-0.059)


def test_leakage_known_answer():
    assert flow.parse_leakage(timing_report()) == pytest.approx(7.095024e-06)


def test_voltage_known_answer():
    assert flow.parse_voltage("    nom_temperature : 100.0;\n    nom_voltage : 1.9500000000;\n") == pytest.approx(1.95)


def test_violations_take_the_last_pass():
    assert flow.parse_violations(ROUTER_LOG) == 3
    clean = ROUTER_LOG.replace("= 3.", "= 0.")
    assert flow.parse_violations(clean) == 0


def test_worst_slack_in_both_orders():
    assert flow.worst({"slow": 0.236, "fast": 0.0903}) == ("fast", 0.0903)
    assert flow.worst({"slow": 0.0903, "fast": 0.236}) == ("slow", 0.0903)
    assert flow.worst({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)
    assert flow.worst({"slow": 0.1, "fast": -0.2}) == ("fast", -0.2)


def test_no_corner_fails():
    with pytest.raises(measure.MeasureError):
        flow.worst({})


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max 1.0\nworst slack max 2.0\n"])
def test_missing_or_doubled_slack_fails(text):
    with pytest.raises(measure.MeasureError):
        flow.parse_slack(text, "max")


def test_garbled_slack_fails():
    with pytest.raises(measure.MeasureError):
        flow.parse_slack(timing_report(setup="nan?"), "max")
    with pytest.raises(measure.MeasureError):
        flow.parse_slack(timing_report(hold="INF-"), "min")
    with pytest.raises(measure.MeasureError):
        flow.parse_slack(timing_report(hold="nan"), "min")


@pytest.mark.parametrize("text", [
    "",
    timing_report().replace("Total  ", "Totals "),
    timing_report().replace("7.095024e-06", "leak"),
    timing_report().replace("7.095024e-06", "0.000000e+00"),
    timing_report().replace("7.095024e-06", "nan"),
])
def test_missing_or_garbled_leakage_fails(text):
    with pytest.raises(measure.MeasureError):
        flow.parse_leakage(text)


@pytest.mark.parametrize("text", ["", "nom_voltage : ;\n", "nom_voltage : high;\n", "nom_voltage : 0;\n"])
def test_missing_or_garbled_voltage_fails(text):
    with pytest.raises(measure.MeasureError):
        flow.parse_voltage(text)


@pytest.mark.parametrize("text", [
    "",
    ROUTER_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTER_LOG.replace("= 3.", "= three."),
])
def test_missing_or_garbled_router_log_fails(text):
    with pytest.raises(measure.MeasureError):
        flow.parse_violations(text)
