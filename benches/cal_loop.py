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
import measure  # noqa: E402
from run_deck import inline  # noqa: E402

# kit mismatch seeds with the balance at 32.80 and 32.85 (extracted core, tt), chosen from seeds 1 to 12
SEEDS = [7, 8]


def seeds():
    """The seed that the sign-off run gives the bench (row cal_loop_code runs one run at each of SEEDS), those
    that CAL_LOOP_SEEDS lists for a run outside CI, or else all of SEEDS in one run."""
    given = os.environ.get("SIGNOFF_LOOP_SEED")
    if given is not None:
        # the sign-off command writes the row's value as a number, 7 or 7.0
        whole = re.fullmatch(r"(\d+)(\.0*)?", given)
        if not whole or int(whole[1]) < 1:
            raise measure.MeasureError(f"SIGNOFF_LOOP_SEED is not a seed: {given!r}")
        return [int(whole[1])]
    listed = os.environ.get("CAL_LOOP_SEEDS")
    if listed is None:
        return SEEDS
    try:
        return [int(word) for word in listed.split(",")]
    except ValueError:
        raise measure.MeasureError(f"CAL_LOOP_SEEDS is not a list of seeds: {listed!r}") from None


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


def dc_deck(header, netlist, vccd):
    """Source current at every code and the sink current of the stimulator as the loop deck holds it.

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
    control += ["dc vcode 0 63 1", "let source = i(velec)", "let code = 0", "while code < 64",
                "let value = source[code]", 'echo "source_current $&code $&value"', "let code = code + 1", "end"]
    control += [f"alter vsrc_en{segment} dc=0" for segment in range(4)]
    control += [f"alter vsnk_en{segment} dc={vccd}" for segment in range(4)]
    control += ["op", "let current = -i(velec)", 'echo "sink_current $&current"', ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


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
    step = (source[-1] - source[0]) / (len(source) - 1)
    if step <= 0:
        raise measure.MeasureError("the trim does not raise the source current")
    return 32 + (sink - source[32]) / step


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vccd = float(os.environ["SIGNOFF_VCCD"])

    def scan():
        """Balances of a range of seeds, to choose the bench's seeds; no loop runs."""
        first, last = (int(word) for word in os.environ["CAL_LOOP_SCAN"].split("-"))
        result = {}
        for seed in range(first, last + 1):
            work = folder / f"scan{seed}"
            work.mkdir(exist_ok=True)
            source, sink = cal.dc_currents(dc_deck(with_mismatch(header, seed), netlist, vccd), work, "xdut.")
            result[f"seed{seed}_balance"] = balance_of(source, sink)
        return result

    def compute():
        result = {}
        pairs = []
        for seed in seeds():
            work = folder / f"seed{seed}"
            work.mkdir(exist_ok=True)
            sample = with_mismatch(header, seed)
            source, sink = cal.dc_currents(dc_deck(sample, netlist, vccd), work, "xdut.")
            searched = cal.search(source, sink, 0.0, work)
            cal.ngspice(loop_deck(sample, netlist), work, "loop")
            code = loop_code(measure.read_table(work / "cal_loop.dat", ["time", "v(cal_done)", "v(rst_n)", "v(vccd)"]
                                                + measure.TRIM_COLUMNS))
            result[f"seed{seed}_balance"] = balance_of(source, sink)
            result[f"seed{seed}_dc_code"] = searched
            result[f"seed{seed}_loop_code"] = code
            result[f"seed{seed}_residual_pct"] = abs(100 * (source[code] - sink) / cal.FULL_SCALE)
            pairs.append((code, searched))
        result["code_error_lsb"] = code_error(pairs)
        return result

    measure.report("cal_loop", scan if "CAL_LOOP_SCAN" in os.environ else compute)


if __name__ == "__main__":
    main()
