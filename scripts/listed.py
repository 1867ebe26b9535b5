#!/usr/bin/env python3
"""Runs outside CI that the first design review asked for: supply orders, short phases and pd before stim."""
import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import tomllib


ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

GUARD = 0.5e-6
SETTLED_WINDOW = 1e-6
SETTLED_MARGIN = 0.25e-6
TRIM_COLUMNS = measure.TRIM_COLUMNS
CAL_COLUMNS = ["time", "v(cal_done)", "v(rst_n)", "v(vccd)"] + TRIM_COLUMNS
SIM_COLUMNS = ["time", "v(connect)", "i(vsense)", "v(cal_done)", "v(rst_n)", "v(vccd)"] + TRIM_COLUMNS

# name, deck, corner, parameters
RUNS = [
    ("order_together_ss", "cal_loop", "ss", []),
    ("order_vdd_first_ss", "cal_loop", "ss", ["vccd_delay=10u", "trelease=20u"]),
    ("order_vccd_first_ss", "cal_loop", "ss", ["vdd_delay=10u", "trelease=20u"]),
    ("order_together_ff", "cal_loop", "ff", []),
    ("order_vdd_first_ff", "cal_loop", "ff", ["vccd_delay=10u", "trelease=20u"]),
    ("order_vccd_first_ff", "cal_loop", "ff", ["vdd_delay=10u", "trelease=20u"]),
    ("pw50_tt", "sim", "tt", []),
    ("pw5_tt", "sim", "tt", ["pw=5"]),
    ("pd_before_stim_ss", "sim", "ss", ["pd_start=100u", "pd_stop=109.2u"]),
]

# name, corner and kit mismatch seeds of calibration runs against their own DC currents; seed 32 has its
# balance at 34.44 (extracted core, tt), the nearest to 0.45 above a code among seeds 1 to 32
SEEDED = [
    ("balance_045_tt", "tt", [32]),
]


def calibration(table):
    """Time from rst_n to cal_done and the trim code that calibration left."""
    cal_time, code = measure.calibration(table)
    return {"cal_time_us": 1e6 * cal_time, "trim_code": code}


def edge_charges(table):
    """Each phase's charge against its settled current times its width."""
    time, current = table["time"], table["i(vsense)"]
    half = float(table["v(vccd)"][-1]) / 2
    phases = measure.phase_charges(time, current, table["v(connect)"], half, GUARD)
    if not phases:
        raise measure.MeasureError("no electrode phase")
    result = {}
    for number, (start, stop, charge) in enumerate(phases, 1):
        if stop - start <= SETTLED_WINDOW + SETTLED_MARGIN:
            raise measure.MeasureError(f"phase {number} is shorter than the settling window")
        # the switch opens on the edge, so the window ends a little before it
        settled = measure.average(time, current, stop - SETTLED_MARGIN - SETTLED_WINDOW, stop - SETTLED_MARGIN)
        ideal = settled * (stop - start)
        result[f"phase{number}_start_us"] = 1e6 * start
        result[f"phase{number}_us"] = 1e6 * (stop - start)
        result[f"phase{number}_settled_ua"] = 1e6 * settled
        result[f"phase{number}_edge_pc"] = 1e12 * (charge - ideal)
        result[f"phase{number}_edge_pct"] = 100 * (charge - ideal) / ideal
    return result


def command_figures(path):
    """The 'name = number' lines that a command bench wrote to its log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such log")
    result = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            result[name.strip()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable figure line {line!r}") from None
    if not result:
        raise measure.MeasureError(f"{path}: no figures")
    return result


def figures(kind, folder):
    if kind == "cal_loop_seeds":
        return command_figures(folder / "command.log")
    if kind == "cal_loop":
        return calibration(measure.read_table(folder / "cal_loop.dat", CAL_COLUMNS))
    table = measure.read_table(folder / "sim.dat", SIM_COLUMNS)
    result = calibration(table)
    result.update(edge_charges(table))
    return result


def with_params(deck_text, params):
    """The bench deck with parameter overrides placed ahead of its control block."""
    lines = [f".param {param}" for param in params]
    if not lines:
        return deck_text
    if ".control" not in deck_text:
        raise measure.MeasureError("the deck has no control block")
    return deck_text.replace(".control", "\n".join(lines) + "\n\n.control", 1)


def config(out):
    """A configuration with the project's models and cells and one bench a run."""
    project = tomllib.loads((ROOT / "signoff/ample.toml").read_text())
    quote = lambda items: "[" + ", ".join(f'"{item}"' for item in items) + "]"
    lines = [f'include = "{project["include"]}"', "", "[library]",
             f'cells = {quote(project["library"]["cells"])}', f'schematic = "{project["library"]["schematic"]}"']
    for cell in project.get("cell", []):
        lines += ["", "[[cell]]"] + [f'{key} = "{value}"' for key, value in cell.items()]
    for name, deck, _, params in RUNS:
        path = out / "decks" / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(with_params((ROOT / f"benches/{deck}.sp").read_text(), params))
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{path.relative_to(ROOT)}"', "minutes = 60"]
    path = out / "listed.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(name, deck, corner, configuration, seeds=None):
    top = configuration.parent / "runs" / name
    bench, environment = name, None
    if seeds is not None:
        configuration, bench = ROOT / "signoff/ample.toml", "cal_loop"
        environment = dict(os.environ, CAL_LOOP_SEEDS=",".join(str(seed) for seed in seeds))
    completed = subprocess.run(["signoff", "sim", str(configuration.relative_to(ROOT)), bench, "--corner", corner,
                                "--out", str(top.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True,
                               env=environment)
    folder = top / "spec" / bench / corner
    if completed.returncode:
        return name, None, (completed.stderr.strip() or completed.stdout.strip())[-400:]
    try:
        return name, figures(deck, folder), ""
    except measure.MeasureError as error:
        return name, None, str(error)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/listed"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("names", nargs="*")
    args = parser.parse_args()

    out = pathlib.Path(args.out).resolve()
    configuration = config(out)
    runs = [entry for entry in RUNS if not args.names or entry[0] in args.names]
    seeded = [entry for entry in SEEDED if not args.names or entry[0] in args.names]
    failed = False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, name, "cal_loop_seeds", corner, configuration, seeds)
                for name, corner, seeds in seeded]
        jobs += [pool.submit(run, name, deck, corner, configuration) for name, deck, corner, _ in runs]
        for job in concurrent.futures.as_completed(jobs):
            name, result, error = job.result()
            if result is None:
                failed = True
                print(f"{name}: failed: {error}", flush=True)
                continue
            print(name + ": " + ", ".join(f"{key}={value:.4g}" for key, value in result.items()), flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
