#!/usr/bin/env python3
"""Calibration bench: one mismatch sample's source current at every trim code, its sink current and
comparator offset, then the controller's own search run on them in Icarus."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import corner  # noqa: E402
import measure  # noqa: E402

FULL_SCALE = 125e-6
LSB = FULL_SCALE * 0.0025
CODES = 64
# the offset ramp spans 25 mV either side of vmid
RAMP_EDGE = 24e-3
CORE_CONTROLS = ["snk_en0", "snk_en1", "snk_en2", "snk_en3", "src_en0", "src_en1", "src_en2", "src_en3",
                 "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "connect", "pd_a"]
CORE_NETS = " ".join(["snk_bias", "src_bias"] + [f"snk_casc{s}" for s in range(4)] + [f"src_casc{s}" for s in range(4)]
                     + ["trim_ngate"] + [f"trim_group{g}" for g in range(1, 8)] + [f"trim_bit{b}" for b in range(3)])
SEARCH = ROOT / "build/rtl/cal_search.vvp"
SWEEP = "dc vcode 0 63 1"
# ngbehavior=hsa solves every point of a dc sweep from a cold start, where each code needs gmin stepping.
# Nodesets on the reference's own nets and the mirror gates, taken from one cold operating point of the
# same deck, let each code converge directly.
START_NETS = ["xref.fb", "xref.rtop", "xref.vbn", "xref.vcas", "xref.vgp", "iref", "src_gate", "trim_ngate"]
# From the nodesets Newton stops up to 6 nA away from the gmin-stepped currents at the default reltol,
# and at 1e-5 with device bypass it gives the cold sweep's currents to every printed digit. At 1e-6
# Newton missed its tolerance at some codes of some ss samples and fell back to gmin stepping.
SWEEP_OPTIONS = ".option reltol=1e-5 bypass=1"
# gmin stepping from the nodesets can end on a false solution (-3.4 mA at codes 48 to 55 of one ss
# sample, where the cold sweep gives 119 uA), so a sweep that stepped is rerun from cold at every code.
STEPPING = re.compile(r"(?i)gmin stepping|source stepping")
# supplies and temperature that each transistor run of this process had
RUNS = []
KIT_CELLS = f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def cal_figures(source, sink, final_code):
    """Figures of one sample from the source current at each code, the sink current and the final code."""
    if len(source) != CODES:
        raise measure.MeasureError(f"{len(source)} source currents, not {CODES}")
    if not 0 <= final_code < CODES:
        raise measure.MeasureError(f"final code {final_code} is out of range")
    steps = [upper - lower for lower, upper in zip(source, source[1:])]
    return {
        "untrimmed_pct": 100 * (source[32] - sink) / FULL_SCALE,
        "trimmed_pct": abs(100 * (source[final_code] - sink) / FULL_SCALE),
        "step_min_lsb": min(steps) / LSB,
        "step_mean_pct": 100 * (source[63] - source[0]) / 63 / FULL_SCALE,
        "reach_min_pct": 100 * min(source[63] - source[32], source[32] - source[0]) / FULL_SCALE,
        "final_code": final_code,
        "ideal_code": min(range(CODES), key=lambda code: abs(source[code] - sink)),
    }


def parse_currents(text):
    """Source currents by code, and the sink current, from the lines that the current deck echoes."""
    found = dict(re.findall(r"(?m)^source_current (\d+) (\S+)\s*$", text))
    sink = re.search(r"(?m)^sink_current (\S+)\s*$", text)
    try:
        source = [float(found[str(code)]) for code in range(CODES)]
        sink = float(sink[1])
    except (KeyError, ValueError, TypeError) as error:
        raise measure.MeasureError(f"current deck: {error} is missing or unreadable") from None
    if any(value <= 0 for value in source) or sink <= 0:
        raise measure.MeasureError("current deck: a current is not positive")
    return source, sink


def parse_voltages(text, nets):
    """Voltage of each net from the lines 'v(net) = value' that the start deck prints."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*v\((\S+)\) = (\S+)\s*$", text):
        found.setdefault(name, []).append(value)
    voltages = {}
    for net in nets:
        values = found.get(net, [])
        if len(values) != 1:
            raise measure.MeasureError(f"start deck: {len(values)} values for {net}, not one")
        try:
            voltages[net] = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"start deck: unreadable value {values[0]!r} for {net}") from None
        if not math.isfinite(voltages[net]):
            raise measure.MeasureError(f"start deck: {net} is not finite")
    return voltages


def parse_offset(text):
    match = re.search(r"(?m)^offset_mv = (\S+)\s*$", text)
    if not match:
        raise measure.MeasureError("offset deck: no offset_mv line")
    offset = float(match[1]) * 1e-3
    if not abs(offset) < RAMP_EDGE:
        raise measure.MeasureError(f"offset deck: comp rose at {offset * 1e3:g} mV, at the end of the ramp")
    return offset


def control_sources(levels, vdd):
    lines = ["vcode code 0 0"]
    for bit in range(6):
        lines.append(f"btrim{bit} trim{bit}_set 0 v = {vdd}*(floor(v(code)/{2 ** bit} + 1e-6) - 2*floor(v(code)/{2 ** (bit + 1)} + 1e-6))")
        lines.append(f"rtrim{bit} trim{bit}_set trim{bit}h 1k")
        lines.append(f"btrim{bit}b trim{bit}b_set 0 v = {vdd} - v(trim{bit}_set)")
        lines.append(f"rtrim{bit}b trim{bit}b_set trim{bit}hb 1k")
    for name, on in levels.items():
        if name.startswith("trim"):
            continue
        lines.append(f"v{name} {name}_set 0 {vdd if on else 0}")
        lines.append(f"r{name} {name}_set {name}h 1k")
        lines.append(f"v{name}b {name}b_set 0 {0 if on else vdd}")
        lines.append(f"r{name}b {name}b_set {name}hb 1k")
    return lines


def current_deck(header, netlist, reference, vdd):
    levels = {name: name.startswith(("snk", "src")) for name in CORE_CONTROLS}
    levels.update({"connect": False, "pd_a": False})
    # no klu here: on the extracted core its operating points fail at some codes, and the transient
    # fallback settles in a wrong state
    lines = ["* calibration currents", header, netlist, reference]
    lines += ["vvdd vdd 0 {vdd}", "vvccd vccd 0 {vccd}", "vvbg vbg_src 0 1.25", "rvbg vbg_src vbg 1k",
              "vout out 0 {vdd/2}", "relec elec out 10meg",
              "xref vdd vccd 0 vbg pd_ah pd_ahb iref ref_ok ref_okh ample_ref",
              "xcore vdd 0 iref src_gate out " + CORE_NETS + " ample_core",
              "xsteer vdd 0 iref src_gate out elec " + CORE_NETS + " " + " ".join(f"{name}h" for name in CORE_CONTROLS[:4])
              + " " + " ".join(f"{name}hb" for name in CORE_CONTROLS[:4])
              + " " + " ".join(f"{name}h" for name in CORE_CONTROLS[4:8])
              + " " + " ".join(f"{name}hb" for name in CORE_CONTROLS[4:8])
              + " " + " ".join(f"trim{bit}h" for bit in range(6)) + " " + " ".join(f"trim{bit}hb" for bit in range(6))
              + " connecth connecthb pd_ah pd_ahb ref_okh ample_steer"]
    lines += control_sources(levels, vdd)
    control = [".control", "set num_threads=1"]
    for bit in range(4):
        control += [f"alter vsnk_en{bit} dc=0", f"alter vsnk_en{bit}b dc={vdd}"]
    control += ["dc vcode 0 63 1", "let source = i(vout)", "let code = 0", "while code < 64",
                "let value = source[code]", 'echo "source_current $&code $&value"', "let code = code + 1", "end"]
    for bit in range(4):
        control += [f"alter vsnk_en{bit} dc={vdd}", f"alter vsnk_en{bit}b dc=0",
                    f"alter vsrc_en{bit} dc=0", f"alter vsrc_en{bit}b dc={vdd}"]
    control += ["op", "let current = -i(vout)", 'echo "sink_current $&current"', ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def split_sweep(deck):
    """The current deck before its code sweep, and from the sweep on."""
    controls = re.findall(r"(?m)^\.control\s*$", deck)
    sweeps = [match.start() for match in re.finditer(rf"(?m)^{re.escape(SWEEP)}\s*$", deck)]
    if len(controls) != 1 or len(sweeps) != 1 or deck.index(".control") > sweeps[0]:
        raise measure.MeasureError(f"current deck: no single control block with one '{SWEEP}' in it")
    return deck[:sweeps[0]], deck[sweeps[0]:]


def start_deck(deck, nets):
    """The current deck's operating point at the first code, printing the voltage of each net."""
    before, _ = split_sweep(deck)
    return before + "op\nprint " + " ".join(f"v({net})" for net in nets) + "\n.endc\n.end\n"


def sweep_deck(deck, voltages):
    """The current deck with a nodeset on each net."""
    split_sweep(deck)
    return with_nodesets(deck, voltages)


def with_nodesets(deck, voltages):
    """A deck with a nodeset on each net and the sweep's options."""
    nodesets = ".nodeset " + " ".join(f"v({net})={voltage:.10g}" for net, voltage in voltages.items())
    return re.sub(r"(?m)^\.control\s*$", lambda match: f"{nodesets}\n{SWEEP_OPTIONS}\n.control", deck, count=1)


def stepped(log):
    """Whether an ngspice log shows gmin or source stepping."""
    return bool(STEPPING.search(log))


def dc_currents(deck, folder, prefix=""):
    """Source currents by code and the sink current of a current deck, its stimulator's nets under prefix.
    The sweep starts from nodesets taken from one cold operating point; if any code of it needed stepping,
    the whole deck is solved again from cold at every code (currents_cold.log)."""
    nets = [prefix + net for net in START_NETS]
    voltages = parse_voltages(ngspice(start_deck(deck, nets), folder, "start"), nets)
    printed = ngspice(sweep_deck(deck, voltages), folder, "currents")
    if stepped((folder / "currents.log").read_text()):
        printed = ngspice(deck, folder, "currents_cold")
    return parse_currents(printed)


def offset_deck(header, netlist):
    lines = ["* comparator offset", ".option klu", header, netlist,
             "vvdd vdd 0 {vdd}", "vvccd vccd 0 {vccd}",
             "bmid vmid_src 0 v=v(vdd)/2", "rmid vmid_src vmid 10", "cmid vmid 0 1n",
             # 2.5 mV a strobe, from -25 mV at the strobe of 2 us to +25 mV at that of 22 us
             "bin in_src 0 v=v(vmid)-30m+2.5m*time/1u", "rin in_src out 1k",
             "vclk clk_src 0 pulse(0 {vccd} 1u 2n 2n 498n 1u)", "rclk clk_src clk_drv 50",
             "xbclk clk_drv 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2",
             "vrst rst_set 0 0", "rrst rst_set int_rst 1k", "vpd pd_set 0 0", "rpd pd_set pd_a 1k",
             "xls_strobe vdd vccd 0 strobe strobeh strobehb ample_lshift",
             "xls_int_rst vdd vccd 0 int_rst int_rsth int_rsthb ample_lshift",
             "xls_pd vdd vccd 0 pd_a pd_ah pd_ahb ample_lshift",
             "xcomp vdd vccd 0 vmid out strobeh strobehb int_rsth int_rsthb pd_ah pd_ahb comp ample_comp",
             "xload comp 0 0 vccd vccd comp_buf sky130_fd_sc_hd__buf_1",
             ".control", "set num_threads=1",
             # a 5 ns step lost a 0.5 mV overdrive at the default reltol and read the next strobe
             "tran 2n 22.5u 0 2n",
             # the latch can start high from the operating point, so the first strobe is skipped
             "meas tran flip when v(comp)=0.9 rise=1 td=2u",
             "meas tran vflip find v(out) at=flip", "meas tran vmidflip find v(vmid) at=flip",
             "let offset = 1000*(vflip-vmidflip)", 'echo "offset_mv = $&offset"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(deck, folder, name):
    """Run a deck at the bench's corner, check the supplies and temperature it ran at, and return its output."""
    values = corner.of_bench()
    (folder / f"{name}.sp").write_text(corner.apply(deck, values))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted|failed!", done.stdout):
        raise measure.MeasureError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    found = corner.in_force(done.stdout)
    corner.check(found, values, f"{name}.sp")
    RUNS.append(found)
    return done.stdout


def search(source, sink, offset, folder):
    if not SEARCH.is_file():
        raise measure.MeasureError(f"{SEARCH} is not built; run make rtl")
    table = (folder / "sample.txt").resolve()
    table.write_text("\n".join(f"{value:.9e}" for value in [*source, sink, offset]) + "\n")
    done = subprocess.run(["vvp", "-n", str(SEARCH), f"+currents={table}"], cwd=folder, capture_output=True, text=True)
    match = re.search(r"(?m)^final_code = (\d+)\s*$", done.stdout)
    if done.returncode or not match:
        raise measure.MeasureError(f"the search did not finish: {(done.stdout + done.stderr).strip()[-300:]}")
    return int(match[1])


def standalone_header(corner, seed, temp, vdd, vccd):
    section = corner + ("_mm" if seed else "")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return "\n".join([f".lib {kit} {section}", f".option seed={seed or 1}", f".temp {temp}",
                      f".param vdd={vdd}", f".param vccd={vccd}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    args = parser.parse_args()

    if "SIGNOFF_HEADER" in os.environ:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        folder = pathlib.Path(args.out or f"build/cal/{args.corner}/{args.seed}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        vdd = 3.3
        corner.standalone = {"vdd": vdd, "vccd": 1.8, "temp": 27}
        header = standalone_header(args.corner, args.seed, 27, vdd, 1.8)
        netlist = "\n".join(path.read_text() for path in sorted((ROOT / "build/xschem").glob("*.spice")))
    reference = (ROOT / "spice/ample_ref.spice").read_text()

    def compute():
        source, sink = dc_currents(current_deck(header, netlist + "\n" + KIT_CELLS, reference, vdd), folder)
        offset = parse_offset(ngspice(offset_deck(header, netlist + "\n" + KIT_CELLS), folder, "offset"))
        result = cal_figures(source, sink, search(source, sink, offset, folder))
        result["comp_offset_mv"] = offset * 1e3
        result["sink_ua"] = sink * 1e6
        result.update(corner.figures(RUNS))
        return result

    measure.report("cal", compute)


if __name__ == "__main__":
    main()
