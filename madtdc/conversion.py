# ==============================================================================
# conversion.py                  figures of one transistor conversion
# ==============================================================================
"""Turns what benches/conversion.sp prints into the conversion figures.

code_error_lsb is the converter's code less the code that an ideal SAR with
the design weights gives for the same input. decide_clocks counts the clocks
from the hold edge to the eleventh valid decision. idd_ua adds the
controller's current from the power report to the core's measured current.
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
def decide_clocks(values, vdd, vref):
    """Clocks to the eleventh valid decision, or 16 when it never comes.

    A decision is valid when done is high ahead of its latching edge and the
    top plates were within a quarter LSB of their final value when act rose.
    """
    quarter_lsb = vref / 512 / 4
    late = unsettled = 0
    for index in range(1, DECISIONS + 1):
        done = need(values, f"decision{index}_done")
        if logic_level(done, vdd, f"decision{index}_done") == 0:
            late += 1
        top_act = need(values, f"decision{index}_top_act")
        top_final = need(values, f"decision{index}_top_final")
        if abs(top_act - top_final) > quarter_lsb:
            unsettled += 1
    clocks = DECISIONS if late == 0 and unsettled == 0 else NOT_DECIDED
    return clocks, late, unsettled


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
    clocks, late, unsettled = decide_clocks(values, vdd, vref)
    core = need(values, "idd_core_ua")
    controller = controller_current_ua(report)
    return {
        "dout": dout,
        "ideal_dout": ideal_dout(vid, vref),
        "code_error_lsb": code_error_lsb(dout, vid, vref),
        "decide_clocks": clocks,
        "late_decisions": late,
        "unsettled_decisions": unsettled,
        "idd_controller_ua": controller,
        "idd_ua": core + controller,
    }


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
