#!/usr/bin/env python3
"""Calibration on transistors against the search over the same circuit's DC currents, on mismatch samples
whose balance lies just above the mid code."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import corner  # noqa: E402
import measure  # noqa: E402
from run_deck import inline  # noqa: E402

# The loop's code is held to the DC search's at two mismatch samples whose balance lies as near above
# code 32 as the list allows, where a window that opens inside the mirrors' turn-on recovery tips the first
# decision. The draws move with the device order, so the two are picked on the netlist that the bench
# simulates: the two lowest balances above PICK_FLOOR among SEEDS. The floor keeps the rounding step 0.2 LSB
# clear of its half code.
SEEDS = list(range(1, 13))
PICK_FLOOR = 32.7
PICKS = 2
QUICK_CODES = (0, 32, 63)
# the scan's balance against the full sweep's, in codes; both are solved to reltol 1e-5
SCAN_AGREEMENT = 0.05


def requested():
    """What the run is asked for: ("pick", N) from the sign-off row (one run for each of the two picks),
    ("seeds", [...]) from CAL_LOOP_SEEDS for a run outside CI, or else ("pick", None) for both picks."""
    given = os.environ.get("SIGNOFF_LOOP_PICK")
    if given is not None:
        # the sign-off command writes the row's value as a number, 1 or 1.0
        whole = re.fullmatch(r"(\d+)(\.0*)?", given)
        if not whole or not 1 <= int(whole[1]) <= PICKS:
            raise measure.MeasureError(f"SIGNOFF_LOOP_PICK is not 1 to {PICKS}: {given!r}")
        return "pick", int(whole[1])
    listed = os.environ.get("CAL_LOOP_SEEDS")
    if listed is None:
        return "pick", None
    try:
        return "seeds", [int(word) for word in listed.split(",")]
    except ValueError:
        raise measure.MeasureError(f"CAL_LOOP_SEEDS is not a list of seeds: {listed!r}") from None


def pick(balances):
    """The seeds with the lowest balances above PICK_FLOOR, lowest first, from {seed: balance}."""
    above = sorted((balance, seed) for seed, balance in balances.items() if balance > PICK_FLOOR)
    if len(above) < PICKS:
        raise measure.MeasureError(f"{len(above)} of seeds {min(balances)} to {max(balances)} have a balance above "
                                   f"{PICK_FLOOR}, not {PICKS}")
    return [seed for _, seed in above[:PICKS]]


def with_mismatch(header, seed):
    """The bench's model header with the kit's mismatch switched on at a seed of its own."""
    switched, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header)
    if count != 1:
        raise measure.MeasureError("the model header has no MC_MM_SWITCH=0 line to switch")
    switched, count = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", switched)
    if count != 1:
        raise measure.MeasureError("the model header has no seed line")
    return switched


def loop_code(table):
    """Trim code 1 us after cal_done rises."""
    return measure.calibration(table)[1]


def dc_deck(header, netlist, vccd, codes=None):
    """Source current at every code (or at the listed codes, each from its own operating point) and the sink
    current of the stimulator as the loop deck holds it.

    The stimulator is the first instance in both decks, so at one seed both draw the same mismatch."""
    controls = [f"snk_en{segment}" for segment in range(4)] + [f"src_en{segment}" for segment in range(4)]
    pins = " ".join(controls + [f"trim{bit}" for bit in range(6)] + ["connect", "int_rst", "strobe", "pd_a"])
    lines = ["* calibration currents of the stimulator", header, netlist,
             inline((ROOT / "spice/ample_analog.spice").read_text()),
             f"xdut vdd vccd 0 vbg vmid elec {pins} comp ref_ok ample_analog",
             "vvdd vdd 0 {vdd}", "vvccd vccd 0 {vccd}", "vvbg vbg_src 0 1.25", "rvbg vbg_src vbg 1k",
             "vvmid vmid 0 {vdd/2}", "velec elec 0 {vdd/2}", "vcode code 0 0",
             "vconnect connect 0 {vccd}", "vint_rst int_rst 0 0", "vstrobe strobe 0 0", "vpd_a pd_a 0 0"]
    for bit in range(6):
        lines.append(f"btrim{bit} trim{bit} 0 v = {{vccd}}*(floor(v(code)/{2 ** bit} + 1e-6)"
                     f" - 2*floor(v(code)/{2 ** (bit + 1)} + 1e-6))")
    lines += [f"v{name} {name} 0 0" for name in controls]
    control = [".control", "set num_threads=1"]
    control += [f"alter vsrc_en{segment} dc={vccd}" for segment in range(4)]
    if codes is None:
        control += [cal.SWEEP, "let source = i(velec)", "let code = 0", "while code < 64",
                    "let value = source[code]", 'echo "source_current $&code $&value"', "let code = code + 1", "end"]
    else:
        for code in codes:
            control += [f"alter vcode dc={code}", "op", "let value = i(velec)", f'echo "source_current {code} $&value"']
    control += [f"alter vsrc_en{segment} dc=0" for segment in range(4)]
    control += [f"alter vsnk_en{segment} dc={vccd}" for segment in range(4)]
    control += ["op", "let current = -i(velec)", 'echo "sink_current $&current"', ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def quick_balance(deck, folder, voltages):
    """Balance of a sample from a deck of the currents at codes 0, 32 and 63, started from the nodesets, or
    from cold without them."""
    printed = cal.ngspice(deck if voltages is None else cal.with_nodesets(deck, voltages), folder, "balance")
    found = dict(re.findall(r"(?m)^source_current (\d+) (\S+)\s*$", printed))
    sink = re.search(r"(?m)^sink_current (\S+)\s*$", printed)
    try:
        low, middle, high = (float(found[str(code)]) for code in QUICK_CODES)
        sink = float(sink[1])
    except (KeyError, ValueError, TypeError) as error:
        raise measure.MeasureError(f"balance deck: {error} is missing or unreadable") from None
    return balance(low, middle, high, sink)


def loop_deck(header, netlist):
    body = inline((ROOT / "benches/cal_loop.sp").read_text()).split("\n")
    return "\n".join([body[0], header, netlist, cal.KIT_CELLS] + body[1:]) + "\n"


def code_error(pairs):
    """Largest distance between the loop's code and the DC search's code over (loop, dc) pairs."""
    if not pairs:
        raise measure.MeasureError("no seed was run")
    return max(abs(loop - searched) for loop, searched in pairs)


def balance_of(source, sink):
    """Code at which the source equals the sink, from the mid code and the mean step."""
    if len(source) != cal.CODES:
        raise measure.MeasureError(f"{len(source)} source currents, not {cal.CODES}")
    return balance(source[0], source[32], source[63], sink)


def balance(low, middle, high, sink):
    """The same from the source currents at codes 0, 32 and 63."""
    step = (high - low) / 63
    if step <= 0:
        raise measure.MeasureError("the trim does not raise the source current")
    return 32 + (sink - middle) / step


def scan(folder, header, netlist, vccd):
    """Balance of each of SEEDS: one cold operating point without mismatch gives the nodesets, and each seed's
    currents at codes 0, 32 and 63 start from them. A seed whose run stepped is solved again from cold."""
    work = folder / "scan"
    work.mkdir(exist_ok=True)
    nets = ["xdut." + net for net in cal.START_NETS]
    voltages = cal.parse_voltages(cal.ngspice(cal.start_deck(dc_deck(header, netlist, vccd), nets), work, "start"), nets)
    balances = {}
    for seed in SEEDS:
        deck = dc_deck(with_mismatch(header, seed), netlist, vccd, QUICK_CODES)
        balances[seed] = quick_balance(deck, work, voltages)
        if cal.stepped((work / "balance.log").read_text()):
            balances[seed] = quick_balance(deck, work, None)
    return balances


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vccd = float(os.environ["SIGNOFF_VCCD"])

    def compute():
        result = {}
        kind, value = requested()
        scanned = {}
        if kind == "seeds":
            chosen = value
        else:
            scanned = scan(folder, header, netlist, vccd)
            picked = pick(scanned)
            chosen = picked if value is None else [picked[value - 1]]
            for number, seed in enumerate(picked, 1):
                result[f"pick{number}_seed"] = seed
                result[f"pick{number}_scan_balance"] = scanned[seed]
        pairs = []
        for seed in chosen:
            work = folder / f"seed{seed}"
            work.mkdir(exist_ok=True)
            sample = with_mismatch(header, seed)
            source, sink = cal.dc_currents(dc_deck(sample, netlist, vccd), work, "xdut.")
            swept = balance_of(source, sink)
            if seed in scanned and abs(swept - scanned[seed]) > SCAN_AGREEMENT:
                raise measure.MeasureError(f"seed {seed}: the scan gave a balance of {scanned[seed]:.3f}, "
                                           f"the sweep {swept:.3f}")
            searched = cal.search(source, sink, 0.0, work)
            cal.ngspice(loop_deck(sample, netlist), work, "loop")
            code = loop_code(measure.read_table(work / "cal_loop.dat", ["time", "v(cal_done)", "v(rst_n)", "v(vccd)"]
                                                + measure.TRIM_COLUMNS))
            result[f"seed{seed}_balance"] = swept
            result[f"seed{seed}_dc_code"] = searched
            result[f"seed{seed}_loop_code"] = code
            result[f"seed{seed}_residual_pct"] = abs(100 * (source[code] - sink) / cal.FULL_SCALE)
            pairs.append((code, searched))
        result["code_error_lsb"] = code_error(pairs)
        result.update(corner.figures(cal.RUNS))
        return result

    measure.report("cal_loop", compute)


if __name__ == "__main__":
    main()
