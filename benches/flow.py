#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow/config.mk"
DESIGN = "sky130hd/ample_ctrl/base"


def parse_slack(text, check):
    """Worst slack in ns of one check ("max" for setup, "min" for hold) from report_worst_slack."""
    found = re.findall(rf"(?m)^worst slack {check}\b(.*)$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} lines of worst {check} slack, not one")
    try:
        slack = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"worst {check} slack '{found[0].strip()}' is not a number") from None
    if not math.isfinite(slack):
        raise measure.MeasureError(f"worst {check} slack is not finite")
    return slack


def parse_leakage(text):
    """Leakage power in watts of the whole block, from the total row of report_power."""
    found = re.findall(r"(?m)^Total((?:\s+\S+){4})\s+100\.0%\s*$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} total lines in the power report, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0].split())
    except ValueError:
        raise measure.MeasureError(f"power total '{found[0].strip()}' is not four numbers") from None
    if not math.isfinite(leakage) or leakage <= 0:
        raise measure.MeasureError("the power report has no leakage")
    return leakage


def parse_violations(text):
    """Violations left by the last pass of the detailed router, from its log."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise measure.MeasureError("the detailed router did not complete")
    found = re.findall(r"(?m)^\[INFO DRT-0199\].*$", text)
    if not found:
        raise measure.MeasureError("the router log gives no violation count")
    count = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", found[-1])
    if not count:
        raise measure.MeasureError(f"unreadable violation count '{found[-1]}'")
    return int(count[1])


def parse_voltage(text):
    """Nominal supply in volts of a Liberty file."""
    found = re.findall(r"(?m)^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} nominal voltages in the Liberty, not one")
    try:
        volts = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"nominal voltage '{found[0]}' is not a number") from None
    if volts <= 0:
        raise measure.MeasureError("the nominal voltage is not positive")
    return volts


def worst(slacks):
    """Corner and value of the smallest slack."""
    if not slacks:
        raise measure.MeasureError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def flow_variable(name, work):
    command = ["make", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"PROJECT_ROOT={ROOT}",
               f"WORK_HOME={work}", f"print-{name}"]
    output = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    found = re.findall(rf"(?m)^{name}: (\S+)\s*$", output)
    if len(found) != 1 or not pathlib.Path(found[0]).is_file():
        raise measure.MeasureError(f"the flow's {name} is not one Liberty file")
    return found[0]


def run_flow(work, cores):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"PROJECT_ROOT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise measure.MeasureError(f"the flow failed, see {work / 'flow.log'}")


def time_corner(work, liberty, name):
    """One openroad session on the routed block with one Liberty loaded."""
    environment = dict(os.environ, FLOW_RESULTS=str(work / "results" / DESIGN), FLOW_LIBERTY=liberty,
                       FLOW_SDC=str(ROOT / "flow/constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow/timing.tcl")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    (work / f"timing_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"timing at the {name} corner failed, see {work / f'timing_{name}.log'}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--work", default="build/flow")
    args = parser.parse_args()
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / args.work

    def compute():
        start = time.monotonic()
        run_flow(work, args.cores)
        violations = parse_violations((work / "logs" / DESIGN / "5_2_route.log").read_text())

        setup, hold = {}, {}
        for corner in ["slow", "fast"]:
            report = time_corner(work, flow_variable(f"{corner.upper()}_LIB_FILES", work), corner)
            setup[corner] = parse_slack(report, "max")
            hold[corner] = parse_slack(report, "min")

        # sky130_fd_sc_hd__ff_100C_1v95 in the flow's config
        leakage_liberty = flow_variable("LEAKAGE_LIB_FILES", work)
        leakage = parse_leakage(time_corner(work, leakage_liberty, "leakage"))
        volts = parse_voltage(pathlib.Path(leakage_liberty).read_text())

        print(f"flow: {(time.monotonic() - start) / 60:.1f} min, setup worst at {worst(setup)[0]}, "
              f"hold worst at {worst(hold)[0]}")
        return {
            "setup_slack_ns": worst(setup)[1],
            "hold_slack_ns": worst(hold)[1],
            "route_violations": violations,
            "setup_slack_slow_ns": setup["slow"],
            "setup_slack_fast_ns": setup["fast"],
            "hold_slack_slow_ns": hold["slow"],
            "hold_slack_fast_ns": hold["fast"],
            "liberty_leakage_na": leakage / volts * 1e9,
        }

    measure.report("flow", compute)


if __name__ == "__main__":
    main()
