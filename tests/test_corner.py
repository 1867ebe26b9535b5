import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import cal  # noqa: E402
import cal_loop  # noqa: E402
import corner  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import model_parameters  # noqa: E402

SS = {"vdd": 3.0, "vccd": 1.62, "temp": 0.0}
SS_HEADER = "* ss sample 0\n.option seed=1\n.param MC_MM_SWITCH=0\n.temp 0\n.param vdd=3.0\n.param vccd=1.62"
NETLIST = ".subckt ample_stub a b\nr1 a b 1k\n.ends"


def last_definitions(deck):
    """The value of vdd, vccd and the temperature that ngspice keeps: the last definition of each."""
    found = {}
    for line in deck.splitlines():
        if re.match(r"(?i)^\.param\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = value
        elif re.match(r"(?i)^\.temp\s", line):
            found["temp"] = line.split()[1]
    return {name: float(found[name]) for name in corner.NAMES}


def composed_decks():
    """Every deck that the calibration, calibration-loop and model benches compose, for an ss header."""
    current = cal.current_deck(SS_HEADER, NETLIST, "", 3.0)
    yield "current", current
    yield "start", cal.start_deck(current, cal.START_NETS)
    yield "sweep", cal.sweep_deck(current, {net: 1.0 for net in cal.START_NETS})
    yield "offset", cal.offset_deck(SS_HEADER, NETLIST)
    yield "loop dc", cal_loop.dc_deck(SS_HEADER, NETLIST, 1.62)
    yield "loop", cal_loop.loop_deck(SS_HEADER, NETLIST)
    yield "model loop", model.loop_deck(SS_HEADER, NETLIST)
    yield "gate", model_parameters.gate_deck(SS_HEADER, NETLIST, 1.62)
    yield "window", model_parameters.window_deck(SS_HEADER, NETLIST, 1.62)
    yield "powerup", model_parameters.powerup_deck(SS_HEADER, NETLIST)
    yield "pulse", model_parameters.pulse_deck(SS_HEADER, NETLIST, 1.62)


@pytest.mark.parametrize("name, deck", list(composed_decks()), ids=lambda item: item if isinstance(item, str) else "")
def test_every_composed_deck_runs_at_the_corner(name, deck):
    assert last_definitions(corner.apply(deck, SS)) == SS


def test_the_loop_deck_alone_keeps_its_pasted_defaults():
    assert last_definitions(cal_loop.loop_deck(SS_HEADER, NETLIST))["vdd"] == 3.3


def small_deck(analysis):
    """A deck with an ss header and a pasted bench file's defaults after it."""
    return "\n".join(["* supplies", SS_HEADER, ".param vdd=3.3 vccd=1.8", ".temp 27",
                      "vvdd vdd 0 {vdd}", "rvdd vdd 0 1k", "vvccd vccd 0 {vccd}", "rvccd vccd 0 1k",
                      ".control", "set num_threads=1", "save v(vdd)", analysis, ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("analysis", ["op", "tran 1n 20n", "dc vvdd 0 3 1"])
def test_ngspice_runs_at_the_values_put_last(tmp_path, analysis):
    (tmp_path / "run.sp").write_text(corner.apply(small_deck(analysis), SS))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = corner.in_force(done.stdout)
    if analysis.startswith("dc"):
        # the sweep ends at the swept source's last value, which here is the corner's own 3 V
        assert found["vdd"] == pytest.approx(3.0)
    assert found == pytest.approx(SS)


@pytest.mark.parametrize("deck", ["* none\n.end\n", "* two\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n",
                                  "* no analysis\n.control\nset num_threads=1\n.endc\n.end\n"])
def test_deck_that_cannot_take_the_corner_fails(deck):
    with pytest.raises(measure.MeasureError):
        corner.apply(deck, SS)


@pytest.mark.parametrize("log", ["", "supplies_in_force 3 1.62 0\nsupplies_in_force 3 1.62 0\n",
                                 "supplies_in_force 3 1.62\n", "supplies_in_force 3 x 0\n"])
def test_missing_or_garbled_echo_fails(log):
    with pytest.raises(measure.MeasureError):
        corner.in_force(log)


def test_echo_is_read():
    assert corner.in_force("noise\nsupplies_in_force 3.0 1.62 0\n") == SS


@pytest.mark.parametrize("name, value", [("vdd", 3.3), ("vccd", 1.8), ("temp", 27.0), ("vdd", 2.98)])
def test_run_off_its_corner_fails(name, value):
    with pytest.raises(measure.MeasureError):
        corner.check(dict(SS, **{name: value}), SS, "loop.sp")


def test_run_at_its_corner_passes():
    corner.check({"vdd": 3.0002, "vccd": 1.6199, "temp": 0.0}, SS, "loop.sp")


@pytest.mark.parametrize("runs", [[{"vdd": 3.0, "vccd": 1.62, "temp": 0}, {"vdd": 3.004, "vccd": 1.618, "temp": 0}],
                                  [{"vdd": 3.004, "vccd": 1.618, "temp": 0}, {"vdd": 3.0, "vccd": 1.62, "temp": 0}]])
def test_figures_give_the_farthest_run(monkeypatch, runs):
    monkeypatch.setattr(corner, "standalone", SS)
    for name in ("SIGNOFF_VDD", "SIGNOFF_VCCD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    result = corner.figures(runs)
    assert result["run_vdd"] == pytest.approx(3.004)
    assert result["run_vccd"] == pytest.approx(1.618)
    assert result["runs_at_corner"] == 2


def test_no_runs_fail():
    with pytest.raises(measure.MeasureError):
        corner.figures([])


def test_missing_corner_fails(monkeypatch):
    monkeypatch.setattr(corner, "standalone", None)
    for name in ("SIGNOFF_VDD", "SIGNOFF_VCCD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(measure.MeasureError):
        corner.of_bench()
