#!/usr/bin/env python3
"""The calibration bench's source currents from a transient that steps the trim code, against its DC sweep.

Takes one run folder of the calibration bench (its currents.sp and currents.log), replaces the sweep by a
transient that holds each code from FIRST to LAST in turn, and prints the current at the end of each hold
against the DC current at that code, with and without device bypass and at each hold time."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402
from run_deck import SPICEINIT  # noqa: E402

FIRST, LAST = 26, 38
EDGE = 10e-9
# the current is averaged over the last microsecond of each hold
TAIL = 1e-6
MAX_STEP = 50e-9


def code_source(hold):
    points = ["0 0", f"0 {FIRST}"]
    for number, code in enumerate(range(FIRST + 1, LAST + 1)):
        when = (number + 1) * hold
        points += [f"{when:.9g} {code - 1}", f"{when + EDGE:.9g} {code}"]
    return f"vcode code 0 pwl({' '.join(points[1:])})"


def transient_deck(deck, hold, bypass, reltol=1e-5, max_step=MAX_STEP):
    """The current deck with its sweep, sink operating point and options replaced by the stepped transient.
    A max_step of zero leaves the step to ngspice."""
    if len(re.findall(r"(?m)^vcode code 0 0\s*$", deck)) != 1:
        raise measure.MeasureError("the current deck has no single 'vcode code 0 0' line")
    before, _ = cal.split_sweep(deck)
    before = re.sub(r"(?m)^vcode code 0 0\s*$", code_source(hold), before)
    # the sweep's own options give way to the case's; a deck from before they were set takes them anew
    options = f".option reltol={reltol:g} bypass={bypass}"
    before, count = re.subn(r"(?im)^\.option reltol=1e-5 bypass=1\s*$", options, before)
    if count == 0:
        before = re.sub(r"(?m)^\.control\s*$", f"{options}\n.control", before, count=1)
    stop = (LAST - FIRST + 1) * hold
    limit = f" 0 {max_step:.9g}" if max_step else ""
    lines = [before.rstrip("\n"), "save i(vout)", f"tran 10n {stop:.9g}{limit}"]
    for number, code in enumerate(range(FIRST, LAST + 1)):
        end = (number + 1) * hold
        lines.append(f"meas tran held{code} avg i(vout) from={end - TAIL:.9g} to={end - 2 * EDGE:.9g}")
        lines.append(f'echo "held_current {code} $&held{code}"')
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def held_currents(text):
    found = dict(re.findall(r"(?m)^held_current (\d+) (\S+)\s*$", text))
    try:
        return {code: float(found[str(code)]) for code in range(FIRST, LAST + 1)}
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"transient run: {error} is missing or unreadable") from None


def differences(held, swept):
    """Held current less the DC current at each code, in LSB."""
    return {code: (value - swept[code]) / cal.LSB for code, value in held.items()}


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "transient.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "transient.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "transient.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted|failed!", done.stdout):
        raise measure.MeasureError(f"ngspice failed; see {folder / 'transient.log'}")
    return held_currents(done.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a calibration bench run folder, with currents.sp and currents.log")
    parser.add_argument("--out", required=True)
    parser.add_argument("--hold", type=float, nargs="+", default=[10e-6, 40e-6])
    parser.add_argument("--bypass", type=int, nargs="+", default=[0, 1])
    parser.add_argument("--reltol", type=float, nargs="+", default=[1e-5])
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="0 leaves the step to ngspice")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    run_folder = pathlib.Path(args.run)
    swept, _ = cal.parse_currents((run_folder / "currents.log").read_text())
    deck = (run_folder / "currents.sp").read_text()
    cases = [(hold, bypass, reltol) for hold in args.hold for bypass in args.bypass for reltol in args.reltol]
    out = pathlib.Path(args.out)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = pool.map(lambda case: run(out / f"hold{case[0] * 1e6:g}us_bypass{case[1]}_reltol{case[2]:g}",
                                            transient_deck(deck, *case, args.max_step)), cases)
        results = list(results)
    print("code  " + "  ".join(f"{hold * 1e6:g}us/bypass{bypass}/{reltol:g}" for hold, bypass, reltol in cases)
          + "   (LSB from DC)")
    table = [differences(held, swept) for held in results]
    for code in range(FIRST, LAST + 1):
        print(f"{code:>4}  " + "  ".join(f"{column[code]:>+20.3f}" for column in table))
    for (hold, bypass, reltol), column in zip(cases, table):
        print(f"worst_lsb hold={hold * 1e6:g}us bypass={bypass} reltol={reltol:g}: "
              f"{measure.worst_magnitude(column.values()):+.3f}")


if __name__ == "__main__":
    main()
