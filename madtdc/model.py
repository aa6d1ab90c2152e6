# ==============================================================================
# model.py                       converter errors and noise from block figures
# ==============================================================================
"""The converter's errors and noise, with its parameters from block runs.

A conversion samples the differential input with the noise of both plates
of both sides, 4 kT / C in all, and makes ten decisions on C10 to C1 and an
eleventh for b0. Decision i compares the residue

    r_i = v_in + n_ktc - sum over earlier bits of s_j a_j

with the comparator's offset and a fresh noise draw added, where a_j are
the actual weights of the two CDAC sides, each side scaled to a sum of 512
and the two averaged. The code follows the controller:

    dout = floor(4 (512 + sum_{j=1..10} s_j W_j + s_0 / 2) + 1/2), clipped to 0..4095

with W the design weights (uncalibrated) or the weights that the
calibration measured, kept in Q9.8 as the controller keeps them.

The calibration makes the controller's measurements on the actual weights:
the 1 and 2 LSB references with C0, then each residue of C1 to C10 against
its code of lower bits. A measurement reads both polarities, each with its
own noise draw, as a TDC count

    count = c0 + round(|step + offset + noise| x counts_per_lsb(L))

at the lap count L that the controller's lap search selects, and
madtdc.calibration turns the counts into weights. An overflow is measured
once more and then fails the calibration, which leaves the design weights.

The block figures are the capacitance of every bit of both sides (cdac_array
with its mismatch), T2 - T1 of the ring pair, and from the noise bench's
deck the comparator's noise at 8 laps from .noise and the time gain and
offset of its delay-line pair, from the skew at the fourth and eighth edge
at +2 mV and -2 mV. Between laps 4 and 8
the skew grows by the same amount each lap, so the gain at L laps is taken
on that line. The noise at L laps is that at 8 laps times sqrt(8 / L),
because the limiters' white noise is averaged over a window that grows with
L and the ring jitter grows as sqrt(L) while the gain grows as L. The
parasitic attenuation of the top plates is left out of the counts a LSB.
"""

from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from madtdc import calibration
from madtdc.conversion import BenchError, read_values, worst
from madtdc.msb import LAPS_FIRST, lap_search

BITS = len(calibration.DESIGN_WEIGHTS)
FULL_SCALE = calibration.FULL_SCALE
CODE_LIMIT = 4095
WEIGHT_FRACTION = 256

SAMPLES = 8192
CYCLES = 4093
INPUT_DBFS = -1.0
RAMP_STEPS_PER_LSB = 64

REPEAT_REF = 32
REPEAT_RES = 8
CONVERT_LAPS = 8
ZERO_COUNT = 3  # largest zero count of the tdc bench on the extracted pair
BOLTZMANN = 1.380649e-23

CORNER_INDEX = {"tt": 0, "slow": 1, "fast": 2}
MEASURE_VDD = 1.08
MEASURE_TEMP = -40.0

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "cdac": ROOT / "benches" / "model" / "cdac_weights.sp",
    "rings": ROOT / "benches" / "rings.sp",
    "noise": ROOT / "benches" / "noise.sp",
}


class ModelError(ValueError):
    """Block figures that cannot drive the model."""


# ------------------------------------------------------------------ block figures
@dataclass(frozen=True)
class Blocks:
    caps_p: tuple[float, ...]   # C0 to C10 of side p, F
    caps_n: tuple[float, ...]   # C0 to C10 of side n, F
    noise_mv: float             # comparator input noise at 8 laps, rms
    offset_mv: float            # input that gives zero skew at the eighth edge
    gain4_ps_per_mv: float      # skew change a mV at the fourth edge
    gain8_ps_per_mv: float      # skew change a mV at the eighth edge
    delta_ps: float             # T2 - T1 of the ring pair
    temp_c: float
    vref: float = 0.9

    def __post_init__(self):
        for name in ("caps_p", "caps_n"):
            caps = getattr(self, name)
            if len(caps) != BITS or not all(c > 0 and math.isfinite(c) for c in caps):
                raise ModelError(f"{name} needs {BITS} positive capacitances, got {caps!r}")
        for name in ("noise_mv", "gain4_ps_per_mv", "gain8_ps_per_mv", "delta_ps", "vref"):
            value = getattr(self, name)
            if not (value > 0 and math.isfinite(value)):
                raise ModelError(f"{name} must be positive, got {value!r}")
        if not math.isfinite(self.offset_mv):
            raise ModelError(f"offset_mv is not finite: {self.offset_mv!r}")
        if self.gain8_ps_per_mv <= self.gain4_ps_per_mv:
            raise ModelError("the skew does not grow from the fourth to the eighth edge")

    @property
    def lsb_mv(self):
        return 1e3 * self.vref / FULL_SCALE

    def weights(self):
        """a_j, each side scaled to a sum of 512, the two averaged."""
        sides = [np.array(caps) / sum(caps) for caps in (self.caps_p, self.caps_n)]
        return FULL_SCALE * (sides[0] + sides[1]) / 2

    def side_capacitance(self):
        return (sum(self.caps_p) + sum(self.caps_n)) / 2

    def ktc_lsb(self):
        """Both plates of both sides: 4 kT / C, in LSB rms."""
        kelvin = self.temp_c + 273.15
        volts = math.sqrt(4 * BOLTZMANN * kelvin / self.side_capacitance())
        return 1e3 * volts / self.lsb_mv

    def gain_ps_per_mv(self, laps):
        per_lap = (self.gain8_ps_per_mv - self.gain4_ps_per_mv) / 4
        return self.gain8_ps_per_mv + (laps - 8) * per_lap

    def counts_per_lsb(self, laps):
        return self.gain_ps_per_mv(laps) * self.lsb_mv / self.delta_ps

    def noise_lsb(self, laps):
        return self.noise_mv / self.lsb_mv * math.sqrt(8 / laps)

    def offset_lsb(self):
        return self.offset_mv / self.lsb_mv


def ideal_blocks(temp_c=27.0, noise_mv=1e-9, delta_ps=60.0):
    """Design weights, no offset, a noiseless comparator: for tests."""
    unit = 2.35e-15
    caps = tuple(unit * weight for weight in calibration.DESIGN_WEIGHTS)
    return Blocks(caps_p=caps, caps_n=caps, noise_mv=noise_mv, offset_mv=0.0,
                  gain4_ps_per_mv=90.0, gain8_ps_per_mv=240.0, delta_ps=delta_ps,
                  temp_c=temp_c)


# ------------------------------------------------------------------ conversion
def stored_weights(weights):
    """The controller's Q9.8 copy of each weight."""
    return np.round(np.asarray(weights, dtype=float) * WEIGHT_FRACTION) / WEIGHT_FRACTION


def convert(vin_lsb, blocks, code_weights, rng=None):
    """dout of each input, in LSB of vref / 512; rng None is noiseless."""
    vin = np.atleast_1d(np.asarray(vin_lsb, dtype=float))
    actual = blocks.weights()
    code = stored_weights(code_weights)
    if len(code) != BITS:
        raise ModelError(f"need {BITS} code weights, got {len(code)}")

    def noise(scale):
        if rng is None:
            return 0.0
        return scale * rng.standard_normal(vin.shape)

    residue = vin + noise(blocks.ktc_lsb())
    comparator = blocks.noise_lsb(CONVERT_LAPS)
    offset = blocks.offset_lsb()
    estimate = np.zeros_like(vin)
    for bit in range(BITS - 1, 0, -1):
        sign = np.where(residue + offset + noise(comparator) > 0, 1.0, -1.0)
        residue = residue - sign * actual[bit]
        estimate = estimate + sign * code[bit]
    last = np.where(residue + offset + noise(comparator) > 0, 1.0, -1.0)
    estimate = estimate + last / 2

    dout = np.floor(4 * (FULL_SCALE + estimate) + 0.5)
    return np.clip(dout, 0, CODE_LIMIT).astype(int)


def code_10bit(dout):
    """The rounded 10-bit code."""
    return np.clip((np.asarray(dout) + 2) // 4, 0, 1023)


# ------------------------------------------------------------------ calibration
def measurement_steps(actual):
    """Top-plate step of each measurement in LSB: references, then residues."""
    codes = calibration.residue_codes()
    residues = {bit: actual[bit] - sum(actual[lower] for lower in codes[bit])
                for bit in range(1, BITS)}
    return actual[0], 2 * actual[0], residues


def tdc_count(phase_lsb, counts_per_lsb):
    count = ZERO_COUNT + int(round(abs(phase_lsb) * counts_per_lsb))
    return calibration.Reading(line1_leads=phase_lsb > 0,
                               count=min(count, calibration.COUNT_LIMIT),
                               overflow=count > calibration.COUNT_LIMIT)


class CalibrationFailed(RuntimeError):
    """The controller would set cal_error and keep the design weights."""


def measure_pair(step, laps, blocks, rng):
    """Both polarities; an overflow is measured once more, then fails."""
    counts = blocks.counts_per_lsb(laps)
    sigma = blocks.noise_lsb(laps)
    offset = blocks.offset_lsb()
    for _ in range(2):
        first = tdc_count(step + offset + sigma * rng.standard_normal(), counts)
        second = tdc_count(-step + offset + sigma * rng.standard_normal(), counts)
        if not (first.overflow or second.overflow):
            return (first, second)
    raise CalibrationFailed(f"TDC overflow twice on a step of {step:.3f} LSB at {laps} laps")


@dataclass(frozen=True)
class CalibrationRecord:
    laps: int
    result: calibration.Calibration | None

    @property
    def failed(self):
        return self.result is None

    def code_weights(self):
        if self.result is None:
            return np.array(calibration.DESIGN_WEIGHTS, dtype=float)
        return np.array(self.result.scaled)


def calibrate(blocks, rng, repeat_ref=REPEAT_REF, repeat_res=REPEAT_RES):
    """The controller's lap search and calibration on the actual weights."""
    ref1, ref2, residues = measurement_steps(blocks.weights())
    try:
        setting, _ = lap_search(
            lambda setting: measure_pair(ref1, 8 << setting, blocks, rng), LAPS_FIRST)
        laps = 8 << setting
        first = [measure_pair(ref1, laps, blocks, rng) for _ in range(repeat_ref)]
        second = [measure_pair(ref2, laps, blocks, rng) for _ in range(repeat_ref)]
        measured = {bit: [measure_pair(step, laps, blocks, rng) for _ in range(repeat_res)]
                    for bit, step in residues.items()}
        return CalibrationRecord(laps, calibration.calibrate(first, second, measured))
    except (CalibrationFailed, calibration.GarbledCounts):
        return CalibrationRecord(0, None)


# ------------------------------------------------------------------ figures
def sine_input(dbfs=INPUT_DBFS, samples=SAMPLES, cycles=CYCLES):
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(samples) / samples)


def sndr_db(codes, cycles=CYCLES):
    """Signal bin over every other bin but DC, coherent record, no window."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) <= 2 * cycles or not np.all(np.isfinite(values)):
        raise ModelError("the record is too short or not finite")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("the record has no signal or no noise")
    return 10 * math.log10(signal / rest)


def enob_bits(sndr):
    return (sndr - 1.76) / 6.02


def spectrum_dbfs(codes, full_scale=2048.0):
    values = np.asarray(codes, dtype=float)
    magnitude = np.abs(np.fft.rfft(values - values.mean())) * 2 / len(values)
    return 20 * np.log10(np.maximum(magnitude / full_scale, 1e-12))


def linearity(blocks, code_weights, steps_per_lsb=RAMP_STEPS_PER_LSB):
    """DNL and INL of the noiseless 10-bit code from a fine ramp, in LSB.

    Each code's width is its share of the ramp (code density), so a code
    that the measured weights place out of order still counts. The end codes
    are left out, and INL is the sum of DNL, zero at both ends.
    Returns (codes, dnl, inl).
    """
    vin = np.arange(-FULL_SCALE * steps_per_lsb, FULL_SCALE * steps_per_lsb + 1) / steps_per_lsb
    codes = code_10bit(convert(vin, blocks, code_weights))
    inner = np.arange(codes.min() + 1, codes.max())
    if len(inner) < 2:
        raise ModelError("the ramp reaches fewer than two inner codes")
    widths = np.bincount(codes, minlength=1024)[inner] / steps_per_lsb
    dnl = widths / widths.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return inner, dnl, inl


def figures(blocks, rng, calibration_blocks=None):
    """ENOB with measured and with design weights, and the spectra."""
    record = calibrate(calibration_blocks or blocks, rng)
    vin = sine_input()
    calibrated = convert(vin, blocks, record.code_weights(), rng)
    uncalibrated = convert(vin, blocks, calibration.DESIGN_WEIGHTS, rng)
    sndr_cal = sndr_db(calibrated)
    sndr_uncal = sndr_db(uncalibrated)
    result = {
        "enob_cal_bits": enob_bits(sndr_cal),
        "enob_uncal_bits": enob_bits(sndr_uncal),
        "sndr_cal_db": sndr_cal,
        "sndr_uncal_db": sndr_uncal,
        "enob_cal_10bit_bits": enob_bits(sndr_db(code_10bit(calibrated))),
        "cal_error": int(record.failed),
        "laps": record.laps,
    }
    return result, record, calibrated, uncalibrated


# ------------------------------------------------------------------ block runs
def deck_text(deck, header, netlist):
    """The bench deck with the sign-off's header and cells after its title."""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include ../build/netlist/")]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(folder, name, deck, header, netlist):
    """One ngspice run in its own folder; its log."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(deck_text(deck, header, netlist))
    with (run / "run.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                              stderr=subprocess.STDOUT)
    output = (run / "run.log").read_text()
    if done.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise BenchError(f"ngspice failed in {name}, see {run / 'run.log'}")
    return output


def simulate(folder, name, deck, header, netlist):
    return read_values(run_deck(folder, name, deck, header, netlist))


def need(values, name):
    if name not in values:
        raise BenchError(f"the block runs printed no {name}")
    return values[name]


def blocks_from_runs(values, temp_c, vref):
    """Blocks from what the three decks printed, merged."""
    caps = {side: tuple(1e-15 * need(values, f"cap_{side}{bit}_ff") for bit in range(BITS))
            for side in "pn"}
    vid = need(values, "vid_mv")
    skews = {edge: (need(values, f"skew{edge}_pos_ps"), need(values, f"skew{edge}_neg_ps"))
             for edge in (4, 8)}
    gains = {edge: (pos - neg) / (2 * vid) for edge, (pos, neg) in skews.items()}
    if gains[8] <= 0:
        raise BenchError("the pair's skew does not follow its input")
    offset = (skews[8][0] + skews[8][1]) / 2 / gains[8]
    return Blocks(caps_p=caps["p"], caps_n=caps["n"], noise_mv=need(values, "input_mv"),
                  offset_mv=offset,
                  gain4_ps_per_mv=gains[4], gain8_ps_per_mv=gains[8],
                  delta_ps=need(values, "delta_ps"), temp_c=temp_c, vref=vref)


def run_blocks(folder, header, netlist, temp_c, vref):
    values = {}
    for name, deck in DECKS.items():
        values.update(simulate(folder, name, deck, header, netlist))
    return blocks_from_runs(values, temp_c, vref)


def measuring_header(header, folder, vdd=MEASURE_VDD, temp=MEASURE_TEMP):
    """A copy of the sign-off's header at the calibration's supply and temperature."""
    text = Path(header).read_text()
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text,
                             flags=re.M)
    if temps != 1 or supplies != 1:
        raise BenchError("the header has no single .temp or .param vdd line")
    path = Path(folder) / "measuring_header.spice"
    path.write_text(text)
    return path


def generator(corner, seed, drift=False):
    seed_number = int(seed) if seed not in (None, "") else 0
    if corner not in CORNER_INDEX:
        raise BenchError(f"unknown corner {corner!r}")
    return np.random.default_rng([seed_number, CORNER_INDEX[corner], int(drift)])


def children_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# ------------------------------------------------------------------ bench
def block_lines(blocks, prefix=""):
    return [
        f"{prefix}noise_mv = {blocks.noise_mv:g}",
        f"{prefix}offset_mv = {blocks.offset_mv:g}",
        f"{prefix}gain8_ps_per_mv = {blocks.gain8_ps_per_mv:g}",
        f"{prefix}delta_ps = {blocks.delta_ps:g}",
        f"{prefix}counts_per_lsb_32 = {blocks.counts_per_lsb(32):g}",
        f"{prefix}cap_sum_p_pf = {sum(blocks.caps_p) * 1e12:g}",
        f"{prefix}cap_sum_n_pf = {sum(blocks.caps_n) * 1e12:g}",
        f"{prefix}ktc_lsb = {blocks.ktc_lsb():g}",
    ]


def write_spectrum(folder, calibrated, uncalibrated):
    cal = spectrum_dbfs(calibrated)
    uncal = spectrum_dbfs(uncalibrated)
    rate = 500e3
    rows = ["bin,frequency_hz,calibrated_dbfs,uncalibrated_dbfs"]
    rows += [f"{k},{k * rate / SAMPLES:.1f},{cal[k]:.2f},{uncal[k]:.2f}" for k in range(1, len(cal))]
    (Path(folder) / "spectrum.csv").write_text("\n".join(rows) + "\n")


def write_linearity(folder, codes, dnl, inl):
    rows = ["code,dnl_lsb,inl_lsb"]
    rows += [f"{c},{d:.4f},{i:.4f}" for c, d, i in zip(codes, dnl, inl)]
    (Path(folder) / "linearity.csv").write_text("\n".join(rows) + "\n")


def bench_model(folder, header, netlist, corner, seed, temp_c, vref):
    blocks = run_blocks(folder, header, netlist, temp_c, vref)
    result, record, calibrated, uncalibrated = figures(blocks, generator(corner, seed))
    codes, dnl, inl = linearity(blocks, record.code_weights())
    write_spectrum(folder, calibrated, uncalibrated)
    write_linearity(folder, codes, dnl, inl)
    lines = [f"{name} = {value:g}" for name, value in result.items()]
    lines += [f"dnl_max_lsb = {worst(dnl):g}", f"inl_max_lsb = {worst(inl):g}"]
    lines += block_lines(blocks)
    return lines


def bench_drift(folder, header, netlist, corner, seed, temp_c, vref):
    cold = Path(folder) / "measuring"
    cold.mkdir(parents=True, exist_ok=True)
    measuring = run_blocks(cold, measuring_header(header, folder), netlist, MEASURE_TEMP, vref)
    converting = run_blocks(folder, header, netlist, temp_c, vref)
    result, record, _, _ = figures(converting, generator(corner, seed, drift=True),
                                   calibration_blocks=measuring)
    lines = [f"enob_bits = {result['enob_cal_bits']:g}",
             f"enob_uncal_bits = {result['enob_uncal_bits']:g}",
             f"cal_error = {result['cal_error']}",
             f"laps = {result['laps']}"]
    lines += block_lines(measuring, "measuring_")
    lines += block_lines(converting)
    return lines


def command_bench(name, bench, *extra):
    """Runs a bench with the sign-off's settings and prints its figures; the exit code."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print(f"{name}: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 1
    try:
        lines = bench(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", ""),
                      os.environ.get("SIGNOFF_SEED", ""), float(os.environ["SIGNOFF_TEMP"]),
                      float(os.environ.get("SIGNOFF_VREF", "0.9")), *extra)
    except (BenchError, ModelError, KeyError, ValueError) as problem:
        print(f"{name} bench failed: {problem}", file=sys.stderr)
        return 1
    lines.append(f"cpu_minutes = {children_cpu_minutes():.2f}")
    print("\n".join(lines))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    mode = argv[0] if argv else "model"
    benches = {"model": bench_model, "drift": bench_drift}
    if mode not in benches:
        print(f"model: unknown bench {mode!r}, expected one of {sorted(benches)}", file=sys.stderr)
        return 2
    return command_bench(mode, benches[mode])


if __name__ == "__main__":
    sys.exit(main())
