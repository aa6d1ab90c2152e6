# ==============================================================================
# test_conversion.py             conversion figures from bench output
# ==============================================================================

import math

import pytest

from madtdc.conversion import (BenchError, code_error_lsb, decide_clocks,
                               decisions, dout_code, figures, ideal_dout,
                               read_values, settled_value, worst)

VREF = 0.9
VDD = 1.2
QUARTER_LSB = VREF / 512 / 4
STEP = 4e-9
TAU = 3e-9


def settling(final, amplitude, tau=TAU, times=(0, STEP, 2 * STEP, 2 * STEP + 0.5e-9)):
    return [final + amplitude * math.exp(-time / tau) for time in times]


def bench_text(dout, vid=0.55, late=(), unsettled=(), kicks=None, idd=30.0, skip=()):
    kicks = kicks or {}
    lines = [f"vdd_value = {VDD}", f"vid_value = {vid}", f"idd_core_ua = {idd}",
             f"settle_step = {STEP}"]
    for index in range(1, 12):
        done = 0.0 if index in late else VDD
        amplitude = 0.020 if index in unsettled else 0.001
        first, second, third, at_act = settling(0.010, amplitude)
        top_end = at_act + kicks.get(index, 1e-5)
        lines += [f"decision{index}_done = {done}", f"decision{index}_lead = 0",
                  f"decision{index}_act = 1e-6",
                  f"decision{index}_settle1 = {first}",
                  f"decision{index}_settle2 = {second}",
                  f"decision{index}_settle3 = {third}",
                  f"decision{index}_top_act = {at_act}",
                  f"decision{index}_top_end = {top_end}"]
    for bit in range(12):
        lines.append(f"dout_bit{bit} = {VDD if dout >> bit & 1 else 0.0}")
    return "\n".join(line for line in lines if line.split(" =")[0] not in skip)


@pytest.fixture
def power_report(tmp_path):
    path = tmp_path / "controller.txt"
    path.write_text("controller_ua = 12.5\n")
    return path


# ------------------------------------------------------------------ ideal codes
@pytest.mark.parametrize("vid, dout", [(0.55, 3298), (-0.7, 454), (0.0012, 2050)])
def test_ideal_code_worked_by_hand(vid, dout):
    assert ideal_dout(vid, VREF) == dout


def test_ideal_code_follows_sign_and_scale():
    assert ideal_dout(-0.55, VREF) == 4096 - ideal_dout(0.55, VREF)
    assert ideal_dout(0.55, 2 * VREF) != ideal_dout(0.55, VREF)
    assert abs(ideal_dout(0.55, 2 * VREF) / 4 - (512 + 0.55 * 512 / 1.8)) <= 0.5


def test_code_error_in_lsb():
    assert code_error_lsb(3298 + 8, 0.55, VREF) == 2.0
    assert code_error_lsb(3298 - 6, 0.55, VREF) == -1.5


# ------------------------------------------------------------------ settled value
@pytest.mark.parametrize("final, amplitude", [(0.0123, 0.004), (0.0123, -0.004),
                                              (-0.25, 0.3), (-0.25, -0.3)])
def test_exponential_extrapolated_to_its_final_value(final, amplitude):
    samples = settling(final, amplitude)[:3]
    value, tau = settled_value(samples, STEP, QUARTER_LSB / 16)
    assert value == pytest.approx(final, abs=1e-9)
    assert tau == pytest.approx(TAU, rel=1e-6)


def test_slower_exponential_gives_its_own_time_constant():
    samples = settling(0.0123, 0.004, tau=2 * TAU)[:3]
    value, tau = settled_value(samples, STEP, QUARTER_LSB / 16)
    assert value == pytest.approx(0.0123, abs=1e-9)
    assert tau == pytest.approx(2 * TAU, rel=1e-6)


def test_last_sample_is_not_the_final_value():
    samples = settling(0.0123, 0.004)[:3]
    value, _ = settled_value(samples, STEP, QUARTER_LSB / 16)
    assert abs(samples[-1] - 0.0123) > 1e-5
    assert abs(value - samples[-1]) > 1e-5


def test_quiet_samples_are_settled_at_the_last():
    value, tau = settled_value([0.01, 0.01 + 2e-6, 0.01 - 1e-6], STEP, QUARTER_LSB / 16)
    assert (value, tau) == (0.01 - 1e-6, 0.0)


def test_decay_below_the_printed_resolution_is_settled_at_the_last():
    # decision 2 of the conversion at ff, 1.08 V, -40 C: 68 uV, then nothing
    value, tau = settled_value([-0.109586, -0.109654, -0.109654], STEP, QUARTER_LSB / 16)
    assert (value, tau) == (-0.109654, 0.0)


@pytest.mark.parametrize("samples", [[0.010, 0.011, 0.013], [0.010, 0.011, 0.009],
                                     [0.010, 0.010, 0.012]])
def test_growing_or_ringing_samples_have_no_final_value(samples):
    assert settled_value(samples, STEP, QUARTER_LSB / 16) == (None, None)


@pytest.mark.parametrize("samples, step", [([0.01, 0.01], STEP), ([0.01] * 3, 0.0),
                                           ([0.01] * 3, -STEP)])
def test_malformed_settling_record_fails(samples, step):
    with pytest.raises(BenchError):
        settled_value(samples, step, QUARTER_LSB / 16)


# ------------------------------------------------------------------ bench output
def test_figures_from_clean_run(power_report):
    result = figures(bench_text(3302), VREF, power_report)
    assert result["code_error_lsb"] == 1.0
    assert result["decide_clocks"] == 11
    assert result["idd_ua"] == pytest.approx(42.5)
    assert result["idd_controller_ua"] == 12.5
    assert result["settle_error_mv"] < 1e3 * QUARTER_LSB


def test_kickback_after_act_is_not_unsettled(power_report):
    result = figures(bench_text(3298, kicks={1: 0.0074, 2: -0.0015}), VREF, power_report)
    assert result["decide_clocks"] == 11
    assert result["kickback_mv_1"] == pytest.approx(7.4)
    assert result["kickback_mv_2"] == pytest.approx(-1.5)


@pytest.mark.parametrize("kicks", [{1: 0.0015, 2: -0.0074}, {1: -0.0074, 2: 0.0015}])
def test_worst_kickback_in_either_order(power_report, kicks):
    result = figures(bench_text(3298, kicks=kicks), VREF, power_report)
    assert result["kickback_mv"] == pytest.approx(7.4)


def test_worst_is_a_magnitude():
    assert worst([1.5, -7.4]) == worst([-7.4, 1.5]) == 7.4


def test_late_decision_is_not_counted(power_report):
    result = figures(bench_text(3298, late=(7,)), VREF, power_report)
    assert result["decide_clocks"] == 16
    assert result["late_decisions"] == 1


def test_unsettled_top_plate_is_not_counted():
    values = read_values(bench_text(3298, unsettled=(2, 9)))
    assert decide_clocks(values, VDD, VREF) == (16, 0, 2)
    found = decisions(values, VDD, VREF)
    assert abs(found[1]["settle_error"]) > QUARTER_LSB
    assert abs(found[0]["settle_error"]) < QUARTER_LSB


def test_non_settling_decision_is_not_counted():
    text = bench_text(3298).replace("decision5_settle3 = ", "decision5_settle3 = 1")
    assert decide_clocks(read_values(text), VDD, VREF) == (16, 0, 1)


def test_bit_order():
    assert dout_code(read_values(bench_text(0b100000000001)), VDD) == 2049


def test_middle_level_bit_fails():
    text = bench_text(3298).replace("dout_bit1 = 1.2", "dout_bit1 = 0.6")
    with pytest.raises(BenchError):
        dout_code(read_values(text), VDD)


@pytest.mark.parametrize("line", ["decision4_done", "decision3_settle2",
                                  "decision11_top_end", "settle_step"])
def test_missing_line_fails(power_report, line):
    with pytest.raises(BenchError):
        figures(bench_text(3298, skip=(line,)), VREF, power_report)


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(BenchError):
        figures(bench_text(3298), VREF, tmp_path / "absent.txt")


def test_garbled_number_fails():
    with pytest.raises(BenchError):
        read_values("vid_value = 1.2.3e4")


def test_not_measured_value_fails(power_report):
    text = bench_text(3298).replace("decision6_top_act = ", "decision6_top_act = \n#")
    with pytest.raises(BenchError):
        figures(text, VREF, power_report)
