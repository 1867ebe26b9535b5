import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_times  # noqa: E402


def run_folder(spec, parts, start, end, log="run.log"):
    folder = spec.joinpath(*parts)
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / log
    first.write_text("* deck\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


def test_known_answer(tmp_path):
    run_folder(tmp_path, ["sim", "tt"], 1000, 1000 + 20 * 60)
    run_folder(tmp_path, ["sim", "ss"], 1060, 1060 + 25 * 60)
    run_folder(tmp_path, ["cal", "tt", "3"], 1000, 1000 + 90, log="command.log")
    table = bench_times.summary(bench_times.runs(tmp_path))
    assert table["sim"]["runs"] == 2
    assert table["sim"]["run_minutes"] == pytest.approx(45)
    assert table["sim"]["wall_minutes"] == pytest.approx(26)
    assert table["sim"]["longest_minutes"] == pytest.approx(25)
    assert table["cal"]["run_minutes"] == pytest.approx(1.5)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_span_in_both_orders(order):
    found = [("sim", None, 1000, 1600), ("sim", None, 1300, 2500)]
    table = bench_times.summary([found[index] for index in order])
    assert table["sim"]["wall_minutes"] == pytest.approx(25)
    assert table["sim"]["run_minutes"] == pytest.approx(30)
    assert table["sim"]["longest_minutes"] == pytest.approx(20)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.runs(tmp_path / "spec")


def test_folder_without_logs_fails(tmp_path):
    (tmp_path / "sim" / "tt").mkdir(parents=True)
    (tmp_path / "sim" / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.runs(tmp_path)


def test_garbled_times_fail():
    with pytest.raises(bench_times.TimesError):
        bench_times.summary([("sim", None, 2000, 1000)])
