#!/usr/bin/env python3
# ==============================================================================
# run.py                         controller through the OpenROAD flow
# ==============================================================================

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "work"
LOGS = BUILD / "logs"
RESULTS = WORK / "results" / "ihp-sg13g2" / "madtdc_ctrl" / "base"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
THREADS = 2

STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message: str) -> None:
    sys.exit(f"flow: {message}")


def environment() -> dict[str, str]:
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", TMPDIR="/tmp",
                FLOW_HOME=str(FLOW_HOME))


def run(command: list[str], log: Path, **extra: str) -> float:
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=BUILD,
                                env=dict(environment(), **extra),
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return time.monotonic() - start


# ------------------------------------------------------------------ flow steps
def run_flow(times: dict[str, float]) -> None:
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]
    for step in STEPS:
        times[step] = run([*make, step], LOGS / f"{step}.log")
        print(f"flow: {step} took {times[step]:.0f} s", file=sys.stderr)


# The detailed router prints its violations after each pass, and the antenna
# check after it prints the nets that break the rule.
def route_violations() -> int:
    log = WORK / "logs" / "ihp-sg13g2" / "madtdc_ctrl" / "base" / "5_2_route.log"
    text = log.read_text() if log.is_file() else ""
    markers = re.findall(r"Number of violations = (\d+)", text)
    antennas = re.findall(r"Found (\d+) net violations", text)
    if not markers or not antennas:
        fail(f"no violation count from detailed routing in {log}")
    return int(markers[-1]) + int(antennas[-1])


# ------------------------------------------------------------------ corner timing
# Only the clock tree's dummy loads, whose outputs drive nothing, may go
# without parasitics.
def check_parasitics(text: str, log: Path) -> None:
    whole = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.MULTILINE)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", text, re.MULTILINE)
    if not whole or not partial:
        fail(f"no parasitic annotation report in {log}")
    drivers = whole.group(2).split()
    if len(drivers) != int(whole.group(1)):
        fail(f"unannotated drivers miscounted in {log}")
    loose = [pin for pin in drivers if not pin.startswith("clkload")]
    if loose or int(partial.group(1)):
        fail(f"drivers without parasitics in {log}, such as {(loose or ['a partial one'])[0]}")


def time_corner(corner: str, liberty: Path, times: dict[str, float]) -> dict[str, float]:
    log = LOGS / f"timing_{corner}.log"
    times[f"timing {corner}"] = run(
        ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
         str(FLOW / "timing.tcl")], log,
        FLOW_LIBERTY=str(liberty), FLOW_RESULTS=str(RESULTS),
        FLOW_SDC=str(FLOW / "constraint.sdc"))
    text = log.read_text()
    check_parasitics(text, log)
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "cell_count", "cell_area_um2"):
        match = re.search(rf"^flow_figure {name} (\S+)$", text, re.MULTILINE)
        if not match:
            fail(f"no {name} in {log}")
        try:
            value = float(match.group(1))
        except ValueError:
            fail(f"{name} reads {match.group(1)} in {log}")
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"{name} reads {value} in {log}, so no path was timed")
        figures[name] = value
    power = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    figures["power_w"] = float(power.group(1)) if power else math.nan
    return figures


def main() -> None:
    parser = argparse.ArgumentParser(description="controller through the OpenROAD flow")
    parser.add_argument("--keep", action="store_true",
                        help="keep the steps already built and rerun only what is out of date")
    arguments = parser.parse_args()

    if not arguments.keep:
        shutil.rmtree(BUILD, ignore_errors=True)
    LOGS.mkdir(parents=True, exist_ok=True)

    times: dict[str, float] = {}
    run_flow(times)
    violations = route_violations()
    corners = {corner: time_corner(corner, liberty, times) for corner, liberty in CORNERS.items()}

    summary = [f"{step:<16} {seconds:8.0f} s" for step, seconds in times.items()]
    summary.append(f"{'total':<16} {sum(times.values()):8.0f} s")
    for corner, figures in corners.items():
        summary.append(f"{corner:<16} setup {figures['setup_slack_ns']:.3f} ns, "
                       f"hold {figures['hold_slack_ns']:.3f} ns, vectorless power {figures['power_w']:.3e} W")
    slow = corners["slow"]
    summary.append(f"cells {slow['cell_count']:.0f}, area {slow['cell_area_um2']:.1f} um2")
    (BUILD / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in corners.values()):.3f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in corners.values()):.3f}")


if __name__ == "__main__":
    main()
