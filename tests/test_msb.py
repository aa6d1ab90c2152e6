# ==============================================================================
# test_msb.py                    msb figure from synthetic bench records
# ==============================================================================

import re

import pytest

from madtdc import calibration, msb
from madtdc.conversion import BenchError

VDD = 1.2
UNIT = 2.35e-15
TRUE_WEIGHTS = (1.0, 1.01, 1.98, 3.02, 6.05, 10.9, 20.1, 35.8, 64.3, 127.6, 242.0)


def record(weights=TRUE_WEIGHTS, offset_lsb=0.3, counts_per_lsb=16, c0=1,
           blind=False):
    """What the msb deck would print for these capacitor weights."""
    codes = calibration.residue_codes()
    steps = {"ref1": 1.0, "ref2": 2.0}
    for bit in range(1, msb.BITS):
        residue = weights[bit] - sum(weights[lower] for lower in codes[bit])
        steps[f"res{bit}"] = 0.0 if blind else residue / weights[0]
    values = {}
    for name, step in steps.items():
        first, second = calibration.measure(step, offset_lsb, counts_per_lsb, c0)
        for suffix, reading in (("first", first), ("second", second)):
            prefix = f"{name}_{suffix}"
            values[f"{prefix}_lead"] = VDD if reading.line1_leads else 0.0
            values[f"{prefix}_met"] = VDD
            values[f"{prefix}_ovf"] = 0.0
            for bit in range(8):
                values[f"{prefix}_count{bit}"] = VDD if reading.count >> bit & 1 else 0.0
    for side in "pn":
        for bit, weight in enumerate(weights):
            values[f"cap_{side}{bit}"] = weight * UNIT
    return values


def test_schedule_moves_c0_for_references_and_mirrors_polarities():
    first, second = msb.reference_pair(2)
    assert first.start_p[0] == "dn" and first.end_p[0] == "up"
    assert second.start_p[0] == "up" and second.end_p[0] == "dn"
    assert first.start_n[0] == "up" and first.end_n[0] == "dn"
    assert all(state == "mid" for state in first.end_p[1:])
    assert len(msb.schedule()) == 2 * (2 + 10)


def test_residue_of_c10_moves_its_code_the_other_way():
    first, _ = msb.residue_pair(10)
    assert first.end_p[10] == "up"
    assert [bit for bit in range(10) if first.end_p[bit] == "dn"] == [1, 5, 7, 8, 9]


def test_calibration_finds_extra_units_on_c10():
    error, result, _ = msb.weight_error(record(), msb.schedule(), VDD)
    assert abs(error) < 0.1
    assert result.scaled[10] == pytest.approx(512 * 242 / sum(TRUE_WEIGHTS), abs=0.1)


def test_blind_calibration_misses_by_the_extra_units():
    error, _, _ = msb.weight_error(record(blind=True), msb.schedule(), VDD)
    assert error < -0.9


@pytest.mark.parametrize("offset", [-1.5, 0.5, 1.5])
def test_offset_cancels_in_either_sign(offset):
    error, _, _ = msb.weight_error(record(offset_lsb=offset), msb.schedule(), VDD)
    assert abs(error) < 0.1


def test_capacitance_ratio_averages_sides():
    sides = {"p": [1.0] * 10 + [242.0], "n": [1.0] * 10 + [238.0]}
    expected = (512 * 242 / 252 + 512 * 238 / 248) / 2
    assert msb.capacitance_ratio(sides) == pytest.approx(expected)


def test_middle_level_fails():
    values = record()
    values["res4_first_count2"] = 0.6
    with pytest.raises(BenchError):
        msb.weight_error(values, msb.schedule(), VDD)


def test_missing_capacitance_fails():
    values = record()
    del values["cap_n3"]
    with pytest.raises(BenchError):
        msb.weight_error(values, msb.schedule(), VDD)


def test_uncaught_tdc_fails():
    values = record()
    values["ref2_second_met"] = 0.0
    with pytest.raises(BenchError):
        msb.weight_error(values, msb.schedule(), VDD)


def test_overflow_fails():
    values = record()
    values["res9_second_ovf"] = VDD
    with pytest.raises(calibration.GarbledCounts):
        msb.weight_error(values, msb.schedule(), VDD)


def test_extra_units_reach_the_c10_net():
    text = ".subckt cdac_side top vin\nxarray top bot10 cdac_array\n.ends cdac_side\n"
    patched = msb.cdac_side_with_extra_units(text)
    assert patched.count("top bot10 cap_cmim") == msb.EXTRA_C10_UNITS
    assert patched.rstrip().endswith(".ends cdac_side")


def test_controls_are_driven_inverted_through_the_buffer():
    assert msb.drive(1, VDD) == 0
    assert msb.drive(0, VDD) == VDD
    text = msb.pwl([(0, 1), (5.0, 0)], VDD, 0.5)
    assert text == "0 0 5n 0 5.5n 1.2"
    text = msb.pwl([(0, 0), (5.0, 1)], VDD, 0.5)
    assert text == "0 1.2 5n 1.2 5.5n 0"


def test_lap_search_stops_at_a_pair_of_forty():
    def pair(first, second):
        return calibration.Reading(*first), calibration.Reading(*second)

    # 16 counts a LSB with a zero count of 4 read as 20 on either side
    assert msb.lap_choice(*pair((True, 20), (False, 20)), 1)
    assert msb.lap_choice(*pair((True, 24), (False, 16)), 1)
    assert not msb.lap_choice(*pair((True, 24), (False, 15)), 1)
    assert not msb.lap_choice(*pair((True, 19), (False, 19)), 2)
    assert not msb.lap_choice(*pair((False, 16), (True, 24)), 1)
    assert not msb.lap_choice(*pair((True, 20), (True, 5)), 2)
    assert msb.lap_choice(*pair((True, 1), (False, 1)), msb.LAPS_LAST)


def test_repeat_difference_reads_both_runs():
    values = record()
    assert msb.repeat_difference({**values, **{k.replace("ref1_first", "repeat"): v
                                               for k, v in values.items()
                                               if k.startswith("ref1_first")}}, VDD) == 0
    values.update({k.replace("ref1_first", "repeat"): v for k, v in values.items()
                   if k.startswith("ref1_first")})
    values["repeat_count0"] = VDD - values["repeat_count0"]
    assert abs(msb.repeat_difference(values, VDD)) == 1


def test_measurement_deck_stops_after_met():
    first = msb.reference_pair(1)[0]
    text = msb.measurement_deck("h.spice", "n.spice", first, msb.Timing(), VDD, 0.9, 2)
    assert "stop when v(met) > 0.6" in text
    assert "stop when v(ovf) > 0.6" in text
    assert "delete 1 2" in text
    assert text.index("stop when v(met)") < text.index("stop when v(ovf)") < text.index("save ")
    assert "vlaps1 laps1_in 0 0" in text and "vlaps0 laps0_in 0 1.2" in text
    assert "vsupply vdd 0 1.2" in text
    assert "vtdsupply vdd_td 0 pwl(0 0 5n 1.2)" in text
    assert "vdd_td vss tdc_comparator" in text and "met ovf vdd_td vss vernier_tdc" in text


def test_capacitance_deck_holds_the_cdac_alone():
    text = msb.capacitance_deck("h.spice", "n.spice", VDD, 0.9)
    assert "xside_p topp" in text and "xtop topp topn" in text
    assert "xcomp " not in text and "xtdc " not in text and "vdd_td" not in text
    assert text.count("ac lin 1 1meg 1meg") == 2 * msb.BITS


def search_model(counts_at_16_laps, c0):
    """1 LSB pairs of a TDC whose counts a LSB double with each lap setting."""
    taken = []

    def measure(laps):
        taken.append(laps)
        x = counts_at_16_laps * 2 ** (laps - msb.LAPS_FIRST)
        return calibration.measure(1.0, 0.3, x, c0)

    return measure, taken


@pytest.mark.parametrize("counts", [2, 5, 9, 12, 14, 17, 25, 40])
@pytest.mark.parametrize("c0", [-2, 0, 4])
@pytest.mark.parametrize("start", [1, 2, 3])
def test_lap_search_from_any_start_matches_the_controller(counts, c0, start):
    measure, _ = search_model(counts, c0)
    expected, _ = msb.lap_search(measure, msb.LAPS_FIRST)
    measure, _ = search_model(counts, c0)
    assert msb.lap_search(measure, start)[0] == expected


def test_lap_search_takes_one_pair_at_the_expected_setting():
    measure, taken = search_model(12, 2)
    assert msb.lap_search(measure, 2)[0] == 2
    assert taken == [2]
    measure, taken = search_model(12, 2)
    assert msb.lap_search(measure, 1)[0] == 2
    assert taken == [1, 2]


def test_lap_search_goes_down_from_a_large_pair():
    measure, taken = search_model(25, 2)
    assert msb.lap_search(measure, 2)[0] == 1
    assert taken == [2, 1]
    measure, taken = search_model(5, 2)
    assert msb.lap_search(measure, 2)[0] == 3
    assert taken == [2, 3]


def test_fewer_laps_bound():
    def pair(first, second):
        return calibration.Reading(True, first), calibration.Reading(False, second)

    assert msb.fewer_laps_fail(*pair(35, 36))
    assert not msb.fewer_laps_fail(*pair(36, 36))
    assert not msb.fewer_laps_fail(*pair(60, 20))


def fake_simulator(runs):
    """Stands in for ngspice: prints what record() gives at the deck's laps."""

    def simulate(folder, name, text):
        runs.append(name)
        if name == "capacitance":
            return {key: value for key, value in record().items() if key.startswith("cap_")}
        laps = int(re.search(r"laps setting (\d)", text).group(1))
        values = record(counts_per_lsb=12 * 2 ** (laps - msb.LAPS_FIRST), c0=2)
        measurement = re.search(r"^\* msb (\S+),", text, re.M).group(1)
        prefix = f"{measurement}_"
        return {key[len(prefix):]: value for key, value in values.items() if key.startswith(prefix)}

    return simulate


def test_calibration_takes_24_measurements_at_the_expected_laps(monkeypatch):
    runs = []
    monkeypatch.setattr(msb, "simulate", fake_simulator(runs))
    values, laps, measurements = msb.calibrate_on_transistors(
        "unused", "h.spice", "n.spice", VDD, 0.9, msb.Timing(), start=2)
    assert laps == 2
    assert len(runs) == 25 and "capacitance" in runs and "laps1_ref1_first" not in runs
    error, _, _ = msb.weight_error(values, measurements, VDD)
    assert abs(error) < 0.1


def test_repeat_mode_runs_the_search_and_ref1_first_again(monkeypatch):
    runs = []
    monkeypatch.setattr(msb, "simulate", fake_simulator(runs))
    values, laps, _ = msb.calibrate_on_transistors(
        "unused", "h.spice", "n.spice", VDD, 0.9, msb.Timing(), start=1, repeat_only=True)
    assert laps == 2
    assert runs == ["laps1_ref1_first", "laps1_ref1_second", "laps2_ref1_first",
                    "laps2_ref1_second", "repeat_ref1_first"]
    assert msb.repeat_difference(values, VDD) == 0
