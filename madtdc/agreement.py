# ==============================================================================
# agreement.py                   transistor code against the model's code
# ==============================================================================
"""One point of the 8-point ramp, converted on transistors and by the model.

The transistor conversion is benches/conversion.sp at the ramp point's input,
from power-up with the design weights. The model converts the same input
with the block figures of the same corner and seed, noiseless because the
transient is, and with the same design weights. The figure is

    code_diff_lsb = (dout_transistor - dout_model) / 4
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from madtdc import calibration, model
from madtdc.conversion import BenchError, figures

RAMP_FIRST = -0.77
RAMP_STEP = 0.22
RAMP_POINTS = 8
CONVERSION_DECK = model.ROOT / "benches" / "conversion.sp"
POWER_REPORT = model.ROOT / "build" / "power" / "controller.txt"


def ramp_input(step):
    if not 0 <= step < RAMP_POINTS or step != int(step):
        raise BenchError(f"ramp_step must be a whole number from 0 to {RAMP_POINTS - 1}")
    return RAMP_FIRST + RAMP_STEP * int(step)


def conversion_deck(vid):
    """conversion.sp at this input, its relative includes made absolute."""
    text = CONVERSION_DECK.read_text()
    spice = model.ROOT / "spice"
    text = text.replace(".include ../spice/", f".include {spice}/")
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".param vid=")]
    if len(found) != 1:
        raise BenchError("benches/conversion.sp has no single .param vid line")
    lines[found[0]] = f".param vid={vid:g}"
    return "\n".join(lines) + "\n"


def bench(folder, header, netlist, corner, seed, temp_c, vref, step):
    vid = ramp_input(step)
    deck = Path(folder) / "conversion.sp"
    deck.write_text(conversion_deck(vid))
    log = model.run_deck(folder, "conversion", deck, header, netlist)
    transistor = figures(log, vref, POWER_REPORT)["dout"]

    blocks = model.run_blocks(folder, header, netlist, temp_c, vref)
    vin_lsb = vid / (vref / model.FULL_SCALE)
    ideal = model.convert([vin_lsb], blocks, calibration.DESIGN_WEIGHTS)[0]
    return [f"vid_v = {vid:g}",
            f"dout_transistor = {transistor}",
            f"dout_model = {ideal}",
            f"code_diff_lsb = {(transistor - ideal) / 4:g}"] + model.block_lines(blocks)


def main():
    step = float(os.environ.get("SIGNOFF_RAMP_STEP", "nan"))
    return model.command_bench("agreement", bench, step)


if __name__ == "__main__":
    sys.exit(main())
