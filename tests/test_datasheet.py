import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
import datasheet_table  # noqa: E402
import measure  # noqa: E402


def test_corner_values():
    least, typical, greatest, statistic = datasheet_table.summary([("tt", 0.5), ("ss", 0.2), ("ff", 0.9)])
    assert (least, typical, greatest, statistic) == (0.2, 0.5, 0.9, "no mismatch")
    least, typical, greatest, _ = datasheet_table.summary([("ff", 0.9), ("ss", 0.2), ("tt", 0.5)])
    assert (least, typical, greatest) == (0.2, 0.5, 0.9)


def test_values_at_bench_settings():
    values = [("tt loop_seed=8.0", 1.0), ("tt loop_seed=7.0", 0.0)]
    least, typical, greatest, statistic = datasheet_table.summary(values)
    assert (least, typical, greatest) == (0.0, 0.5, 1.0)
    assert statistic.startswith("at loop_seed 7, 8,")
    assert datasheet_table.summary(values[::-1]) == (least, typical, greatest, statistic)


def test_garbled_bench_setting_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.summary([("tt loop_seed=seven", 0.0)])


def test_sample_values():
    values = [("tt sample 1", 0.1), ("tt sample 2", 0.3), ("ss sample 1", 0.05), ("ss sample 2", 0.4)]
    least, typical, greatest, statistic = datasheet_table.summary(values)
    assert (least, greatest) == (0.05, 0.4)
    assert typical == pytest.approx(0.2)
    assert statistic.startswith("2 samples a corner")
    assert datasheet_table.summary(values[::-1])[:3] == (least, typical, greatest)


def test_sigma_values():
    values = [("tt, sigma of 30 samples", 0.85), ("ss, sigma of 30 samples", 0.84)]
    assert datasheet_table.summary(values) == (0.84, 0.85, 0.85, "1-sigma of 30 samples")


def test_single_corner_has_no_typical():
    assert datasheet_table.summary([("ff", 38.2)])[1] is None


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_margin,tt,71.7,deg,schematic\nphase_margin,ss,73.1,deg,schematic\n")
    assert datasheet_table.read_values(path) == {"phase_margin": [("tt", 71.7), ("ss", 73.1)]}


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_margin,tt,seventy,deg,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "missing.csv")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.summary([])


def test_statuses(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| Phase margin | at least 55 | 69 | deg | ff | 69 | 73 | met on the schematic |\n"
                    "| Residual | at most 0.2 | 0.1 | %FS | ss | 0 | 0.1 | met on the schematic (stretch) |\n"
                    "| Offset | at most 20 |  | mV |  |  |  | not measured (stretch) |\n"
                    "| Drift | at most 20 | 21 | mV | tt | 18 | 21 | missed on the schematic (stretch) |\n")
    assert datasheet_table.statuses_of(path) == {"Phase margin": "met", "Residual": "met (stretch)",
                                                 "Offset": "not measured (stretch)", "Drift": "missed (stretch)"}
    path.write_text("no table here\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.statuses_of(path)


def test_replace_needs_its_markers():
    text = "a\n.. table made by scripts/datasheet_table.py x\nold\n.. end of the table\nb\n"
    assert "new" in datasheet_table.replace(text, datasheet_table.BEGIN, datasheet_table.END, ["new"])
    assert "old" not in datasheet_table.replace(text, datasheet_table.BEGIN, datasheet_table.END, ["new"])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace("a\nb\n", datasheet_table.BEGIN, datasheet_table.END, ["new"])


def test_open_items(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nmodel  the model is not written\n")
    assert datasheet_table.open_items(path) == ["- ``model``: the model is not written"]
    path.write_text("model\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.open_items(path)


def test_command_log_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("untrimmed_pct = -1.25\ntrimmed_pct = 0.0625\nnote\n")
    assert datasheet_plots.figures_of(path) == {"untrimmed_pct": -1.25, "trimmed_pct": 0.0625}
    path.write_text("untrimmed_pct = nan\n")
    with pytest.raises(measure.MeasureError):
        datasheet_plots.figures_of(path)
    with pytest.raises(measure.MeasureError):
        datasheet_plots.figures_of(tmp_path / "missing.log")


def test_corner_cell():
    values = [("tt sample 2", 0.3), ("tt sample 1", 0.1), ("ss", 0.2)]
    assert datasheet_table.corner_cell(values, "tt") == "0.1 to 0.3"
    assert datasheet_table.corner_cell(values[::-1], "tt") == "0.1 to 0.3"
    assert datasheet_table.corner_cell(values, "ss") == "0.2"
    assert datasheet_table.corner_cell(values, "ff") == ""


def test_readme_table():
    rows = [{"name": "phase_margin", "figure": "loop.pm_deg", "min": 55, "unit": "deg", "about": "Phase margin",
             "project": False}]
    lines = datasheet_table.readme_table(rows, {"phase_margin": [("ss", 73.1), ("tt", 71.7)]}, {"Phase margin": "met"})
    assert lines[2] == "| Phase margin (`loop.pm_deg`) | at least 55 | deg | 71.7 | 73.1 |  | extracted core | met |"
    assert datasheet_table.readme_table(rows, {}, {})[2].endswith("|  |  |  | extracted core | not in the run |")


def test_source_of_a_figure_before_its_bench():
    statuses = {}
    offset = {"name": "electrode_offset", "figure": "model.offset_mv"}
    code = {"name": "model_code", "figure": "model.code_error_lsb"}
    loop = {"name": "amplitude", "figure": "sim.sink_ua"}
    assert datasheet_table.source_and_status(offset, statuses)[0] == "model, parameters from the extracted core"
    assert datasheet_table.source_and_status(code, statuses)[0] == "model against the extracted core"
    assert datasheet_table.source_and_status(loop, statuses) == ("extracted core", "not in the run")
