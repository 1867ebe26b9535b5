"""The corner's supplies and temperature in force in every deck that a command bench composes.

A bench file pasted after the sign-off header can bring its own default `.param vdd=3.3 vccd=1.8`,
and ngspice keeps the last definition, so the corner's values go in after everything else. Each run
then echoes the supplies and temperature of its last analysis, read from its own nodes."""
import os
import re

import measure

NAMES = ("vdd", "vccd", "temp")
# the corners lie 0.18 V and 27 C apart at the least; the bench supplies drop well under a millivolt
TOLERANCE = {"vdd": 0.01, "vccd": 0.01, "temp": 0.01}
PROBE = "bsupply_temp supply_temp 0 v=temper"
PROBED = ["v(vdd)", "v(vccd)", "v(supply_temp)"]
ECHO = re.compile(r"(?m)^supplies_in_force (\S+) (\S+) (\S+)\s*$")
ANALYSIS = re.compile(r"(?im)^\s*(op|dc|tran|ac)\b")

# values for a run outside the sign-off command, set by that bench's own main()
standalone = None


def of_bench():
    """VDD, VCCD and temperature of the bench's corner, as the sign-off command gives them."""
    if "SIGNOFF_VDD" not in os.environ and standalone is not None:
        return dict(standalone)
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in NAMES}
    except KeyError as error:
        raise measure.MeasureError(f"{error} is not set; run the bench through signoff") from None
    except ValueError as error:
        raise measure.MeasureError(f"the corner is not a number: {error}") from None


def apply(deck, values):
    """The deck with the corner's values defined last and an echo of what its last analysis ran at."""
    starts = [match.start() for match in re.finditer(r"(?m)^\.control\s*$", deck)]
    ends = [match.start() for match in re.finditer(r"(?m)^\.endc\s*$", deck)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise measure.MeasureError("the deck has no single control block")
    before, control, after = deck[:starts[0]], deck[starts[0]:ends[0]], deck[ends[0]:]
    analyses = ANALYSIS.findall(control)
    if not analyses:
        raise measure.MeasureError("the deck's control block runs no analysis")

    control = re.sub(r"(?im)^(save\s.*?)\s*$", lambda match: f"{match[1]} {' '.join(PROBED)}", control)
    if analyses[-1].lower() == "op":
        control += "".join(f"let run_{name} = {probe}\n" for name, probe in zip(NAMES, PROBED))
    else:
        control += "let supply_last = length(v(vdd)) - 1\n"
        control += "".join(f"let supply_{name} = {probe}\nlet run_{name} = supply_{name}[supply_last]\n"
                           for name, probe in zip(NAMES, PROBED))
    control += 'echo "supplies_in_force $&run_vdd $&run_vccd $&run_temp"\n'
    corner = [PROBE, f".param vdd={values['vdd']:g} vccd={values['vccd']:g}", f".temp {values['temp']:g}"]
    return before + "\n".join(corner) + "\n" + control + after


def in_force(log):
    """Supplies and temperature that a run echoed; exactly one echo must be there."""
    found = ECHO.findall(log)
    if len(found) != 1:
        raise measure.MeasureError(f"the run echoed its supplies {len(found)} times, not once")
    try:
        return {name: float(word) for name, word in zip(NAMES, found[0])}
    except ValueError:
        raise measure.MeasureError(f"unreadable supplies in force: {' '.join(found[0])}") from None


def check(found, values, run):
    """Fail where a run's supplies or temperature differ from the corner's."""
    for name in NAMES:
        if not abs(found[name] - values[name]) <= TOLERANCE[name]:
            raise measure.MeasureError(f"{run} ran at {name} {found[name]:g}, not the corner's {values[name]:g}")


def figures(runs):
    """The supplies and temperature that the bench's runs had, as printed figures: the farthest from the
    corner over all runs, with the number of runs."""
    if not runs:
        raise measure.MeasureError("no transistor run echoed its supplies")
    values = of_bench()
    result = {}
    for name in NAMES:
        result[f"run_{name}"] = max((found[name] for found in runs), key=lambda value: abs(value - values[name]))
    result["runs_at_corner"] = len(runs)
    return result
