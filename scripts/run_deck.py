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
FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RESCAP = ("low", "nom", "high")


def library_section(fet, res="nom", cap="nom", mismatch=False):
    """Name and text of a kit library section for any fet, resistor and capacitor corner, in the order of the kit's own."""
    if fet not in FET_CORNERS or res not in RESCAP or cap not in RESCAP:
        raise ValueError(f"no kit corner {fet} with res {res} and cap {cap}")
    combined = KIT_LIB.parent
    rescap = "res_{}__cap_{}".format(*("typical" if corner == "nom" else corner for corner in (res, cap)))
    if not (combined / "rescap" / f"{rescap}.spice").is_file():
        raise ValueError(f"the kit has no {rescap} models")
    name = f"{fet}_r{res}_c{cap}" + ("_mm" if mismatch else "")
    lines = [f".lib {name}", f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    parts += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {combined / part}" for part in parts]
    lines.append(f".endl {name}")
    return name, "\n".join(lines) + "\n"


def library_call(folder, fet, res="nom", cap="nom", mismatch=False):
    """The .lib line for a corner: the kit's own section where it has one, else a section written into folder."""
    if res == "nom" and cap == "nom" and fet in FET_CORNERS:
        return f".lib {KIT_LIB} {fet}" + ("_mm" if mismatch else "")
    name, text = library_section(fet, res, cap, mismatch)
    path = pathlib.Path(folder).resolve() / "corner.lib.spice"
    path.write_text(text)
    return f".lib {path} {name}"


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


def compose(deck_text, corner, vdd, vccd, temp, netlists, params=(), library=None):
    lines = inline(deck_text).split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    header = [lines[0], library or f".lib {KIT_LIB} {corner}", f".temp {temp}"]
    header += [f".include {path}" for path in netlists]
    header.append(f".include {KIT_CELLS}")
    footer = [f".param vdd={vdd}", f".param vccd={vccd}"] + [f".param {param}" for param in params] + [".end"]
    return "\n".join(header + body + footer) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="kit section, or fet corner with --res and --cap")
    parser.add_argument("--res", choices=RESCAP, default="nom")
    parser.add_argument("--cap", choices=RESCAP, default="nom")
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
    library = None
    if (args.res, args.cap) != ("nom", "nom"):
        try:
            library = library_call(out, args.corner, args.res, args.cap)
        except ValueError as error:
            sys.exit(f"run_deck: {error}")
    (out / "run.sp").write_text(compose(deck, args.corner, args.vdd, args.vccd, args.temp, netlists, args.param, library))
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
