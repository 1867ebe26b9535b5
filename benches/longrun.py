#!/usr/bin/env python3
"""Electrode offset after 10,000 pulses at 100 Hz, on the model with parameters made at the bench's corner."""
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import corner  # noqa: E402
import measure  # noqa: E402
import model_parameters  # noqa: E402

LONGRUN_BENCH = "build/model/longrun.vvp"


def offsets(text):
    """Offset in mV at each code that the train ran, from 'offset_code CODE = VALUE' lines."""
    found = {}
    for code, word in re.findall(r"(?m)^offset_code (\S+) = (\S+)\s*$", text):
        try:
            found[int(code)] = float(word)
        except ValueError:
            raise measure.MeasureError(f"unreadable offset line for code {code!r}: {word!r}") from None
    return found


def worst_offset(found, model_code):
    """Largest offset over the model's code and its neighbours inside the trim range, each of which must be there."""
    wanted = {code for code in (model_code - 1, model_code, model_code + 1) if 0 <= code < 64}
    if set(found) != wanted:
        raise measure.MeasureError(f"offsets at codes {sorted(found)}, not {sorted(wanted)}")
    return measure.worst_magnitude(found.values())


def train_figures(text):
    """The model's code and the offset figures from what the train printed."""
    model_code = model_parameters.printed(text, "model_code")
    if len(model_code) != 1:
        raise measure.MeasureError("the train printed more than one code")
    model_code = int(model_code[0])
    found = offsets(text)
    figures = {"offset_mv": worst_offset(found, model_code)}
    figures.update({f"offset_code{code}_mv": value for code, value in sorted(found.items())})
    return model_code, figures


def train(folder, parameters):
    """Run the train on a parameter file and return the model's code and the offset figures."""
    return train_figures(model_parameters.vvp(LONGRUN_BENCH, folder, "longrun.log", f"+parameters={parameters}"))


def main():
    def compute():
        started = time.time()
        folder, header, netlist, vdd, vccd = model_parameters.environment()
        made = model_parameters.make(folder, header, netlist, vdd, vccd)
        model_code, figures = train(folder, folder / "parameters.txt")
        result = dict(figures, model_code=model_code)
        result["edge_charge_sink_pc"] = 1e12 * made["parameters"]["edge_charge_sink"]
        result["edge_charge_source_pc"] = 1e12 * made["parameters"]["edge_charge_source"]
        result.update(corner.figures(cal.RUNS))
        result["run_minutes"] = (time.time() - started) / 60
        return result

    measure.report("longrun", compute)


if __name__ == "__main__":
    main()
