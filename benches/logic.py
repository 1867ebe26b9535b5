#!/usr/bin/env python3
"""Logic bench: the self-checking bench around the model and the reset test of the controller, both in Icarus."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

BENCH = "build/logic/logic_bench.vvp"
RESET = "build/logic/ctrl_reset.vvp"
RESET_SAMPLES = 6


def counts(text, names, source):
    """The one whole number printed as 'name = N' for each name."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise measure.MeasureError(f"{source}: {len(values)} lines of {name}, not 1")
        if not re.fullmatch(r"\d+", values[0]):
            raise measure.MeasureError(f"{source}: {name} is not a count ({values[0]})")
        found[name] = int(values[0])
    return found


def parse_bench(text):
    """Failures of the self-checking bench and the line of each missed check."""
    found = counts(text, ["planned", "cases", "checks", "failures"], "logic bench")
    if found["cases"] != found["planned"] or found["planned"] == 0:
        raise measure.MeasureError(f"logic bench ran {found['cases']} of {found['planned']} cases")
    if found["checks"] < found["cases"]:
        raise measure.MeasureError(f"logic bench made {found['checks']} checks in {found['cases']} cases")
    misses = re.findall(r"(?m)^miss: .+$", text)
    if len(misses) != found["failures"]:
        raise measure.MeasureError(f"logic bench counts {found['failures']} failures but lists {len(misses)}")
    return found["failures"], misses


def parse_reset(text):
    """Output bits of the controller that are x or z with rst_n low, over every sample of the reset test."""
    found = counts(text, ["samples", "reset_unknown"], "reset test")
    if found["samples"] != RESET_SAMPLES:
        raise measure.MeasureError(f"reset test took {found['samples']} samples, not {RESET_SAMPLES}")
    return found["reset_unknown"], re.findall(r"(?m)^unknown: .+$", text)


def run(command, folder, name):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise measure.MeasureError(f"{name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/logic/run")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.out)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    def compute():
        run(["make", "--no-print-directory", "-s", "logic-build"], folder, "build")
        failures, misses = parse_bench(run(["vvp", "-n", BENCH], folder, "bench"))
        unknown, unknown_lines = parse_reset(run(["vvp", "-n", RESET], folder, "reset"))
        for line in misses + unknown_lines:
            print(line)
        return {"failures": failures, "reset_unknown": unknown}

    measure.report("logic", compute)


if __name__ == "__main__":
    main()
