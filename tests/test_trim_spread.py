import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import trim_spread  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20"


def core(*rows):
    return [".subckt ample_core vdd vss trim_ngate trim_group1 trim_bit0", *rows, ".ends ample_core"]


def test_step_of_one_lsb_a_code():
    text = f"first 1e-4\nlast {1e-4 + 63 * 0.3125e-6}\n"
    assert trim_spread.parse_step(text) == pytest.approx(0.25)


@pytest.mark.parametrize("text", ["first 1e-4\n", "first 1e-4\nlast 1.2e-4x\n", "first 1.2e-4\nlast 1e-4\n",
                                  "first 1e-4\nfirst 1e-4\nlast 1.2e-4\n", ""])
def test_missing_garbled_or_falling_currents_fail(text):
    with pytest.raises(measure.MeasureError):
        trim_spread.parse_step(text)


def test_chains_split_into_diode_and_units_in_either_orientation():
    lines = core(f"X1 trim_ngate trim_ngate d1 vss {NFET}", f"X2 vss trim_ngate d1 vss {NFET}",
                 f"X3 u1 trim_ngate trim_group1 vss {NFET}", f"X4 u1 trim_ngate vss vss {NFET}",
                 f"X5 trim_bit0 trim_ngate vss vss {NFET}", f"X6 vdd vbias vdd vdd {NFET}")
    diode, units = trim_spread.trim_chains(trim_spread.devices(lines))
    assert sorted(device.name for device in diode) == ["X1", "X2"]
    assert sorted(device.name for device in units) == ["X3", "X4", "X5"]


def test_chain_between_two_ports_fails():
    lines = core(f"X1 trim_ngate trim_ngate m vss {NFET}", f"X2 m trim_ngate trim_group1 vss {NFET}")
    with pytest.raises(measure.MeasureError):
        trim_spread.trim_chains(trim_spread.devices(lines))


def test_device_with_missing_nodes_fails():
    with pytest.raises(measure.MeasureError):
        trim_spread.devices(core("X1 trim_ngate sky130_fd_pr__nfet_g5v0d10v5"))


@pytest.mark.parametrize("values", [[0.24, 0.25, 0.26], [0.26, 0.25, 0.24]])
def test_summary_in_both_orders(values):
    figures = trim_spread.summary(values)
    assert (figures["min"], figures["max"]) == (0.24, 0.26)
    assert figures["mean"] == pytest.approx(0.25)
    assert figures["relative_pct"] == pytest.approx(100 * (2 / 3) ** 0.5 * 0.01 / 0.25)


def test_summary_of_one_sample_fails():
    with pytest.raises(measure.MeasureError):
        trim_spread.summary([0.25])


def test_suppressed_devices_get_a_large_mult_and_the_seed_is_set():
    lines = [".option seed=1 ", f"X1 a b c d {NFET} mult=1 m=1", f"X2 a b c d {NFET}", f"X3 a b c d {NFET}"]
    deck = trim_spread.step_deck(lines, {1, 2}, 7).splitlines()
    assert deck[0] == ".option seed=7"
    assert deck[1].endswith(f"mult={trim_spread.SUPPRESS} m=1")
    assert deck[2].endswith(f"mult={trim_spread.SUPPRESS}")
    assert "mult" not in deck[3]


def test_deck_without_seed_option_fails():
    with pytest.raises(measure.MeasureError):
        trim_spread.step_deck([f"X1 a b c d {NFET}"], set(), 3)


def test_deck_without_single_control_block_fails():
    with pytest.raises(measure.MeasureError):
        trim_spread.circuit("* deck\nX1 a b c d nfet\n.end\n")


def test_shrunk_devices_get_the_square_of_their_factor():
    lines = [".option seed=1", f"X1 a b c d {NFET} mult=1 m=1", f"X2 a b c d {NFET}"]
    deck = trim_spread.step_deck(lines, {2}, 1, {1: 4.0, 2: 4.0}).splitlines()
    assert deck[1].endswith("mult=16 m=1")
    assert deck[2].endswith(f"mult={trim_spread.SUPPRESS}")
