# ==============================================================================
# conversion.py                  figures of one transistor conversion
# ==============================================================================
"""Turns what benches/conversion.sp prints into the conversion figures.

code_error_lsb is the converter's code less the code that an ideal SAR with
the design weights gives for the same input. decide_clocks counts the clocks
from the hold edge to the eleventh valid decision. idd_ua adds the
controller's current from the power report to the core's measured current.

The settled top-plate value of a decision is extrapolated from three samples
taken ahead of act, because the delay lines' kickback moves the floating
plates once the comparison runs. kickback_mv_K is that movement from act
rising to the end of comparison K.
"""

import math
import os
import re
import sys
from pathlib import Path

from madtdc.calibration import DESIGN_WEIGHTS as WEIGHTS_FROM_C0

DESIGN_WEIGHTS = tuple(reversed(WEIGHTS_FROM_C0))
DECISIONS = 11
CONVERSION_CLOCKS = 16
NOT_DECIDED = 16
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(ValueError):
    """A bench printed something that cannot be turned into a figure."""


# ------------------------------------------------------------------ parsing
def read_values(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError as error:
            raise BenchError(f"{name}: {number} is not a number") from error
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        values[name] = value
    return values


def need(values, name):
    if name not in values:
        raise BenchError(f"the bench printed no {name}")
    return values[name]


def logic_level(voltage, vdd, name):
    if voltage > 0.8 * vdd:
        return 1
    if voltage < 0.2 * vdd:
        return 0
    raise BenchError(f"{name} sits at {voltage:.3f} V, neither 0 nor 1 at {vdd:.2f} V")


# ------------------------------------------------------------------ ideal converter
def ideal_dout(vid, vref, weights=DESIGN_WEIGHTS):
    """dout[11:0] of an ideal SAR with these weights: four times 512 + S."""
    unit = vref / sum(weights)
    residue = vid / unit
    estimate = 0.0
    for weight in weights[:DECISIONS - 1]:
        sign = 1 if residue > estimate else -1
        estimate += sign * weight
    estimate += 0.5 if residue > estimate else -0.5
    scaled = estimate * 512 / sum(weights)
    return min(4095, max(0, round(4 * (512 + scaled))))


def code_error_lsb(dout, vid, vref):
    return (dout - ideal_dout(vid, vref)) / 4


# ------------------------------------------------------------------ decisions
def settled_value(samples, step, quiet):
    """Final value and time constant of a settling exponential.

    samples are three values taken step apart. A sequence that moves by no
    more than quiet is taken as settled at its last sample, and so is one whose
    second step is zero, a decay below the printed resolution. One that does
    not decay gives None.
    """
    if len(samples) != 3 or not step > 0:
        raise BenchError("settling needs three samples at a positive spacing")
    first, second, last = samples
    early = second - first
    late = last - second
    if max(abs(early), abs(late)) <= quiet:
        return last, 0.0
    if early == 0:
        return None, None
    if late == 0:
        return last, 0.0
    ratio = late / early
    if not 0 < ratio < 1:
        return None, None
    return last + late * ratio / (1 - ratio), step / math.log(1 / ratio)


def decisions(values, vdd, vref):
    """Each decision's lateness, settling error and kickback."""
    quarter_lsb = vref / 512 / 4
    step = need(values, "settle_step")
    result = []
    for index in range(1, DECISIONS + 1):
        name = f"decision{index}"
        done = logic_level(need(values, f"{name}_done"), vdd, f"{name}_done")
        samples = [need(values, f"{name}_settle{sample}") for sample in (1, 2, 3)]
        top_act = need(values, f"{name}_top_act")
        top_end = need(values, f"{name}_top_end")
        final, _ = settled_value(samples, step, quarter_lsb / 16)
        error = None if final is None else top_act - final
        result.append({
            "late": done == 0,
            "settle_error": error,
            "unsettled": error is None or abs(error) > quarter_lsb,
            "kickback": top_end - top_act,
        })
    return result


def decide_clocks(values, vdd, vref):
    """Clocks to the eleventh valid decision, or 16 when it never comes.

    A decision is valid when done is high ahead of its latching edge and the
    top plates were within a quarter LSB of their settled value when act rose.
    """
    return count_clocks(decisions(values, vdd, vref))


def count_clocks(found):
    late = sum(decision["late"] for decision in found)
    unsettled = sum(decision["unsettled"] for decision in found)
    clocks = DECISIONS if late == 0 and unsettled == 0 else NOT_DECIDED
    return clocks, late, unsettled


def worst(numbers):
    """The number of largest magnitude, as a magnitude."""
    return max(abs(number) for number in numbers)


def dout_code(values, vdd):
    code = 0
    for bit in range(12):
        name = f"dout_bit{bit}"
        code |= logic_level(need(values, name), vdd, name) << bit
    return code


# ------------------------------------------------------------------ controller current
def controller_current_ua(report):
    path = Path(report)
    if not path.is_file():
        raise BenchError(f"no controller power report at {report}")
    values = read_values(path.read_text())
    current = need(values, "controller_ua")
    if current <= 0:
        raise BenchError(f"controller current of {current} uA is not a current")
    return current


# ------------------------------------------------------------------ figures
def figures(text, vref, report):
    values = read_values(text)
    vdd = need(values, "vdd_value")
    vid = need(values, "vid_value")
    dout = dout_code(values, vdd)
    found = decisions(values, vdd, vref)
    clocks, late, unsettled = count_clocks(found)
    core = need(values, "idd_core_ua")
    controller = controller_current_ua(report)
    result = {
        "dout": dout,
        "ideal_dout": ideal_dout(vid, vref),
        "code_error_lsb": code_error_lsb(dout, vid, vref),
        "decide_clocks": clocks,
        "late_decisions": late,
        "unsettled_decisions": unsettled,
    }
    for index, decision in enumerate(found, start=1):
        result[f"kickback_mv_{index}"] = 1e3 * decision["kickback"]
    result["kickback_mv"] = 1e3 * worst(decision["kickback"] for decision in found)
    errors = [decision["settle_error"] for decision in found
              if decision["settle_error"] is not None]
    if errors:
        result["settle_error_mv"] = 1e3 * worst(errors)
    result["idd_controller_ua"] = controller
    result["idd_ua"] = core + controller
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
    report = os.environ.get("MADTDC_POWER_REPORT", "build/power/controller.txt")
    text = (Path(folder) / "run.log").read_text()
    try:
        result = figures(text, vref, report)
    except BenchError as error:
        print(f"conversion figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
