#!/usr/bin/env python3
# ==============================================================================
# controller_power.py            controller supply current at 500 kS/s
# ==============================================================================

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "power"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
SUPPLY_V = 1.2
CONVERSIONS = 32


def run(command: list[str], log: Path, **extra) -> str:
    environment = dict(os.environ, TMPDIR="/tmp", **extra)
    result = subprocess.run(command, cwd=BUILD, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed, see {log}")
    return result.stdout


def synthesise() -> Path:
    netlist = BUILD / "madtdc_ctrl_gates.v"
    script = "; ".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang {ROOT / 'rtl' / 'madtdc_ctrl.sv'} --top madtdc_ctrl --best-effort-hierarchy",
        "synth -top madtdc_ctrl -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean",
        "check -assert",
        f"stat -liberty {LIBERTY}",
        f"write_verilog -noattr {netlist}",
    ])
    run(["yosys", "-q", "-p", script], BUILD / "yosys.log")
    return netlist


# Each clock gate must stay one OR cell on clk and its stop, since a gate
# merged into other logic can glitch.
def check_clock_gates(netlist: Path) -> int:
    text = netlist.read_text()
    modules = re.findall(r"^module (\S+)\s*\((.*?)^endmodule", text, re.MULTILINE | re.DOTALL)
    gates = [body for name, body in modules if "madtdc_clock_gate" in name]
    instances = re.findall(r"^\s+\\madtdc_clock_gate\S+\s+\S+\s+\((.*?)\);", text,
                           re.MULTILINE | re.DOTALL)
    if len(instances) != len(gates) or any(".clk(clk)," not in pins.split() for pins in instances):
        sys.exit(f"a clock gate in {netlist} is not driven by clk")
    for body in gates:
        cells = re.findall(r"^\s+(sg13g2_\w+) \S+ \((.*?)\);", body, re.MULTILINE | re.DOTALL)
        pins = cells[0][1].split() if len(cells) == 1 else []
        if len(cells) != 1 or not cells[0][0].startswith("sg13g2_or2_") \
                or {".A(clk),", ".B(stop),"} - set(pins):
            sys.exit(f"a clock gate in {netlist} is not one OR cell on clk and stop")
    if not gates:
        sys.exit(f"no clock gate kept in {netlist}")
    return len(gates)


# Zero-delay gate-level run, so glitches carry no power in the estimate
def simulate(netlist: Path) -> Path:
    vcd = BUILD / "conversions.vcd"
    binary = BUILD / "conversions.vvp"
    run(["iverilog", "-g2012", f'-DVCD_FILE="{vcd}"', "-o", str(binary),
         str(ROOT / "scripts" / "controller_power_tb.sv"), str(netlist),
         *map(str, CELL_MODELS)], BUILD / "iverilog.log")
    output = run(["vvp", "-n", str(binary)], BUILD / "vvp.log")
    match = re.search(r"conversions = (\d+)", output)
    if not match or int(match.group(1)) != CONVERSIONS:
        sys.exit(f"gate-level run did not complete {CONVERSIONS} conversions")
    return vcd


def total_power(netlist: Path, vcd: Path) -> float:
    report = BUILD / "report_power.txt"
    output = run(["sta", "-no_splash", "-exit", str(ROOT / "scripts" / "controller_power.tcl")],
                 BUILD / "sta.log",
                 POWER_LIBERTY=str(LIBERTY), POWER_NETLIST=str(netlist),
                 POWER_VCD=str(vcd), POWER_REPORT=str(report))
    annotated = re.search(r"Annotated (\d+) pin activities", output)
    if not annotated or int(annotated.group(1)) == 0:
        sys.exit("OpenSTA annotated no activity from the simulation")
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report.read_text(), re.MULTILINE)
    if not match:
        sys.exit(f"no total power in {report}")
    return float(match.group(1))


def main() -> None:
    BUILD.mkdir(parents=True, exist_ok=True)
    netlist = synthesise()
    check_clock_gates(netlist)
    vcd = simulate(netlist)
    current_ua = total_power(netlist, vcd) / SUPPLY_V * 1e6
    if not current_ua > 0:
        sys.exit("controller power is not positive")
    (BUILD / "controller.txt").write_text(f"controller_ua = {current_ua:.2f}\n")
    print(f"controller_ua = {current_ua:.2f}")


if __name__ == "__main__":
    main()
