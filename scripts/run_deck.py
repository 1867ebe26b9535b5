#!/usr/bin/env python3
"""Run a bench deck in plain ngspice at any kit corner, supply and temperature."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def inline(text, seen=None):
    """Project files included through $ROOT, read in place once each, since ngspice runs elsewhere."""
    seen = set() if seen is None else seen

    def read(match):
        path = ROOT / match[1]
        if path in seen:
            return ""
        seen.add(path)
        return inline(path.read_text(), seen)
    text = re.sub(r"(?im)^\.include\s+['\"]?\$ROOT/([^'\"\s]+)['\"]?\s*$", read, text)
    return text.replace("$ROOT", str(ROOT))


def compose(deck_text, corner, vdd, vccd, temp, netlists, params=()):
    lines = inline(deck_text).split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    header = [lines[0], f".lib {KIT_LIB} {corner}", f".temp {temp}"]
    header += [f".include {path}" for path in netlists]
    header.append(f".include {KIT_CELLS}")
    footer = [f".param vdd={vdd}", f".param vccd={vccd}"] + [f".param {param}" for param in params] + [".end"]
    return "\n".join(header + body + footer) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vccd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a bench parameter, set after the deck's own")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    netlists = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not netlists:
        sys.exit("run_deck: no netlists in build/xschem; run make netlist first")
    deck = pathlib.Path(args.deck).read_text()
    (out / ".spiceinit").write_text(SPICEINIT)
    (out / "run.sp").write_text(compose(deck, args.corner, args.vdd, args.vccd, args.temp, netlists, args.param))
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line):
            print(line.strip())
    if result.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted|measure.*failed", text):
        sys.exit(f"run_deck: ngspice failed, see {out / 'run.log'}")


if __name__ == "__main__":
    main()
