# ==============================================================================
# msb.py                         calibration of C10 on transistors
# ==============================================================================
"""The msb bench: one whole calibration on the CDAC, switches, comparator and TDC.

The bench stands in for the controller. Every measurement of the calibration
is its own ngspice run of the same netlist and seed, in its own folder, so
the whole record shares one mismatch draw while WORKERS runs go at once. Each
run holds both CDAC sides, the top switch, the comparator and the TDC, drives
every control through its transistor buffer, and ends a few ns after met or
ovf. A small-signal run of the same circuit measures the capacitance of every
bit as the top plate sees it. The counts are combined by madtdc.calibration,
and the figure is

    weight_error_lsb = 512 W10 / sum(W) - 512 C10 / sum(C)

with C averaged over both sides. Two extra units sit on C10 of both sides, so
the design weights are wrong by about 1.06 LSB and a calibration that
measures nothing cannot pass. With SIGNOFF_REPEAT set to 1 the bench runs
only the lap search and ref1_first once more, and prints the count
difference of the two runs.
"""

from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from madtdc import calibration
from madtdc.conversion import BenchError, read_values

BITS = len(calibration.DESIGN_WEIGHTS)
EXTRA_C10_UNITS = 2
COUNT_BITS = 8
LAPS_FIRST = 1
LAPS_LAST = 3
SEARCH_COUNTS = 16
ZERO_ALLOWANCE = 4  # largest zero count of the tdc bench
WORKERS = 3

# Lap setting that each corner's tdc_resolution selects on the extracted pair.
# The search starts there and goes down only where the fewer laps could pass.
LAPS_START = {"tt": 2, "slow": 1, "fast": 2}

ROOT = Path(__file__).resolve().parent.parent
HAND_LEVELS = ("cdac_side", "lap_counter", "tdc_comparator", "vernier_tdc")
SAVED = ("lead", "met", "ovf") + tuple(f"count{bit}" for bit in range(COUNT_BITS))


# ------------------------------------------------------------------ timing
@dataclass(frozen=True)
class Timing:
    """One measurement run, in ns from its start."""

    ramp: float = 5.0          # comparator and TDC supply rises from zero
    release: float = 15.0      # top plates let go of vcmt
    switch: float = 20.0       # bottom plates take their end state
    act: float = 50.0          # comparator and TDC start
    tail: float = 5.0          # run on after met or ovf, for the ripple counter
    limit: float = 1500.0      # last resort when neither met nor ovf rises
    edge: float = 0.5          # control edges at the buffer inputs
    step: float = 0.1          # largest time step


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
def drive(level, vdd):
    """Source level ahead of a ctrl_buffer, which inverts."""
    return (1 - level) * vdd


def pwl(levels, vdd, edge):
    """PWL text of buffer-input levels given as [(t_ns, 0 or 1)], first at 0."""
    text = [f"0 {drive(levels[0][1], vdd):g}"]
    level = levels[0][1]
    for t, new in levels[1:]:
        if new != level:
            text.append(f"{t:g}n {drive(level, vdd):g} {t + edge:g}n {drive(new, vdd):g}")
            level = new
    return " ".join(text)


def control_levels(measurement, timing):
    """Buffer-output levels of every control of one run, as [(t_ns, level)]."""
    levels = {
        "smpt": [(0, 1), (timing.release, 0)],
        "act": [(0, 0), (timing.act, 1)],
        "tdc_rst": [(0, 1), (timing.act - 5, 0)],
        "smp": [(0, 0)],
    }
    for side, start, end in (("p", measurement.start_p, measurement.end_p),
                             ("n", measurement.start_n, measurement.end_n)):
        for bit in range(BITS):
            for state in ("up", "dn", "mid"):
                levels[f"{state}_{side}{bit}"] = [(0, int(start[bit] == state)),
                                                  (timing.switch, int(end[bit] == state))]
    return levels


def cdac_side_with_extra_units(text):
    """cdac_side with EXTRA_C10_UNITS more units from top to bot10."""
    match = re.search(r"^\.ends cdac_side\s*$", text, re.M)
    if not match or ".subckt cdac_side " not in text:
        raise BenchError("spice/cdac_side.spice has no cdac_side subcircuit")
    extra = "".join(f"xextra{unit} top bot10 cap_cmim w=1.2e-6 l=1.2e-6 m=1\n"
                    for unit in range(EXTRA_C10_UNITS))
    return text[:match.start()] + extra + text[match.start():]


def circuit(header, netlist, vdd, vref, laps, ramp, time_domain=True):
    """Everything but the controls: supplies, both sides, comparator, TDC.

    The operating point of the whole calibration path at full supply fails at
    the slow corner, while the CDAC, switches and buffers alone find theirs.
    The comparator and TDC take their supply (vdd_td) from a
    ramp that starts at zero, so they power up at the start of the run while
    the top plates already sit at vcmt.
    """

    lines = [f".include {header}", f".include {netlist}"]
    for level in HAND_LEVELS:
        text = (ROOT / "spice" / f"{level}.spice").read_text()
        if level == "cdac_side":
            text = cdac_side_with_extra_units(text)
        lines.append(text)

    lines += [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vrefsrc vref_src 0 dc {vref} ac 1",
        "rref vref_src vref 10",
        f"vcmsrc vcm_src 0 {vref / 2}",
        "rcm vcm_src vcm 10",
        "vcmtsrc vcmt_src 0 0.6",
        "rcmt vcmt_src vcmt 10",
        "rinp vinp vcm 200",
        "rinn vinn vcm 200",
        f"vlaps1 laps1_in 0 {drive(laps >> 1 & 1, vdd):g}",
        f"vlaps0 laps0_in 0 {drive(laps & 1, vdd):g}",
        "xbuf_laps1 laps1_in laps1 vdd vss ctrl_buffer",
        "xbuf_laps0 laps0_in laps0 vdd vss ctrl_buffer",
    ]
    for side in "pn":
        controls = " ".join(f"{state}_{side}{bit}" for state in ("up", "dn", "mid")
                            for bit in range(BITS - 1, -1, -1))
        lines.append(f"xside_{side} top{side} vin{side} vref vcm vdd vss smp {controls} cdac_side")
    lines.append("xtop topp topn vcmt smpt vdd vss top_switch")
    if time_domain:
        lines += [
            f"vtdsupply vdd_td 0 pwl(0 0 {ramp:g}n {vdd})",
            "xcomp topp topn act laps1 laps0 lead done out_fast out_slow vdd_td vss"
            " tdc_comparator",
            "xtdc out_fast out_slow tdc_rst count7 count6 count5 count4 count3 count2"
            " count1 count0 met ovf vdd_td vss vernier_tdc",
        ]
    return lines


def controls(levels, vdd, edge):
    lines = []
    for name, points in levels.items():
        lines.append(f"v{name} {name}_in 0 pwl({pwl(points, vdd, edge)})")
        lines.append(f"xbuf_{name} {name}_in {name} vdd vss ctrl_buffer")
    return lines


def measurement_deck(header, netlist, measurement, timing, vdd, vref, laps):
    """One polarity of one measurement, ending timing.tail after met or ovf."""
    lines = [f"* msb {measurement.name}, laps setting {laps}"]
    lines += circuit(header, netlist, vdd, vref, laps, timing.ramp)
    lines += controls(control_levels(measurement, timing), vdd, timing.edge)

    # ngspice numbers stops and saved vectors in one list, so the two stops
    # come first and are deleted as 1 and 2 at the halt, before the tail.
    half = vdd / 2
    lines += [
        ".control",
        "set num_threads=1",
        f"stop when v(met) > {half:g}",
        f"stop when v(ovf) > {half:g}",
        "save " + " ".join(SAVED),
        f"tran {timing.step:g}n {timing.limit:g}n",
        "let halt = time[length(time) - 1]",
        f"if halt lt {(timing.limit - 1) * 1e-9:g}",
        "  delete 1 2",
        f"  let tail = halt + {timing.tail * 1e-9:g}",
        "  stop when time > $&tail",
        "  resume",
        "end",
        "let last = length(time) - 1",
        "let t_end_ns = time[last]*1e9",
        "let t_halt_ns = halt*1e9",
        'echo "t_halt_ns = $&t_halt_ns"',
        'echo "t_end_ns = $&t_end_ns"',
    ]
    for signal in SAVED:
        lines += [f"let {signal}_end = v({signal})[last]",
                  f'echo "{signal} = $&{signal}_end"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(header, netlist, vdd, vref):
    """Each bit of each side to vref alone, the rest at vcm, vref driven with ac 1.

    The top plates are held at vcmt, so the comparator and TDC carry no signal
    and are left out: with them the operating point fails at the slow corner.
    """
    idle = {"smpt": 1, "smp": 0}
    for side in "pn":
        for bit in range(BITS):
            idle.update({f"up_{side}{bit}": 0, f"dn_{side}{bit}": 0, f"mid_{side}{bit}": 1})
    lines = ["* msb bit capacitances"]
    lines += circuit(header, netlist, vdd, vref, LAPS_FIRST, 0, time_domain=False)
    for name, level in idle.items():
        lines.append(f"v{name} {name}_in 0 dc {drive(level, vdd):g}")
        lines.append(f"xbuf_{name} {name}_in {name} vdd vss ctrl_buffer")

    lines += [".control", "set num_threads=1"]
    for side in "pn":
        for bit in range(BITS):
            lines += [f"alter vmid_{side}{bit} dc={drive(0, vdd):g}",
                      f"alter vup_{side}{bit} dc={drive(1, vdd):g}",
                      "ac lin 1 1meg 1meg",
                      f"let cap_{side}{bit} = abs(imag(i(vcmtsrc)))/(2*pi*1e6)",
                      f'echo "cap_{side}{bit} = $&cap_{side}{bit}"',
                      f"alter vup_{side}{bit} dc={drive(0, vdd):g}",
                      f"alter vmid_{side}{bit} dc={drive(1, vdd):g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    count = sum(level(f"count{bit}") << bit for bit in range(COUNT_BITS))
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


def raw_difference(first, second):
    return first.sign * first.count - second.sign * second.count


def lap_choice(first, second, laps):
    """The controller's search: raise the laps while s1 c1 - s2 c2 < 40.

    The raw pair is 2 (x + c0) for x counts a LSB and a zero count c0.
    """
    return raw_difference(first, second) >= 2 * (SEARCH_COUNTS + ZERO_ALLOWANCE) or laps == LAPS_LAST


def fewer_laps_fail(first, second):
    """Whether half the laps must read a pair under 40.

    x halves with the laps while c0 stays, so the pair at one setting fewer
    is at most half this pair plus ZERO_ALLOWANCE.
    """
    return raw_difference(first, second) / 2 + ZERO_ALLOWANCE < 2 * (SEARCH_COUNTS + ZERO_ALLOWANCE)


def lap_search(measure, start):
    """The laps that the controller's search from LAPS_FIRST would select.

    measure(laps) gives the 1 LSB pair. The search starts at start, goes up
    while the pair reads under 40, and goes down while the setting below
    could still pass. Returns the laps and every pair taken.
    """
    pairs, laps = {}, start
    while True:
        pairs[laps] = measure(laps)
        if not lap_choice(*pairs[laps], laps):
            if laps + 1 in pairs:
                return laps + 1, pairs
            laps += 1
        elif laps > LAPS_FIRST and laps - 1 not in pairs and not fewer_laps_fail(*pairs[laps]):
            laps -= 1
        else:
            return laps, pairs


# ------------------------------------------------------------------ runs
def simulate(folder, name, text):
    """One ngspice run in its own folder; its printed values, prefixed by name."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)

    # ngspice reads .spiceinit (the kit's OSDI models) from its working folder
    spiceinit = Path(folder) / ".spiceinit"
    if spiceinit.is_file():
        shutil.copy(spiceinit, run / ".spiceinit")
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log = run / f"{name}.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run,
                              stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise BenchError(f"ngspice failed in {name}, see {log}")
    return read_values(output)


def simulate_all(folder, jobs):
    """Runs (name, prefix, deck) jobs WORKERS at a time; merged values."""
    values = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: (job[1], simulate(folder, job[0], job[2])), jobs))
    for prefix, printed in results:
        values.update({f"{prefix}{name}": value for name, value in printed.items()})
    return values


def calibrate_on_transistors(folder, header, netlist, vdd, vref, timing, start=LAPS_FIRST,
                              repeat_only=False):
    measurements = schedule()
    first, second = reference_pair(1)
    values = {}

    def deck(measurement, laps):
        return measurement_deck(header, netlist, measurement, timing, vdd, vref, laps)

    # lap search on the 1 LSB reference, the capacitances beside its first pair
    def measure(laps):
        jobs = [(f"laps{laps}_{m.name}", f"laps{laps}_{m.name}_", deck(m, laps))
                for m in (first, second)]
        if not repeat_only and not values:
            jobs.append(("capacitance", "", capacitance_deck(header, netlist, vdd, vref)))
        values.update(simulate_all(folder, jobs))
        pair = tuple(reading(values, Measurement(f"laps{laps}_{m.name}", m.start_p, m.end_p), vdd)
                     for m in (first, second))
        print(f"laps{laps}_ref1_raw_difference = {raw_difference(*pair)}")
        return pair

    laps, _ = lap_search(measure, start)
    chosen = f"laps{laps}_"
    values.update({name[len(chosen):]: value for name, value in list(values.items())
                   if name.startswith(chosen)})

    if repeat_only:
        values.update(simulate_all(folder, [("repeat_ref1_first", "repeat_", deck(first, laps))]))
        return values, laps, measurements

    # every other measurement, the 2 LSB reference and C10 first
    rest = [m for m in measurements if m.name not in (first.name, second.name)]
    rest.sort(key=lambda m: not (m.name.startswith("ref2") or m.name.startswith("res10")))
    values.update(simulate_all(folder, [(m.name, f"{m.name}_", deck(m, laps)) for m in rest]))
    return values, laps, measurements


def repeat_difference(values, vdd):
    """Count difference of ref1_first run twice in two processes."""
    first = reference_pair(1)[0]
    again = Measurement("repeat", first.start_p, first.end_p)
    return reading(values, again, vdd).count - reading(values, first, vdd).count


def runs_done(folder):
    """Measurement runs of the bench, the capacitance run left out."""
    return sum(1 for run in Path(folder).iterdir()
               if run.is_dir() and run.name != "capacitance" and any(run.glob("*.log")))


def children_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def report(values, measurements, laps, vdd):
    error, result, sides = weight_error(values, measurements, vdd)
    lines = [f"laps_setting = {laps}", f"laps = {8 << laps}"]
    for measurement in measurements:
        taken = reading(values, measurement, vdd)
        lines.append(f"count_{measurement.name} = {taken.count}")
        lines.append(f"lead_{measurement.name} = {int(taken.line1_leads)}")
    lines += [
        f"zero_count = {result.zero_count:g}",
        f"gain_k = {result.gain:g}",
        f"counts_per_lsb = {1 / result.gain:g}",
        f"offset_b = {result.offset:g}",
    ]
    for side, row in sides.items():
        lines.append(f"cap_sum_{side}_pf = {sum(row) * 1e12:g}")
    lines += [
        f"w10_measured = {result.scaled[BITS - 1]:g}",
        f"w10_capacitance = {capacitance_ratio(sides):g}",
        f"weight_error_lsb = {error:g}",
    ]
    return lines


def repeat_report(values, laps, vdd):
    return [f"laps_setting = {laps}", f"laps = {8 << laps}",
            f"repeat_count_difference = {repeat_difference(values, vdd)}"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("msb: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
    start = LAPS_START.get(os.environ.get("SIGNOFF_CORNER", ""), LAPS_FIRST)
    repeat_only = os.environ.get("SIGNOFF_REPEAT", "0") not in ("", "0")

    try:
        values, laps, measurements = calibrate_on_transistors(
            folder, header, netlist, vdd, vref, Timing(), start, repeat_only)
        if repeat_only:
            lines = repeat_report(values, laps, vdd)
        else:
            lines = report(values, measurements, laps, vdd)
    except (BenchError, calibration.GarbledCounts) as problem:
        print(f"msb bench failed: {problem}", file=sys.stderr)
        return 1
    lines.append(f"runs = {runs_done(folder)}")
    lines.append(f"cpu_minutes = {children_cpu_minutes():.1f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
