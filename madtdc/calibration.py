# ==============================================================================
# calibration.py                 capacitor weights from TDC counts
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping, Sequence

# ------------------------------------------------------------------ constants

# C0 to C10, in units
DESIGN_WEIGHTS = (1, 1, 2, 3, 6, 11, 20, 36, 64, 128, 240)
FULL_SCALE = 512
COUNT_LIMIT = 255


class GarbledCounts(ValueError):
    """The TDC record cannot give a calibration."""


# ------------------------------------------------------------------ readings

@dataclass(frozen=True)
class Reading:
    """One polarity: which line finished first and the TDC count."""

    line1_leads: bool
    count: int
    overflow: bool = False

    @property
    def sign(self) -> int:
        return 1 if self.line1_leads else -1


Pair = Sequence[Reading]


def check_pair(pair: Pair) -> tuple[Reading, Reading]:
    if pair is None or len(pair) != 2 or any(r is None for r in pair):
        raise GarbledCounts(f"a measurement needs both polarities, got {pair!r}")
    for reading in pair:
        if reading.overflow:
            raise GarbledCounts(f"TDC overflow in {reading!r}")
        if reading.count < 0:
            raise GarbledCounts(f"negative count in {reading!r}")
        if reading.count > COUNT_LIMIT:
            raise GarbledCounts(f"count above {COUNT_LIMIT} in {reading!r}")
    return pair[0], pair[1]


def balance(pair: Pair) -> int:
    """a = (s1 - s2) / 2, the weight of c0 in a raw pair."""
    first, second = check_pair(pair)
    return (first.sign - second.sign) // 2


def combine(pair: Pair, zero_count: float = 0.0) -> float:
    """N = (s1 (c1 - c0) - s2 (c2 - c0)) / 2, in counts.

    A tie reads as a count of c0, so its sign drops out.
    """
    first, second = check_pair(pair)
    return (first.sign * (first.count - zero_count)
            - second.sign * (second.count - zero_count)) / 2


# ------------------------------------------------------------------ references

def zero_count(first_references: Sequence[Pair],
               second_references: Sequence[Pair]) -> float:
    """TDC zero count c0 = sum(sign(d) n) / sum(|d|) over the repeats.

    A repeat gives n = 2 N1raw - N2raw = d c0 with d = 2 a1 - a2, which
    lies in -3 to 3. Summing sign(d) n over the summed |d| weights each
    repeat by |d| and needs no division a repeat, and it is the mean of
    n / d when every |d| is 1. Repeats are paired in order. A repeat with
    d = 0 says nothing about c0 and is skipped, because c0 then cancels.
    With no usable repeat c0 is taken as 0.
    """
    if len(first_references) != len(second_references):
        raise GarbledCounts("the two references have different repeat counts")

    numerator = 0.0
    denominator = 0
    for pair1, pair2 in zip(first_references, second_references):
        d = 2 * balance(pair1) - balance(pair2)
        n = 2 * combine(pair1) - combine(pair2)
        if d != 0:
            numerator += n if d > 0 else -n
            denominator += abs(d)

    if denominator == 0:
        return 0.0
    return numerator / denominator


def gain_offset(n1: float, n2: float) -> tuple[float, float]:
    """k = 1 / (N2 - N1) in LSB a count and b = (N2 - 2 N1) / (N2 - N1)."""
    span = n2 - n1
    if span <= 0:
        raise GarbledCounts(f"2 LSB reference ({n2}) not above 1 LSB reference ({n1})")
    return 1 / span, (n2 - 2 * n1) / span


# ------------------------------------------------------------------ weights

def residue_codes(weights: Sequence[int] = DESIGN_WEIGHTS) -> list[tuple[int, ...]]:
    """Lower bits whose design weights add up to each bit, largest first."""
    codes: list[tuple[int, ...]] = [()]
    for bit in range(1, len(weights)):
        remaining = weights[bit]
        code = []
        for lower in range(bit - 1, -1, -1):
            if weights[lower] <= remaining:
                code.append(lower)
                remaining -= weights[lower]
        if remaining:
            raise ValueError(f"no code of lower weights for C{bit}")
        codes.append(tuple(code))
    return codes


def weights_from_residues(residues: Sequence[float]) -> list[float]:
    """W0 = 1 and W_k = sum of its code's weights + residue_k, k = 1..10."""
    codes = residue_codes()
    if len(residues) != len(codes) - 1:
        raise GarbledCounts(f"need {len(codes) - 1} residues, got {len(residues)}")

    weights = [1.0]
    for bit, residue in enumerate(residues, start=1):
        weights.append(sum(weights[lower] for lower in codes[bit]) + residue)
    return weights


def scale(weights: Sequence[float], total: float = FULL_SCALE) -> list[float]:
    """Weights scaled to the given sum."""
    weight_sum = sum(weights)
    if weight_sum <= 0:
        raise GarbledCounts("weights do not add up to a positive sum")
    return [total * weight / weight_sum for weight in weights]


# ------------------------------------------------------------------ calibration

@dataclass(frozen=True)
class Calibration:
    zero_count: float
    gain: float
    offset: float
    residues: tuple[float, ...]
    weights: tuple[float, ...]
    scaled: tuple[float, ...]


def mean_count(pairs: Sequence[Pair], c0: float) -> float:
    if not pairs:
        raise GarbledCounts("a measurement has no repeats")
    return sum(combine(pair, c0) for pair in pairs) / len(pairs)


def calibrate(first_references: Sequence[Pair],
              second_references: Sequence[Pair],
              residues: Mapping[int, Sequence[Pair]]) -> Calibration:
    """Weights of C0 to C10 from the references and the residues of C1 to C10."""
    c0 = zero_count(first_references, second_references)
    n1 = mean_count(first_references, c0)
    n2 = mean_count(second_references, c0)
    gain, offset = gain_offset(n1, n2)

    missing = [bit for bit in range(1, len(DESIGN_WEIGHTS)) if bit not in residues]
    if missing:
        raise GarbledCounts(f"no residue measured for C{missing[0]}")
    residues_lsb = tuple(gain * mean_count(residues[bit], c0)
                         for bit in range(1, len(DESIGN_WEIGHTS)))

    weights = weights_from_residues(residues_lsb)
    return Calibration(zero_count=c0, gain=gain, offset=offset,
                       residues=residues_lsb, weights=tuple(weights),
                       scaled=tuple(scale(weights)))


# ------------------------------------------------------------------ measurement model

def tdc_reading(phase_lsb: float, counts_per_lsb: float, c0: int = 0) -> Reading:
    """Reading of a phase difference in LSB (positive when line 1 leads)."""
    return Reading(line1_leads=phase_lsb > 0,
                   count=int(round(abs(phase_lsb) * counts_per_lsb)) + c0)


def measure(step_lsb: float, offset_lsb: float, counts_per_lsb: float,
            c0: int = 0) -> tuple[Reading, Reading]:
    """Both polarities of a step: the second mirrors the step, not the offset."""
    return (tdc_reading(step_lsb + offset_lsb, counts_per_lsb, c0),
            tdc_reading(-step_lsb + offset_lsb, counts_per_lsb, c0))
