import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import logic  # noqa: E402
import measure  # noqa: E402

BENCH = """planned = 3
miss: balance 63.40: final code 0, expected 63
miss: pd 4 cycles after stim: 1 phases, expected 2
checks = 40
cases = 3
failures = 2
tests/logic_bench.sv:612: $finish called at 21756501000 (1ps)
"""

RESET = """unknown: 1 output bits with inputs at x, clock held
samples = 6
reset_unknown = 1
"""


def test_bench_known_answer():
    failures, misses = logic.parse_bench(BENCH)
    assert failures == 2
    assert misses == ["miss: balance 63.40: final code 0, expected 63",
                      "miss: pd 4 cycles after stim: 1 phases, expected 2"]


def test_clean_bench_reads_zero():
    text = "planned = 5\nchecks = 12\ncases = 5\nfailures = 0\n"
    assert logic.parse_bench(text) == (0, [])


def test_reset_known_answer():
    unknown, lines = logic.parse_reset(RESET)
    assert unknown == 1
    assert lines == ["unknown: 1 output bits with inputs at x, clock held"]


@pytest.mark.parametrize("name", ["planned", "cases", "checks", "failures"])
def test_bench_missing_line_fails(name):
    text = "\n".join(line for line in BENCH.splitlines() if not line.startswith(name + " ="))
    with pytest.raises(measure.MeasureError):
        logic.parse_bench(text)


@pytest.mark.parametrize("text", [
    BENCH.replace("failures = 2", "failures = two"),
    BENCH.replace("failures = 2", "failures = -2"),
    BENCH.replace("failures = 2", "failures = 2\nfailures = 2"),
    BENCH.replace("cases = 3", "cases = 2"),
    BENCH.replace("planned = 3", "planned = 4"),
    BENCH.replace("checks = 40", "checks = 1"),
    BENCH.replace("failures = 2", "failures = 1"),
    BENCH.replace("failures = 2", "failures = 3"),
    "planned = 0\nchecks = 0\ncases = 0\nfailures = 0\n",
    "",
    "\x00\x17garbled",
])
def test_bench_garbled_or_short_fails(text):
    with pytest.raises(measure.MeasureError):
        logic.parse_bench(text)


@pytest.mark.parametrize("text", [
    RESET.replace("reset_unknown = 1", ""),
    RESET.replace("reset_unknown = 1", "reset_unknown = x"),
    RESET.replace("samples = 6", "samples = 4"),
    RESET.replace("samples = 6\n", ""),
    "",
])
def test_reset_garbled_or_short_fails(text):
    with pytest.raises(measure.MeasureError):
        logic.parse_reset(text)


def test_failed_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        logic.run(["vvp", "-n", str(tmp_path / "missing.vvp")], tmp_path, "bench")
