#!/usr/bin/env python3
"""Shortest bench of each block at the crossings of the specification's ranges, outside CI."""
import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/ample.toml"
PAGE = ROOT / "doc/crossings.rst"


class CrossingError(Exception):
    pass


# name, process, res and cap, temperature, analog supply
CROSSINGS = {
    "ss_cold": dict(process="ss", res="low", cap="low", temp=0, vdd=3.3),
    "ff_hot": dict(process="ff", res="high", cap="high", temp=70, vdd=3.0),
    "sf": dict(process="sf", temp=27, vdd=3.3),
    "fs": dict(process="fs", temp=27, vdd=3.3),
    "tt_cold": dict(process="tt", temp=0, vdd=3.3),
    "tt_hot": dict(process="tt", temp=70, vdd=3.3),
}
VCCD = 1.8

# bench, the blocks it exercises, extra arguments
BENCHES = {
    "loop": ("reference loop", []),
    "startup": ("reference start-up", []),
    "compliance": ("output core", []),
    "settle": ("steering and level shifters", []),
    "cal": ("trim and comparator", ["--samples", "0"]),
}

# longest first, so that the last slots free up together
RUN_ORDER = ["settle", "cal", "compliance", "startup", "loop"]

FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (\w+=.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): .* at (\w+)((?: \w+=\S+)*)$")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise CrossingError(f"no TOML form for {value!r}")


def table_lines(header, entries):
    lines = []
    for entry in entries:
        lines += ["", header] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return lines


def config_text(project, name):
    """The project's configuration with the crossing as one more corner and only the crossing benches."""
    crossing = CROSSINGS[name]
    benches = [bench for bench in project["bench"] if bench["name"] in BENCHES]
    missing = set(BENCHES) - {bench["name"] for bench in benches}
    if missing:
        raise CrossingError(f"no bench {', '.join(sorted(missing))} in {CONFIG.name}")
    corner = {"name": name, **crossing, "params": {"vccd": VCCD}}
    lines = [f"include = {toml_value(project['include'])}"]
    lines += table_lines("[library]", [project["library"]])
    lines += table_lines("[[cell]]", project.get("cell", []))
    lines += table_lines("[[corner]]", [corner])
    lines += table_lines("[[bench]]", benches)
    return "\n".join(lines) + "\n"


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{name} is unreadable: {text!r}") from None
    if not math.isfinite(value):
        raise CrossingError(f"{name} is not finite")
    return value


def parse_output(text, bench, name):
    """Figures, conditions and row verdicts that signoff sim printed for one bench at one crossing."""
    figures, conditions, verdicts = {}, "", {}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE_LINE.match(line)
        if match and match[1] == bench and match[2] == name:
            if figures:
                raise CrossingError(f"{bench} printed more than one run at {name}")
            conditions = match[3].strip()
            for pair in match[4].split(", "):
                key, _, value = pair.partition("=")
                figures[key] = number(value, key)
            continue
        match = ROW_LINE.match(line)
        if match and match[3] == name:
            verdicts[match[1]] = match[2]
    if not figures:
        raise CrossingError(f"no figures of {bench} at {name} in the output")
    return figures, conditions, verdicts


def rows_of(bench, limits):
    """Rows that can judge one sample of the bench at a crossing."""
    rows = []
    for spec in limits.get("spec", []):
        if spec["figure"].partition(".")[0] != bench:
            continue
        if spec.get("statistic") not in (None, "mean"):
            continue
        if spec.get("corners") == ["tt"]:
            continue
        rows.append(spec)
    return rows


def within(value, spec):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    else:
        text = f"at most {spec['max']:g}{unit}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def judged(figures, verdicts, rows):
    """One entry a row: figure, value, limit and whether it is met. signoff's own verdict stands where it gave one."""
    entries = []
    for spec in rows:
        figure = spec["figure"].partition(".")[2]
        if figure not in figures:
            raise CrossingError(f"no {figure} for row {spec['name']}")
        value = figures[figure]
        if spec["name"] in verdicts:
            met = verdicts[spec["name"]].startswith("met")
        else:
            met = within(value, spec)
        entries.append(dict(row=spec["name"], figure=figure, value=value, limit=limit_text(spec), met=met,
                            stretch=bool(spec.get("stretch"))))
    return entries


def outcome(entries):
    """Worst outcome of a run: a binding row missed, a stretch row missed, or all met."""
    if any(not entry["met"] and not entry["stretch"] for entry in entries):
        return "missed"
    if any(not entry["met"] for entry in entries):
        return "met, stretch missed"
    return "met"


def run_folder(bench, name):
    """The folder of signoff's own run, found after it, since a row's supply can add to its name."""
    top = ROOT / f"build/signoff/crossings_{name}.sim.{bench}/spec/{bench}"
    found = sorted(top.glob(f"{name}*"))
    return str(found[0].relative_to(ROOT)) if len(found) == 1 else str(top.relative_to(ROOT))


def run(bench, name, limits, folder):
    config = folder / f"crossings_{name}.toml"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", name] + BENCHES[bench][1]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / name / f"{bench}.log").write_text(done.stdout + done.stderr)
    result = dict(bench=bench, crossing=name, minutes=minutes, command=" ".join(command),
                  folder=run_folder(bench, name), conditions="", rows=[], error="")
    try:
        figures, result["conditions"], verdicts = parse_output(done.stdout, bench, name)
        result["rows"] = judged(figures, verdicts, rows_of(bench, limits))
    except CrossingError as error:
        lines = (done.stderr or done.stdout).strip().splitlines()
        result["error"] = str(error) + (f" ({lines[-1]})" if lines else "")
        return result
    if done.returncode and outcome(result["rows"]) != "missed":
        result["error"] = f"signoff sim exited with {done.returncode}"
    return result


def supply(result):
    match = re.search(r"vdd=(\S+)", result["conditions"])
    return float(match[1]) if match else CROSSINGS[result["crossing"]]["vdd"]


def corner_text(name):
    crossing = CROSSINGS[name]
    passives = f"{crossing['res']} R and C" if "res" in crossing else "nominal R and C"
    return f"{crossing['process']}, {passives}, {crossing['temp']} C"


PREAMBLE = """\
.. generated by scripts/crossings.py (make crossings); edit the script, not this page

Corner crossings
================

The sign-off corners pair slow transistors with high resistance and capacitance in the cold, and fast
transistors with low resistance and capacitance in the heat. The ranges of the specification also allow the
crossed pairs and the mixed transistor corners. Each block's shortest bench was run once at each of these
crossings with ``signoff sim`` on a configuration that adds the crossing as a corner, outside CI. The output core
is the extracted layout (capacitance only) and every other block is the schematic with junction areas and
estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors, passives, temperature
     - VDD
     - Reason for the supply
{crossings}

VCCD is 1.8 V at every crossing, since no crossing names a logic supply. The compliance bench runs at VDD
3.0 V wherever it runs, because its rows set that supply. The calibration bench runs one sample without
mismatch. Its rows hold at tt, ss and ff with 30 samples, so signoff does not judge them at a crossing, and the
script compares the figure with the row's bound instead (the mean bound for the untrimmed mismatch, whose sigma
needs the samples). Rows held at the typical corner alone are not applied. A stretch row gates nothing. Minutes
are wall time, with up to three runs at a time.

{summary}

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - VDD
     - Figure
     - Value
     - Row and limit
     - Met
     - Run folder
     - Minutes
{rows}
"""

SUPPLY_REASON = {
    "ff_hot": "the specification pairs fast and hot with the low supply",
}


def page(results):
    crossings = []
    for name, crossing in CROSSINGS.items():
        reason = SUPPLY_REASON.get(name, "nominal, as the specification names no supply for this crossing")
        crossings += [f"   * - {name}", f"     - {corner_text(name)}", f"     - {crossing['vdd']:.1f} V",
                      f"     - {reason}"]
    rows = []
    for result in results:
        head = [f"   * - {result['crossing']}", f"     - {result['bench']} ({BENCHES[result['bench']][0]})",
                f"     - {supply(result):.1f} V"]
        tail = [f"     - ``{result['folder']}``", f"     - {result['minutes']:.1f}"]
        if result["error"]:
            rows += head + ["     - none", "     -", f"     - {result['error']}", "     - no"] + tail
            continue
        for entry in result["rows"]:
            met = "yes" if entry["met"] else ("no, stretch" if entry["stretch"] else "no")
            rows += head + [f"     - ``{entry['figure']}``", f"     - {entry['value']:.4g}",
                            f"     - ``{entry['row']}``, {entry['limit']}", f"     - {met}"] + tail
    return PREAMBLE.format(crossings="\n".join(crossings), rows="\n".join(rows), summary=summary(results))


def summary(results):
    entries = [entry for result in results for entry in result["rows"]]
    failed = [f"{result['bench']} at {result['crossing']}" for result in results if result["error"]]
    missed = [f"``{entry['row']}``" for result in results for entry in result["rows"] if not entry["met"]]
    met = sum(entry["met"] for entry in entries)
    if met == len(entries) and not failed:
        return f"All {met} row results from {len(results)} runs are met."
    text = f"Of {len(entries)} row results from {len(results)} runs, {met} are met."
    if missed:
        text += f" Missed: {', '.join(missed)}."
    if failed:
        text += f" No figures from {', '.join(failed)}."
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, choices=[1, 2, 3], default=3)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--page-only", action="store_true", help="write the page again from the last record")
    args = parser.parse_args()

    limits = tomllib.loads((ROOT / "signoff/ample.limits.toml").read_text())
    project = tomllib.loads(CONFIG.read_text())
    folder = (ROOT / args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "results.json"

    if args.page_only:
        if not record.is_file():
            sys.exit(f"crossings: no {record}, run the crossings first")
        results = json.loads(record.read_text())
    else:
        previous = json.loads(record.read_text()) if record.is_file() else []
        for name in CROSSINGS:
            (folder / f"crossings_{name}.toml").write_text(config_text(project, name))
        jobs = [(bench, name) for bench in RUN_ORDER for name in args.crossing or CROSSINGS
                if bench in (args.bench or BENCHES)]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            futures = [pool.submit(run, bench, name, limits, folder) for bench, name in jobs]
            for future in concurrent.futures.as_completed(futures):
                result = future.result()
                state = result["error"] or outcome(result["rows"])
                print(f"{result['crossing']:<8} {result['bench']:<11} {result['minutes']:5.1f} min  {state}", flush=True)
        fresh = [future.result() for future in futures]
        done = {(result["bench"], result["crossing"]) for result in fresh}
        results = [result for result in previous if (result["bench"], result["crossing"]) not in done] + fresh
        record.write_text(json.dumps(results, indent=1) + "\n")

    order = list(CROSSINGS), list(BENCHES)
    results.sort(key=lambda result: (order[0].index(result["crossing"]), order[1].index(result["bench"])))
    complete = {(result["bench"], result["crossing"]) for result in results} == {
        (bench, name) for bench in BENCHES for name in CROSSINGS}
    target = PAGE if complete else folder / "crossings.rst"
    target.write_text(page(results))
    print(f"crossings: wrote {target.relative_to(ROOT)}")

    failed = [result for result in results if result["error"] or outcome(result["rows"]) == "missed"]
    for result in failed:
        print(f"crossings: {result['bench']} at {result['crossing']}: {result['error'] or 'missed'}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
