#!/usr/bin/env python3
"""Type out an xschem schematic from a device table (xschem/tables/CELL.txt).

Each table line is one item, in order:
  pin DIRECTION NET                      port (in, out or inout)
  text WORDS                             heading; starts a new group of devices
  note WORDS                             comment beside the device above it
  nfet|pfet NAME W=.. L=.. d= g= s= b=   g5v0d10v5 MOS, junction areas from W
  res NAME W=.. L=.. p= m= b=            res_high_po
  mim NAME W=.. L=.. c0= c1=             cap_mim_m3_1
  cap NAME VALUE p= m=                   wire-load estimate
"""
import pathlib
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOS_ATTRIBUTES = ("nf=1 mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                  "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                  "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# pin offsets of each symbol, from the kit's and xschem's symbols
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}
PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}
COLUMN, ROW, PER_ROW = 140, 100, 20


class TableError(Exception):
    pass


def fields(words, keys):
    values = dict(word.split("=", 1) for word in words if "=" in word)
    missing = [key for key in keys if key not in values]
    if missing:
        raise TableError(f"missing {', '.join(missing)}")
    return values


def symbol(kind, name, words):
    if kind in ("nfet", "pfet"):
        size = fields(words, ["W", "L"])
        return (f"sky130_fd_pr/{kind}_g5v0d10v5.sym",
                f"name={name} L={size['L']} W={size['W']} {MOS_ATTRIBUTES} model={kind}_g5v0d10v5 spiceprefix=X")
    if kind == "res":
        size = fields(words, ["W", "L"])
        return ("sky130_fd_pr/res_high_po.sym",
                f"name={name} W={size['W']} L={size['L']} model=res_high_po spiceprefix=X mult=1")
    if kind == "mim":
        size = fields(words, ["W", "L"])
        return ("sky130_fd_pr/cap_mim_m3_1.sym",
                f"name={name} model=cap_mim_m3_1 W={size['W']} L={size['L']} MF=1 spiceprefix=X")
    if kind == "cap":
        return ("devices/capa.sym", f'name={name} m=1 value={words[0]} footprint=1206 device="wire-load estimate"')
    raise TableError(f"unknown item {kind!r}")


def generate(table, source):
    out = [HEADER.rstrip("\n"), f"T {{typed out by scripts/schematic.py from {source}, which is the source}} -400 -200 0 0 0.3 0.3 {{}}"]
    label = 0
    pin_y = 0
    group_y = -ROW * 2
    column = 0
    x = y = 0
    for number, raw in enumerate(table.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        kind, _, rest = line.partition(" ")
        try:
            if kind == "pin":
                direction, net = rest.split()
                out.append(f"C {{devices/{PIN_SYMBOLS[direction]}.sym}} -400 {pin_y} 0 0 {{name=p_{net} lab={net}}}")
                pin_y += 40
            elif kind == "text":
                group_y += ROW * 3 if column else ROW * 2
                column = 0
                out.append(f"T {{{rest}}} 0 {group_y} 0 0 0.3 0.3 {{}}")
            elif kind == "note":
                out.append(f"T {{{rest}}} {x - 60} {y + 48} 0 0 0.2 0.2 {{}}")
            elif kind in PINS:
                words = rest.split()
                name, words = words[0], words[1:]
                path, attributes = symbol(kind, name, words)
                nets = fields(words, list(PINS[kind]))
                if column % PER_ROW == 0:
                    group_y += ROW * 2 if column else ROW
                x, y = COLUMN * (column % PER_ROW), group_y
                column += 1
                out.append(f"C {{{path}}} {x} {y} 0 0 {{{attributes}}}")
                for pin, (dx, dy) in PINS[kind].items():
                    label += 1
                    flip = 0 if dx < 0 else 1
                    out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                               f"{{name=l{label} sig_type=std_logic lab={nets[pin]}}}")
            else:
                raise TableError(f"unknown item {kind!r}")
        except (TableError, ValueError, KeyError) as error:
            raise TableError(f"line {number}: {error}") from None
    return "\n".join(out) + "\n"


def pins(table):
    found = []
    for raw in table.splitlines():
        words = raw.split()
        if words[:1] == ["pin"]:
            if len(words) != 3 or words[1] not in PIN_SYMBOLS:
                raise TableError(f"bad pin line {raw.strip()!r}")
            found.append((words[1], words[2]))
    if not found:
        raise TableError("no pins")
    return found


def symbol_text(table, cell):
    """A box symbol whose pin order is the table's, so the subcircuit's port order is too."""
    ports = pins(table)
    left = [port for port in ports if port[0] == "in"]
    right = [port for port in ports if port[0] != "in"]
    half = 10 * max(len(left), len(right)) + 10
    out = [HEADER.split("K {}")[0] + 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    rows = {}
    for side, group in ((-1, left), (1, right)):
        for index, port in enumerate(group):
            rows[port] = (side, -half + 20 + 20 * index)
    for direction, net in ports:
        side, y = rows[(direction, net)]
        x = 160 * side
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
    for direction, net in ports:
        side, y = rows[(direction, net)]
        out.append(f"L 4 {160 * side} {y} {140 * side} {y} {{}}")
        out.append(f"T {{{net}}} {135 * side} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")
    out.append(f"P 4 5 -140 {-half} 140 {-half} 140 {half} -140 {half} -140 {-half} {{}}")
    out.append(f"T {{{cell}}} -135 {-half - 30} 0 0 0.3 0.3 {{}}")
    out.append(f"T {{@name}} -135 {half + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    arguments = sys.argv[1:]
    make_symbol = arguments[:1] == ["--symbol"]
    if make_symbol:
        arguments = arguments[1:]
    if len(arguments) != 2:
        sys.exit("usage: schematic.py [--symbol] TABLE OUTPUT")
    source, target = arguments
    try:
        table = pathlib.Path(source).read_text()
        if make_symbol:
            text = symbol_text(table, pathlib.Path(target).stem)
        else:
            text = generate(table, source)
    except (OSError, TableError) as error:
        sys.exit(f"schematic: {source}: {error}")
    pathlib.Path(target).write_text(text)


if __name__ == "__main__":
    main()
