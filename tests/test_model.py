# ==============================================================================
# test_model.py                  converter model against known answers
# ==============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from madtdc import calibration, model
from madtdc.conversion import BenchError, worst

UNIT = 2.35e-15
IDEAL_ENOB = 10 - 1 / 6.02  # 10 bits at -1 dBFS


def blocks_with_c10(extra_units, **changes):
    """Design array with C10 larger by extra_units on both sides."""
    caps = [UNIT * weight for weight in calibration.DESIGN_WEIGHTS]
    caps[10] += UNIT * extra_units
    base = model.ideal_blocks()
    return replace(base, caps_p=tuple(caps), caps_n=tuple(caps), **changes)


def noiseless_enob(blocks, code_weights):
    return model.enob_bits(model.sndr_db(model.convert(model.sine_input(), blocks, code_weights)))


def square_wave_estimate(extra_units):
    """ENOB with C10 off by d units: quantisation plus the harmonics of d sign(vin).

    The code is g (vin - q) - d s10 with g = (512 + d) / 512. The square wave
    d s10 puts 4 d / pi into the fundamental and d^2 (1 - 8 / pi^2) elsewhere.
    """
    d = extra_units
    gain = (512 + d) / 512
    amplitude = gain * 512 * 10 ** (-1 / 20) - 4 * d / math.pi
    noise = gain ** 2 / 12 + d ** 2 * (1 - 8 / math.pi ** 2)
    return model.enob_bits(10 * math.log10(amplitude ** 2 / 2 / noise))


# ------------------------------------------------------------------ known answers
def test_ideal_weights_give_ideal_enob():
    enob = noiseless_enob(model.ideal_blocks(), calibration.DESIGN_WEIGHTS)
    assert enob == pytest.approx(IDEAL_ENOB, abs=0.05)


@pytest.mark.parametrize("extra_units", [1.0, 2.0, -2.0])
def test_single_weight_error_matches_estimate(extra_units):
    enob = noiseless_enob(blocks_with_c10(extra_units), calibration.DESIGN_WEIGHTS)
    assert enob == pytest.approx(square_wave_estimate(extra_units), abs=0.1)


def test_calibration_recovers_weight_error():
    blocks = blocks_with_c10(2.0)
    record = model.calibrate(blocks, np.random.default_rng(3))
    assert not record.failed
    assert np.abs(np.array(record.result.scaled) - blocks.weights()).max() < 0.01
    exact = noiseless_enob(blocks, blocks.weights())
    assert noiseless_enob(blocks, record.code_weights()) == pytest.approx(exact, abs=0.02)
    assert noiseless_enob(blocks, calibration.DESIGN_WEIGHTS) < exact - 1


@pytest.mark.parametrize("extra_units", [2.0, -2.0])
def test_residue_of_c10_has_the_sign_of_its_error(extra_units):
    _, _, residues = model.measurement_steps(blocks_with_c10(extra_units).weights())
    assert math.copysign(1, residues[10]) == math.copysign(1, extra_units)
    assert abs(residues[10]) == pytest.approx(2 * 512 / (512 + extra_units), rel=1e-3)
    assert all(abs(residues[bit]) < 0.05 for bit in range(1, 10))


def test_references_are_one_and_two_c0():
    ref1, ref2, _ = model.measurement_steps(model.ideal_blocks().weights())
    assert (ref1, ref2) == pytest.approx((1.0, 2.0))


# ------------------------------------------------------------------ block figures
def test_ktc_of_both_plates_of_both_sides():
    blocks = replace(model.ideal_blocks(), temp_c=27.0)
    volts = math.sqrt(4 * 1.380649e-23 * 300.15 / blocks.side_capacitance())
    assert blocks.ktc_lsb() == pytest.approx(1e3 * volts / (900 / 512), rel=1e-6)
    assert 0.06 < blocks.ktc_lsb() < 0.075


def test_counts_and_noise_follow_the_laps():
    blocks = model.ideal_blocks()
    assert blocks.gain_ps_per_mv(32) == pytest.approx(240 + 24 * (240 - 90) / 4)
    assert blocks.counts_per_lsb(32) == pytest.approx(1140 * (900 / 512) / 60)
    assert blocks.noise_lsb(32) == pytest.approx(blocks.noise_lsb(8) / 2)


def test_overflow_fails_the_calibration_and_keeps_design_weights():
    blocks = replace(model.ideal_blocks(), offset_mv=25.0)
    record = model.calibrate(blocks, np.random.default_rng(1))
    assert record.failed
    assert list(record.code_weights()) == list(calibration.DESIGN_WEIGHTS)


def test_offset_moves_the_code_not_the_enob():
    shifted = replace(model.ideal_blocks(), offset_mv=3.0)
    assert noiseless_enob(shifted, calibration.DESIGN_WEIGHTS) == pytest.approx(IDEAL_ENOB, abs=0.05)
    zero = model.convert([0.2], model.ideal_blocks(), calibration.DESIGN_WEIGHTS)[0]
    moved = model.convert([0.2], shifted, calibration.DESIGN_WEIGHTS)[0]
    assert moved > zero


@pytest.mark.parametrize("values", [[-0.5, 0.3], [0.3, -0.5]])
def test_worst_in_both_orders(values):
    assert worst(values) == 0.5


def test_comparator_noise_costs_enob():
    quiet = model.ideal_blocks()
    loud = replace(quiet, noise_mv=1.0)
    rng = np.random.default_rng(5)
    codes = model.convert(model.sine_input(), loud, calibration.DESIGN_WEIGHTS, rng)
    enob = model.enob_bits(model.sndr_db(codes))
    # 1 mV entering once, with quantisation and kT/C. The redundancy of the
    # upper decisions takes part of the noise out, so the model may do up to
    # 0.2 bits better; half or twice the noise lies outside either bound.
    total = math.sqrt((900 / 512) ** 2 / 12 + 1.0 + (quiet.ktc_lsb() * 900 / 512) ** 2)
    expected = model.enob_bits(20 * math.log10(0.9e3 * 10 ** (-1 / 20) / math.sqrt(2) / total))
    assert expected - 0.05 < enob < expected + 0.2


# ------------------------------------------------------------------ garbled inputs
def printed(**changes):
    values = {f"cap_{side}{bit}_ff": 2.35 * weight for side in "pn"
              for bit, weight in enumerate(calibration.DESIGN_WEIGHTS)}
    values.update({"vid_mv": 2.0, "skew4_pos_ps": 180.0, "skew4_neg_ps": -180.0,
                   "skew8_pos_ps": 480.0, "skew8_neg_ps": -480.0,
                   "input_mv": 0.12, "delta_ps": 60.0})
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_printed_figures_give_blocks():
    blocks = model.blocks_from_runs(printed(), 27.0, 0.9)
    assert blocks.gain8_ps_per_mv == pytest.approx(240.0)
    assert blocks.offset_mv == pytest.approx(0.0)
    assert blocks.noise_mv == pytest.approx(0.12)


def test_skew_at_zero_gives_offset_with_its_sign():
    blocks = model.blocks_from_runs(printed(skew8_pos_ps=600.0, skew8_neg_ps=-360.0), 27.0, 0.9)
    assert blocks.offset_mv == pytest.approx(0.5)
    blocks = model.blocks_from_runs(printed(skew8_pos_ps=360.0, skew8_neg_ps=-600.0), 27.0, 0.9)
    assert blocks.offset_mv == pytest.approx(-0.5)


@pytest.mark.parametrize("changes", [
    {"cap_p10_ff": None},
    {"delta_ps": None},
    {"input_mv": None},
    {"skew8_pos_ps": -480.0, "skew8_neg_ps": 480.0},
])
def test_missing_or_reversed_figure_fails(changes):
    with pytest.raises(BenchError):
        model.blocks_from_runs(printed(**changes), 27.0, 0.9)


@pytest.mark.parametrize("changes", [
    {"cap_n3_ff": -1.0},
    {"cap_n3_ff": float("nan")},
    {"delta_ps": 0.0},
    {"input_mv": 0.0},
    {"skew4_pos_ps": 500.0, "skew4_neg_ps": -500.0},
])
def test_garbled_figure_fails(changes):
    with pytest.raises(model.ModelError):
        model.blocks_from_runs(printed(**changes), 27.0, 0.9)


def test_short_record_fails():
    with pytest.raises(model.ModelError):
        model.sndr_db(np.zeros(100))


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.32\n")
    with pytest.raises(BenchError):
        model.measuring_header(header, tmp_path)


def test_measuring_header_sets_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* fast\n.temp 105\n.param vdd=1.32\n.param vref=0.9\n")
    text = model.measuring_header(header, tmp_path).read_text()
    assert ".temp -40\n" in text and ".param vdd=1.08\n" in text and ".param vref=0.9" in text


# ------------------------------------------------------------------ linearity
def test_ideal_ramp_has_no_dnl():
    codes, dnl, inl = model.linearity(model.ideal_blocks(), calibration.DESIGN_WEIGHTS)
    assert len(codes) > 1000
    assert worst(dnl) < 0.02 and worst(inl) < 0.02


@pytest.mark.parametrize("extra_units", [2.0, -2.0])
def test_c10_error_folds_codes_at_mid_scale(extra_units):
    """code = g vin - d s10: 2 |d| codes near mid-scale appear twice or never."""
    codes, dnl, inl = model.linearity(blocks_with_c10(extra_units), calibration.DESIGN_WEIGHTS)
    folded = codes[np.abs(dnl) > 0.5]
    assert len(folded) == pytest.approx(2 * abs(extra_units), abs=0.5)
    assert np.all(np.abs(folded - 512) <= 3)
    assert np.all(np.sign(dnl[np.abs(dnl) > 0.5]) == math.copysign(1, extra_units))
    assert worst(inl) == pytest.approx(abs(extra_units), abs=0.1)


def test_fractional_bits_keep_enob_at_half_a_millivolt():
    """Comparator noise of 0.5 mV: dout[11:0] holds 9 bits, its rounded 10-bit code less."""
    caps = [UNIT * weight for weight in calibration.DESIGN_WEIGHTS]
    caps[10] += 1.3 * UNIT
    caps[9] -= 0.7 * UNIT
    blocks = replace(model.ideal_blocks(), caps_p=tuple(caps), caps_n=tuple(caps), noise_mv=0.5)
    rng = np.random.default_rng(11)
    record = model.calibrate(blocks, rng)
    codes = model.convert(model.sine_input(), blocks, record.code_weights(), rng)
    full = model.enob_bits(model.sndr_db(codes))
    rounded = model.enob_bits(model.sndr_db(model.code_10bit(codes)))
    assert full >= 9.0
    assert rounded < full - 0.02


# ------------------------------------------------------------------ command
def signoff_settings(monkeypatch, tmp_path, temp="27"):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"),
                        ("SIGNOFF_NETLIST", tmp_path / "n"), ("SIGNOFF_TEMP", temp),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_SEED", "3")):
        monkeypatch.setenv(name, str(value))


def test_command_prints_figures(monkeypatch, tmp_path, capsys):
    signoff_settings(monkeypatch, tmp_path)
    code = model.command_bench("model", lambda *arguments: [f"seed_seen = {arguments[4]}"])
    assert code == 0 and "seed_seen = 3" in capsys.readouterr().out


def test_command_without_settings_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.command_bench("model", lambda *arguments: []) == 1


def test_command_with_garbled_temperature_fails(monkeypatch, tmp_path):
    signoff_settings(monkeypatch, tmp_path, temp="warm")
    assert model.command_bench("model", lambda *arguments: []) == 1


def test_failed_block_run_fails_the_command(monkeypatch, tmp_path):
    signoff_settings(monkeypatch, tmp_path)

    def failing(*arguments):
        raise BenchError("ngspice failed in noise")

    assert model.command_bench("model", failing) == 1
