#!/usr/bin/env python3
"""Mean trim step of mismatch samples with the mismatch of chosen device groups suppressed.

Reads the current deck that benches/cal.py writes into a run folder (currents.sp) and solves it at
codes 0 and 63 only. The kit divides each MOS's threshold deviate by sqrt(l*w*mult), and mult
scales nothing else, so a huge mult removes that device's mismatch while every device still draws
its deviate in the same order: samples of two settings compare seed by seed."""
import argparse
import collections
import concurrent.futures
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
from run_deck import SPICEINIT  # noqa: E402

FULL_SCALE = 125e-6
SUPPRESS = "1e10"
TRIM_PORTS = {"trim_ngate"} | {f"trim_group{group}" for group in range(1, 8)} | {f"trim_bit{bit}" for bit in range(3)}
STEER_GROUPS = {"mta": {"XMTA0", "XMTA1"}, "mtp": {"XMTP", "XMTP0", "XMTP1"}, "mtq": {"XMTQ", "XMTQ0", "XMTQ1"}}
# the reference's output copy: its two PMOS against the two that feed the resistor string
COPY = {"ample_iref": {"XM1", "XM2"}, "ample_erramp": {"XM6", "XM7"}}
REFERENCE = {"ample_bias", "ample_erramp", "ample_iref"}
GROUPS = ["mta", "mtp", "mtq", "diode", "units", "iref_copy", "reference", "iref_gate", "source_mirror", "rest"]


Device = collections.namedtuple("Device", "index cell name drain gate source")


def devices(lines):
    """Thick-oxide MOS instances with the cell that holds them."""
    found, cell = [], None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif words[0][0] in "Xx" and "fet_g5v0d10v5" in line:
            if len(words) < 5:
                raise measure.MeasureError(f"line {index + 1}: {words[0]} has fewer than four nodes")
            found.append(Device(index, cell, words[0].upper(), words[1], words[2], words[3]))
    return found


def trim_chains(found):
    """Series chains on the trim diode's gate in the core, split into the diode and the output units."""
    gated = [device for device in found if device.cell == "ample_core" and device.gate == "trim_ngate"]
    owner = {}

    def root(net):
        while owner.setdefault(net, net) != net:
            net = owner[net]
        return net

    for device in gated:
        for net in (device.drain, device.source):
            if net not in TRIM_PORTS and net != "vss":
                owner[root(net)] = root(device.name)
    chains = collections.defaultdict(list)
    for device in gated:
        chains[root(device.name)].append(device)
    diode, units = [], []
    for chain in chains.values():
        ends = {net for device in chain for net in (device.drain, device.source) if net in TRIM_PORTS}
        if ends == {"trim_ngate"}:
            diode += chain
        elif len(ends) == 1:
            units += chain
        else:
            raise measure.MeasureError(f"trim chain of {chain[0].name} ends on {sorted(ends) or 'no port'}")
    return diode, units


def group_devices(found):
    """Device indices of each group; every device is in exactly one."""
    diode, units = trim_chains(found)
    groups = {name: {device.index for device in found if device.cell == "ample_steer" and device.name in names}
              for name, names in STEER_GROUPS.items()}
    groups["diode"] = {device.index for device in diode}
    groups["units"] = {device.index for device in units}
    groups["iref_copy"] = {device.index for device in found if device.name in COPY.get(device.cell, ())}
    groups["reference"] = {device.index for device in found if device.cell in REFERENCE} - groups["iref_copy"]
    core = [device for device in found if device.cell == "ample_core"]
    groups["iref_gate"] = {device.index for device in core if device.gate == "iref"}
    groups["source_mirror"] = {device.index for device in core if device.gate == "src_gate"}
    taken = set().union(*groups.values())
    groups["rest"] = {device.index for device in found} - taken
    for name in ("mta", "mtp", "mtq", "diode", "units", "iref_copy"):
        if not groups[name]:
            raise measure.MeasureError(f"no device in group {name}")
    return groups


def step_deck(lines, suppressed, seed, shrunk=None):
    """The current deck's circuit at the given seed, with two operating points in place of its sweep.
    Devices in shrunk (index: factor) get their mismatch divided by the factor, as a device of the same
    density and factor squared the area would."""
    shrunk = shrunk or {}
    deck = []
    seeds = 0
    for index, line in enumerate(lines):
        if line.startswith(".option seed="):
            line = f".option seed={seed}"
            seeds += 1
        mult = SUPPRESS if index in suppressed else shrunk.get(index) and f"{shrunk[index] ** 2:g}"
        if mult:
            line = re.sub(r"\bmult=\S+", f"mult={mult}", line) if "mult=" in line else f"{line} mult={mult}"
        deck.append(line)
    if seeds != 1:
        raise measure.MeasureError(f"{seeds} seed options in the deck, not one")
    return "\n".join(deck) + "\n"


def circuit(text):
    """The current deck up to its control block, and the sink-off lines of that block."""
    if text.count("\n.control\n") != 1:
        raise measure.MeasureError("current deck: no single control block")
    before, control = text.split("\n.control\n")
    sink_off = [line for line in control.splitlines() if re.match(r"alter vsnk_en\d+b? dc=", line)][:8]
    if len(sink_off) != 8:
        raise measure.MeasureError("current deck: the sink enables are not all turned off")
    return before.split("\n"), sink_off


def control(sink_off):
    return "\n".join([".control", "set num_threads=1", *sink_off, "op", "let first = i(vout)", 'echo "first $&first"',
                      "alter vcode dc=63", "op", "let last = i(vout)", 'echo "last $&last"', ".endc", ".end"]) + "\n"


def parse_step(text):
    """Mean step in %FS of the nominal full scale from the two printed source currents."""
    first = re.findall(r"(?m)^first (\S+)\s*$", text)
    last = re.findall(r"(?m)^last (\S+)\s*$", text)
    if len(first) != 1 or len(last) != 1:
        raise measure.MeasureError("step deck: not one current at each end code")
    try:
        low, high = float(first[0]), float(last[0])
    except ValueError:
        raise measure.MeasureError("step deck: unreadable current") from None
    if not 0 < low < high:
        raise measure.MeasureError(f"step deck: currents {low:g} and {high:g} do not rise")
    return 100 * (high - low) / 63 / FULL_SCALE


def summary(values):
    if len(values) < 2:
        raise measure.MeasureError("fewer than two samples")
    mean = statistics.fmean(values)
    sigma = statistics.pstdev(values)
    return {"min": min(values), "max": max(values), "mean": mean, "sigma": sigma, "relative_pct": 100 * sigma / mean}


def solve(job):
    folder, deck = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "step.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "step.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted|failed!", done.stdout):
        raise measure.MeasureError(f"ngspice failed on {folder / 'step.sp'}")
    return parse_step(done.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="currents.sp of one sample of the cal bench")
    parser.add_argument("--keep", action="append", default=[],
                        help="groups whose mismatch stays, joined with +; 'all' or 'none' (repeatable)")
    parser.add_argument("--shrink", action="append", default=[],
                        help="GROUP=K divides that group's mismatch by K in every setting (repeatable)")
    parser.add_argument("--seeds", default="1-30")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/trim_spread")
    args = parser.parse_args()

    lines, sink_off = circuit(pathlib.Path(args.deck).read_text())
    groups = group_devices(devices(lines))
    every = set().union(*groups.values())
    shrunk = {}
    for item in args.shrink:
        name, _, factor = item.partition("=")
        if name not in groups:
            parser.error(f"unknown group {name}; groups are {', '.join(GROUPS)}")
        shrunk.update(dict.fromkeys(groups[name], float(factor)))
    first, last = (int(word) for word in args.seeds.split("-"))
    seeds = range(first, last + 1)
    jobs = []
    for keep in args.keep or ["all"]:
        if keep == "all":
            kept = every
        elif keep == "none":
            kept = set()
        else:
            unknown = [name for name in keep.split("+") if name not in groups]
            if unknown:
                parser.error(f"unknown group {', '.join(unknown)}; groups are {', '.join(GROUPS)}")
            kept = set().union(*(groups[name] for name in keep.split("+")))
        for seed in seeds:
            folder = pathlib.Path(args.out) / keep / str(seed)
            jobs.append((keep, seed, (folder, step_deck(lines, every - kept, seed, shrunk) + control(sink_off))))
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        steps = list(pool.map(solve, [job[2] for job in jobs]))

    table = collections.defaultdict(dict)
    for (keep, seed, _), step in zip(jobs, steps):
        table[keep][seed] = step
    for keep, values in table.items():
        for seed, step in values.items():
            print(f"{keep} {seed} {step:.6f}")
    for keep, values in table.items():
        figures = summary(list(values.values()))
        print(f"{keep}: " + " ".join(f"{name}={value:.5f}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
