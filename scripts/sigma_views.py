#!/usr/bin/env python3
"""Untrimmed mismatch of the calibration bench's samples in two run folders (one for each view of the core),
with each view's mean, sigma and the sigma's 95% interval."""
import argparse
import math
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

FIGURE = re.compile(r"(?m)^untrimmed_pct = (\S+)\s*$")


def samples(folder):
    """Untrimmed mismatch of every sample of the calibration bench in a sign-off run folder, by sample."""
    runs = sorted(pathlib.Path(folder).glob("spec/cal/*_sample_*/command.log"))
    if not runs:
        raise measure.MeasureError(f"no calibration samples under {folder}")
    values = {}
    for log in runs:
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise measure.MeasureError(f"{log}: {len(found)} untrimmed figures, not one")
        try:
            values[log.parent.name] = float(found[0])
        except ValueError:
            raise measure.MeasureError(f"{log}: unreadable untrimmed figure {found[0]!r}") from None
    return values


def spread(values):
    """Mean, sigma and the sigma's 95% interval (normal approximation) of a list of samples."""
    if len(values) < 3:
        raise measure.MeasureError(f"{len(values)} samples are too few for a sigma")
    sigma = statistics.stdev(values)
    width = 1.96 / math.sqrt(2 * (len(values) - 1))
    return statistics.fmean(values), sigma, sigma * (1 - width), sigma * (1 + width)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="sign-off run folders of the calibration bench, one a view")
    args = parser.parse_args()
    try:
        for folder in args.folders:
            values = list(samples(folder).values())
            mean, sigma, low, high = spread(values)
            print(f"{folder}: {len(values)} samples, untrimmed mean {mean:.3f} %FS, sigma {sigma:.3f} %FS "
                  f"(95% interval {low:.3f} to {high:.3f})")
    except measure.MeasureError as error:
        sys.exit(f"sigma_views: {error}")


if __name__ == "__main__":
    main()
