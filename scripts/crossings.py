#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, judged against the locked rows."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shlex
import json
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/ample.limits.toml"


class FigureError(Exception):
    pass


# fet, res and cap corner, temperature, analog and logic supply
CROSSINGS = {
    "ss_cold": dict(fet="ss", res="low", cap="low", temp=0, vdd=3.0, vccd=1.62),
    "ff_hot": dict(fet="ff", res="high", cap="high", temp=70, vdd=3.0, vccd=1.62),
    "sf": dict(fet="sf", res="nom", cap="nom", temp=27, vdd=3.3, vccd=1.8),
    "fs": dict(fet="fs", res="nom", cap="nom", temp=27, vdd=3.3, vccd=1.8),
    "tt_cold": dict(fet="tt", res="nom", cap="nom", temp=0, vdd=3.3, vccd=1.8),
    "tt_hot": dict(fet="tt", res="nom", cap="nom", temp=70, vdd=3.3, vccd=1.8),
}

# longest first, so the two slots finish together
BENCHES = {
    "startup": dict(block="reference", post="benches/ref_post.py startup",
                    figures=["fast_us", "slow_us", "iref_ua"]),
    "settle": dict(block="comparator", post="benches/settle_post.py",
                   figures=["sink_us", "source_us", "sink_end_ua", "source_end_ua"]),
    "compliance": dict(block="output core", figures=["sink_dev_pct", "source_dev_pct", "sink_ua", "source_ua"]),
    "cal": dict(block="calibration", command=True,
                figures=["untrimmed_pct", "trimmed_pct", "final_code", "ideal_code", "comp_offset_mv",
                         "step_min_lsb", "step_mean_pct", "reach_min_pct", "sink_ua"]),
    "loop": dict(block="reference", post="benches/ref_post.py loop", figures=["gain_db", "ugf_khz", "pm_deg"]),
}

ORDER = ["loop", "startup", "settle", "compliance", "cal"]

UNITS = {"_us": "us", "_ua": "uA", "_pct": "%", "_lsb": "LSB", "_mv": "mV", "_deg": "deg", "_db": "dB", "_khz": "kHz"}


def parse_figures(text, names):
    """Values of the named figures among the 'name = number' lines of text; every name must be there once, finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise FigureError(f"{match[1]} is unreadable: {match[2]!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{match[1]} is not finite")
        if match[1] in found and found[match[1]] != value:
            raise FigureError(f"{match[1]} is printed twice with different values")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"no {', '.join(missing)} in the output")
    return {name: found[name] for name in names}


def rows_of(bench, limits):
    """The locked rows that judge one sample of the bench, by figure name."""
    rows = {}
    for spec in limits.get("spec", []):
        name, _, figure = spec["figure"].partition(".")
        if name != bench or spec.get("statistic") not in (None, "mean"):
            continue
        if spec.get("corners") and set(spec["corners"]) <= {"tt"}:
            continue
        rows.setdefault(figure, []).append(spec)
    return rows


def bench_supply(bench, crossing, limits):
    """Analog supply of a bench at a crossing, with a row's own supply where it sets one."""
    supplies = {spec["at"]["vdd"] for specs in rows_of(bench, limits).values() for spec in specs
                if "vdd" in spec.get("at", {})}
    if len(supplies) > 1:
        raise FigureError(f"the rows of {bench} ask for supplies {sorted(supplies)}")
    return supplies.pop() if supplies else crossing["vdd"]


def judge(value, spec):
    """'pass' or 'miss' of value against a row's bounds."""
    if "min" in spec and value < spec["min"]:
        return "miss"
    if "max" in spec and value > spec["max"]:
        return "miss"
    return "pass"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    else:
        text = f"at most {spec['max']:g}{unit}"
    return text + (", stretch" if spec.get("stretch") else "")


def commands(bench, crossing, vdd, folder):
    corner = ["--corner", crossing["fet"], "--res", crossing["res"], "--cap", crossing["cap"],
              "--temp", f"{crossing['temp']:g}", "--vdd", f"{vdd:g}", "--vccd", f"{crossing['vccd']:g}"]
    folder = str(folder)
    if BENCHES[bench].get("command"):
        return [["python3", "benches/cal.py", *corner, "--out", folder]]
    steps = [["python3", "scripts/run_deck.py", f"benches/{bench}.sp", *corner, "--out", folder]]
    if "post" in BENCHES[bench]:
        steps.append(["python3", *BENCHES[bench]["post"].split(), folder])
    return steps


def run(bench, name, limits, top):
    """One bench at one crossing: its figures, or the reason that it has none, and its wall time."""
    crossing = CROSSINGS[name]
    folder = top / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    result = {"bench": bench, "crossing": name, "figures": None, "error": "", "seconds": 0.0}
    try:
        result["vdd"] = bench_supply(bench, crossing, limits)
    except FigureError as error:
        result.update(error=str(error), vdd=crossing["vdd"], commands=[])
        return result
    result["commands"] = commands(bench, crossing, result["vdd"], folder.relative_to(ROOT))
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    output = ""
    start = time.monotonic()
    for step in result["commands"]:
        done = subprocess.run(step, cwd=ROOT, capture_output=True, text=True, env=environment)
        output += done.stdout
        (folder / "output.txt").write_text(output + done.stderr)
        if done.returncode:
            result["seconds"] = time.monotonic() - start
            lines = (done.stderr or done.stdout).strip().splitlines()
            result["error"] = lines[-1] if lines else f"{step[1]} exited with {done.returncode}"
            return result
    result["seconds"] = time.monotonic() - start
    try:
        result["figures"] = parse_figures(output, BENCHES[bench]["figures"])
    except FigureError as error:
        result["error"] = str(error)
    return result


def unit_of(figure):
    return next((unit for suffix, unit in UNITS.items() if figure.endswith(suffix)), "")


def figure_lines(result, limits):
    """One line a figure, with each row that judges it, and the worst verdict of the run."""
    if result["figures"] is None:
        return [f"no figures ({result['error']})"], "no result"
    rows = rows_of(result["bench"], limits)
    lines, outcomes = [], set()
    for figure, value in result["figures"].items():
        specs = rows.get(figure, [])
        unit = specs[0].get("unit", "") if specs else unit_of(figure)
        text = f"``{figure}`` {value:.4g} {unit}".rstrip()
        if not specs:
            lines.append(text)
            continue
        for spec in specs:
            outcome = judge(value, spec)
            lines.append(f"{text} against ``{spec['name']}`` ({limit_text(spec)}) {outcome}")
            outcomes.add(("stretch " if spec.get("stretch") else "") + outcome)
    if "miss" in outcomes:
        return lines, "miss"
    return lines, "pass, stretch miss" if "stretch miss" in outcomes else "pass"


def conditions(crossing, vdd):
    passives = "nominal R and C" if crossing["res"] == crossing["cap"] == "nom" else \
        f"{crossing['res']} R, {crossing['cap']} C"
    return f"{crossing['fet']}, {passives}, {crossing['temp']:g} C, VDD {vdd:.1f} V, VCCD {crossing['vccd']:g} V"


def duration(seconds):
    return f"{seconds:.0f} s" if seconds < 120 else f"{seconds / 60:.1f} min"


def table(results, limits):
    """The results page in reStructuredText."""
    out = [".. generated by scripts/crossings.py (make crossings) from its own run; do not edit", "",
           "Corner crossings", "================", "",
           "Each block's shortest bench was run once in plain ngspice, outside CI, at the crossings that the "
           "specification's ranges allow. The slow transistors meet low resistance and capacitance in the cold, "
           "and the fast transistors meet high resistance and capacitance in the heat at the low supply. The "
           "mixed transistor corners run at 27 C, and the typical corner runs at both ends of the temperature "
           "range. A crossing with low or high passives uses a library section composed at run time from the "
           "kit's own parts, in the order of the kit's sections. The logic supply is 1.62 V where VDD is "
           "3.0 V and 1.8 V elsewhere. Compliance runs at VDD 3.0 V at every crossing because its rows "
           "set that supply.", "",
           "Every figure comes from the schematic (xschem netlists with junction areas and estimated wire "
           "loads). No block is drawn, so no figure comes from an extracted layout. The calibration bench runs "
           "one sample without mismatch, so its untrimmed error is held to the bound on the mean alone and the "
           "sigma row is not judged. Each row gives the command that produced it from the project's root and "
           "its wall time on one core.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 12 22 8 48 8 10", "",
           "   * - Bench", "     - Crossing", "     - Result", "     - Figures", "     - Time", "     - Run"]
    for result in results:
        lines, verdict = figure_lines(result, limits)
        bench = result["bench"]
        out += [f"   * - {bench} ({BENCHES[bench]['block']})",
                f"     - {result['crossing']}: {conditions(CROSSINGS[result['crossing']], result['vdd'])}",
                f"     - {verdict}"]
        out.append(f"     - * {lines[0]}")
        out += [f"       * {line}" for line in lines[1:]]
        out.append(f"     - {duration(result['seconds'])}")
        runs = [f"``{shlex.join(step)}``" for step in result["commands"]] or ["none"]
        out.append(f"     - * {runs[0]}")
        out += [f"       * {line}" for line in runs[1:]]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", help="page to write; doc/crossings.rst after every bench and crossing, else in --out")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="run only these benches")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="run only these crossings")
    parser.add_argument("--table-only", action="store_true", help="write the page again from the last run's record")
    args = parser.parse_args()

    limits = tomllib.loads(LIMITS.read_text())
    top = (ROOT / args.out).resolve()
    record = top / "results.json"
    if args.table_only:
        if not record.is_file():
            sys.exit(f"crossings: no {record}; run the crossings first")
        results = json.loads(record.read_text())
    else:
        jobs = [(bench, name) for bench in args.bench or BENCHES for name in args.crossing or CROSSINGS]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            futures = [pool.submit(run, bench, name, limits, top) for bench, name in jobs]
            for future in concurrent.futures.as_completed(futures):
                result = future.result()
                state = result["error"] or "done"
                print(f"{result['bench']:<11} {result['crossing']:<8} {duration(result['seconds']):>8}  {state}", flush=True)
        results = [future.result() for future in futures]
        record.write_text(json.dumps(results, indent=1) + "\n")
    results.sort(key=lambda result: (ORDER.index(result["bench"]), list(CROSSINGS).index(result["crossing"])))

    whole = {(result["bench"], result["crossing"]) for result in results} == {
        (bench, name) for bench in BENCHES for name in CROSSINGS}
    doc = ROOT / (args.doc or ("doc/crossings.rst" if whole else f"{args.out}/crossings.rst"))
    doc.write_text(table(results, limits))
    verdicts = [(result, figure_lines(result, limits)[1]) for result in results]
    failed = [f"{result['bench']} at {result['crossing']}: {verdict}" for result, verdict in verdicts
              if verdict in ("miss", "no result")]
    for line in failed:
        print(f"crossings: {line}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
