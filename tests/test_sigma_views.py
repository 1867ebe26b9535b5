import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import sigma_views  # noqa: E402


def run_folder(tmp_path, values):
    for number, value in enumerate(values, 1):
        folder = tmp_path / "spec/cal" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"untrimmed_pct = {value}\ntrimmed_pct = 0.05\n")
    return tmp_path


def test_known_spread(tmp_path):
    values = sigma_views.samples(run_folder(tmp_path, [-1.0, 0.0, 1.0, 2.0]))
    mean, sigma, low, high = sigma_views.spread(list(values.values()))
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(1.2909944)
    assert low < sigma < high


def test_interval_narrows_with_more_samples():
    few = sigma_views.spread([-1.0, 1.0] * 5)
    many = sigma_views.spread([-1.0, 1.0] * 50)
    assert many[3] - many[2] < few[3] - few[2]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        sigma_views.samples(tmp_path)


@pytest.mark.parametrize("text", ["trimmed_pct = 0.05\n", "untrimmed_pct = x\n", "untrimmed_pct = 1\nuntrimmed_pct = 2\n"])
def test_garbled_sample_fails(tmp_path, text):
    folder = tmp_path / "spec/cal/tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        sigma_views.samples(tmp_path)


def test_too_few_samples_fail():
    with pytest.raises(measure.MeasureError):
        sigma_views.spread([0.1, 0.2])
