#!/usr/bin/env python3
"""Run time of every bench in a sign-off run folder, from the times of the files that each run wrote."""
import argparse
import pathlib
import sys

LOGS = ("run.log", "command.log")


class TimesError(Exception):
    pass


def runs(spec):
    """(bench, run folder, start, end) for every folder under spec that holds a run's log."""
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise TimesError(f"{spec}: no such folder")
    found = []
    for log in sorted(path for name in LOGS for path in spec.rglob(name)):
        folder = log.parent
        bench = folder.relative_to(spec).parts[0]
        times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        found.append((bench, folder, min(times), max(times)))
    if not found:
        raise TimesError(f"{spec}: no run logs")
    return found


def summary(found):
    """Per bench: the number of runs, their summed minutes, the longest run's minutes and the minutes from the
    first start to the last end."""
    benches = {}
    for bench, _, start, end in found:
        if end < start:
            raise TimesError(f"{bench}: a run ends before it starts")
        entry = benches.setdefault(bench, {"runs": 0, "run_minutes": 0.0, "longest": 0.0, "first": start,
                                          "last": end})
        entry["runs"] += 1
        entry["run_minutes"] += (end - start) / 60
        entry["longest"] = max(entry["longest"], (end - start) / 60)
        entry["first"] = min(entry["first"], start)
        entry["last"] = max(entry["last"], end)
    return {bench: {"runs": entry["runs"], "run_minutes": entry["run_minutes"], "longest_minutes": entry["longest"],
                    "wall_minutes": (entry["last"] - entry["first"]) / 60}
            for bench, entry in benches.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a sign-off run, e.g. build/signoff/ample/spec")
    args = parser.parse_args()
    try:
        table = summary(runs(args.spec))
    except TimesError as error:
        sys.exit(f"bench_times: {error}")
    print(f"{'bench':<12} {'runs':>5} {'run min':>8} {'longest':>8} {'wall min':>9}")
    for bench, entry in sorted(table.items(), key=lambda item: -item[1]["wall_minutes"]):
        print(f"{bench:<12} {entry['runs']:>5} {entry['run_minutes']:>8.1f} {entry['longest_minutes']:>8.1f} "
              f"{entry['wall_minutes']:>9.1f}")


if __name__ == "__main__":
    main()
