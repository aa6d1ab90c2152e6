# ==============================================================================
# msb.py                         calibration of C10 on transistors
# ==============================================================================
"""The msb bench: one whole calibration on the CDAC, switches, comparator and TDC.

The bench stands in for the controller. It writes one ngspice deck that holds
both CDAC sides, the top switch, the comparator and the TDC, drives every
control through its transistor buffer, and runs every measurement of a
calibration once in one transient, so the whole record shares one mismatch
draw. Ahead of the transient, small-signal runs of the same circuit measure
the capacitance of every bit as the top plate sees it. The counts are
combined by madtdc.calibration, and the figure is

    weight_error_lsb = 512 W10 / sum(W) - 512 C10 / sum(C)

with C averaged over both sides. Two extra units sit on C10 of both sides, so
the design weights are wrong by about 1.06 LSB and a calibration that
measures nothing cannot pass.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from madtdc import calibration
from madtdc.conversion import BenchError, read_values

BITS = len(calibration.DESIGN_WEIGHTS)
EXTRA_C10_UNITS = 2
LAP_SETTINGS = ((0, 0), (0, 1), (1, 0), (1, 1))
COUNTS_PER_LSB = (16, 32)
ROOT = Path(__file__).resolve().parent.parent
HAND_LEVELS = ("cdac_side", "lap_counter", "tdc_comparator", "vernier_tdc")


# ------------------------------------------------------------------ timing
@dataclass(frozen=True)
class Timing:
    """One measurement window, in ns from its start."""

    release: float = 20.0      # top plates let go of vcmt
    switch: float = 25.0       # bottom plates take their end state
    act: float = 55.0          # comparator and TDC start
    read: float = 1100.0       # lead and count read
    window: float = 1120.0     # next measurement starts
    edge: float = 0.5          # control edges at the buffer inputs


# ------------------------------------------------------------------ measurements
@dataclass(frozen=True)
class Measurement:
    """Bottom-plate states of one polarity, as (start, end) for each bit."""

    name: str
    start_p: tuple[str, ...]
    end_p: tuple[str, ...]

    @property
    def start_n(self):
        return tuple(mirror(state) for state in self.start_p)

    @property
    def end_n(self):
        return tuple(mirror(state) for state in self.end_p)


def mirror(state):
    return {"up": "dn", "dn": "up", "mid": "mid"}[state]


def states(**moves):
    row = ["mid"] * BITS
    for bit, state in moves.items():
        row[int(bit[1:])] = state
    return tuple(row)


def reference_pair(lsb):
    """Both polarities of the 1 or 2 LSB reference, made with C0 alone."""
    start = states(c0="mid") if lsb == 1 else states(c0="dn")
    first = Measurement(f"ref{lsb}_first", start, states(c0="up"))
    second = Measurement(f"ref{lsb}_second", tuple(mirror(s) for s in start),
                         states(c0="dn"))
    return first, second


def residue_pair(bit):
    """C_bit moves up against its code of lower bits moving down, then mirrored."""
    code = calibration.residue_codes()[bit]
    end = {f"c{bit}": "up"}
    end.update({f"c{lower}": "dn" for lower in code})
    first = Measurement(f"res{bit}_first", states(), states(**end))
    second = Measurement(f"res{bit}_second", states(),
                         tuple(mirror(s) for s in states(**end)))
    return first, second


def schedule():
    pairs = [reference_pair(1), reference_pair(2)]
    pairs += [residue_pair(bit) for bit in range(1, BITS)]
    return [measurement for pair in pairs for measurement in pair]


# ------------------------------------------------------------------ deck
def control_waves(measurements, timing):
    """PWL points of every control input: (name, [(t_ns, level 0/1)])."""
    waves = {}

    def add(name, t, level):
        points = waves.setdefault(name, [(0.0, None)])
        if points[-1][1] != level:
            points.append((t, level))

    for index, measurement in enumerate(measurements):
        t0 = index * timing.window
        add("smpt", t0, 1)
        add("act", t0, 0)
        add("tdc_rst", t0, 1)
        for side, start, end in (("p", measurement.start_p, measurement.end_p),
                                 ("n", measurement.start_n, measurement.end_n)):
            for bit in range(BITS):
                for state in ("up", "dn", "mid"):
                    name = f"{state}_{side}{bit}"
                    add(name, t0, int(start[bit] == state))
                    add(name, t0 + timing.switch, int(end[bit] == state))
        add("smpt", t0 + timing.release, 0)
        add("tdc_rst", t0 + timing.act - 5, 0)
        add("act", t0 + timing.act, 1)
    return waves


def pwl(points, vdd, edge):
    first = points[1][1] if len(points) > 1 else 0
    text = [f"0 {first * vdd:g}"]
    level = first
    for t, new in points[2:]:
        text.append(f"{t:g}n {level * vdd:g} {t + edge:g}n {new * vdd:g}")
        level = new
    return " ".join(text)


def cdac_side_with_extra_units(text):
    """cdac_side with EXTRA_C10_UNITS more units from top to bot10."""
    match = re.search(r"^\.ends cdac_side\s*$", text, re.M)
    if not match or ".subckt cdac_side " not in text:
        raise BenchError("spice/cdac_side.spice has no cdac_side subcircuit")
    extra = "".join(f"xextra{unit} top bot10 cap_cmim w=1.2e-6 l=1.2e-6 m=1\n"
                    for unit in range(EXTRA_C10_UNITS))
    return text[:match.start()] + extra + text[match.start():]


def deck(header, netlist, measurements, timing, vdd, vref, laps, capacitance=True):
    lines = [f"* msb calibration, laps {laps[0]}{laps[1]}",
             f".include {header}", f".include {netlist}"]
    for level in HAND_LEVELS:
        text = (ROOT / "spice" / f"{level}.spice").read_text()
        if level == "cdac_side":
            text = cdac_side_with_extra_units(text)
        lines.append(text)

    lines += [
        "vsupply vdd 0 {vdd}".format(vdd=vdd),
        "vground vss 0 0",
        f"vrefsrc vref_src 0 dc {vref} ac 1",
        "rref vref_src vref 10",
        f"vcmsrc vcm_src 0 {vref / 2}",
        "rcm vcm_src vcm 10",
        "vcmtsrc vcmt_src 0 0.6",
        "rcmt vcmt_src vcmt 10",
        "rinp vinp vcm 200",
        "rinn vinn vcm 200",
        "vsmp smp_in 0 0",
        f"vlaps1 laps1_in 0 {laps[0] * vdd}",
        f"vlaps0 laps0_in 0 {laps[1] * vdd}",
    ]
    waves = control_waves(measurements, timing)
    for name, points in waves.items():
        lines.append(f"v{name} {name}_in 0 dc 0 pwl({pwl(points, vdd, timing.edge)})")
    for name in list(waves) + ["smp", "laps1", "laps0"]:
        lines.append(f"xbuf_{name} {name}_in {name} vdd vss ctrl_buffer")

    for side in "pn":
        controls = " ".join(f"{state}_{side}{bit}" for state in ("up", "dn", "mid")
                            for bit in range(BITS - 1, -1, -1))
        lines.append(f"xside_{side} top{side} vin{side} vref vcm vdd vss smp {controls} cdac_side")
    lines += [
        "xtop topp topn vcmt smpt vdd vss top_switch",
        "xcomp topp topn act laps1 laps0 lead done out_fast out_slow vdd vss tdc_comparator",
        "xtdc out_fast out_slow tdc_rst count7 count6 count5 count4 count3 count2"
        " count1 count0 met ovf vdd vss vernier_tdc",
    ]

    stop = len(measurements) * timing.window
    control = [".control", "set num_threads=1",
               "save lead met ovf count7 count6 count5 count4 count3 count2 count1 count0"
               " i(vcmtsrc)"]
    if capacitance:
        control += capacitance_runs(vdd)
    control.append(f"tran 0.1n {stop:g}n")
    for index, measurement in enumerate(measurements):
        t_read = index * timing.window + timing.read
        for signal in ("lead", "met", "ovf") + tuple(f"count{bit}" for bit in range(8)):
            name = f"{measurement.name}_{signal}"
            control.append(f"meas tran {name} find v({signal}) at={t_read:g}n")
            control.append(f'echo "{name} = $&{name}"')
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def capacitance_runs(vdd):
    """Each bit of each side up, the rest at vcm, vref driven with ac 1."""
    lines = [f"alter vsmpt dc={vdd}"]
    for side in "pn":
        for bit in range(BITS):
            lines.append(f"alter vmid_{side}{bit} dc=0")
            lines.append(f"alter vup_{side}{bit} dc={vdd}")
            lines += [f"alter vmid_{other}{b} dc={vdd}" for other in "pn"
                      for b in range(BITS) if (other, b) != (side, bit)]
            lines.append("ac lin 1 1meg 1meg")
            lines.append(f"let cap_{side}{bit} = abs(imag(i(vcmtsrc)))/(2*pi*1e6)")
            lines.append(f'echo "cap_{side}{bit} = $&cap_{side}{bit}"')
            lines.append(f"alter vup_{side}{bit} dc=0")
    lines += [f"alter vmid_{side}{bit} dc=0" for side in "pn" for bit in range(BITS)]
    lines.append("alter vsmpt dc=0")
    return lines


# ------------------------------------------------------------------ results
def reading(values, measurement, vdd):
    def level(signal):
        name = f"{measurement.name}_{signal}"
        if name not in values:
            raise BenchError(f"the run printed no {name}")
        voltage = values[name]
        if 0.2 * vdd <= voltage <= 0.8 * vdd:
            raise BenchError(f"{name} sits at {voltage:.3f} V")
        return voltage > vdd / 2

    if not level("met") and not level("ovf"):
        raise BenchError(f"{measurement.name}: the TDC neither caught up nor overflowed")
    count = sum(level(f"count{bit}") << bit for bit in range(8))
    return calibration.Reading(line1_leads=level("lead"), count=count, overflow=level("ovf"))


def capacitances(values):
    sides = {}
    for side in "pn":
        row = []
        for bit in range(BITS):
            name = f"cap_{side}{bit}"
            if name not in values or values[name] <= 0:
                raise BenchError(f"no positive {name} in the run")
            row.append(values[name])
        sides[side] = row
    return sides


def capacitance_ratio(sides, bit=BITS - 1):
    ratios = [calibration.FULL_SCALE * row[bit] / sum(row) for row in sides.values()]
    return sum(ratios) / len(ratios)


def weight_error(values, measurements, vdd):
    readings = {m.name: reading(values, m, vdd) for m in measurements}

    def pair(name):
        return (readings[f"{name}_first"], readings[f"{name}_second"])

    result = calibration.calibrate([pair("ref1")], [pair("ref2")],
                                   {bit: [pair(f"res{bit}")] for bit in range(1, BITS)})
    sides = capacitances(values)
    measured = result.scaled[BITS - 1]
    actual = capacitance_ratio(sides)
    return measured - actual, result, sides


# ------------------------------------------------------------------ run
def simulate(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise BenchError(f"ngspice failed in {name}, see {log}")
    return read_values(output)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("msb: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
    timing = Timing()
    measurements = schedule()

    try:
        laps = None
        for setting in LAP_SETTINGS:
            references = list(reference_pair(1))
            values = simulate(folder, f"laps{setting[0]}{setting[1]}",
                              deck(header, netlist, references, timing, vdd, vref, setting,
                                   capacitance=False))
            span = calibration.combine([reading(values, m, vdd) for m in references])
            print(f"laps{setting[0]}{setting[1]}_counts = {span:g}")
            if span >= COUNTS_PER_LSB[0]:
                laps = setting
                break
        if laps is None:
            raise BenchError("no lap count gives 16 counts for 1 LSB")

        values = simulate(folder, "calibration",
                          deck(header, netlist, measurements, timing, vdd, vref, laps))
        error, result, sides = weight_error(values, measurements, vdd)
    except (BenchError, calibration.GarbledCounts) as problem:
        print(f"msb bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"laps_setting = {laps[0] * 2 + laps[1]}")
    print(f"zero_count = {result.zero_count:g}")
    print(f"counts_per_lsb = {1 / result.gain:g}")
    print(f"offset_b = {result.offset:g}")
    for side, row in sides.items():
        print(f"cap_sum_{side}_pf = {sum(row) * 1e12:g}")
    print(f"w10_measured = {result.scaled[BITS - 1]:g}")
    print(f"w10_capacitance = {capacitance_ratio(sides):g}")
    print(f"weight_error_lsb = {error:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
