# ==============================================================================
# test_conversion.py             conversion figures from bench output
# ==============================================================================

import pytest

from madtdc.conversion import (BenchError, code_error_lsb, decide_clocks,
                               dout_code, figures, ideal_dout, read_values)

VREF = 0.9
VDD = 1.2


def bench_text(dout, vid=0.55, late=(), unsettled=(), idd=30.0, skip=()):
    lines = [f"vdd_value = {VDD}", f"vid_value = {vid}", f"idd_core_ua = {idd}"]
    for index in range(1, 12):
        done = 0.0 if index in late else VDD
        final = 0.010
        top = final + (0.001 if index in unsettled else 0.0001)
        lines += [f"decision{index}_done = {done}", f"decision{index}_lead = 0",
                  f"decision{index}_act = 1e-6", f"decision{index}_top_act = {top}",
                  f"decision{index}_top_final = {final}"]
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


# ------------------------------------------------------------------ bench output
def test_figures_from_clean_run(power_report):
    result = figures(bench_text(3302), VREF, power_report)
    assert result["code_error_lsb"] == 1.0
    assert result["decide_clocks"] == 11
    assert result["idd_ua"] == pytest.approx(42.5)
    assert result["idd_controller_ua"] == 12.5


def test_late_decision_is_not_counted(power_report):
    result = figures(bench_text(3298, late=(7,)), VREF, power_report)
    assert result["decide_clocks"] == 16
    assert result["late_decisions"] == 1


def test_unsettled_top_plate_is_not_counted():
    values = read_values(bench_text(3298, unsettled=(2, 9)))
    assert decide_clocks(values, VDD, VREF) == (16, 0, 2)


def test_bit_order():
    assert dout_code(read_values(bench_text(0b100000000001)), VDD) == 2049


def test_middle_level_bit_fails():
    text = bench_text(3298).replace("dout_bit1 = 1.2", "dout_bit1 = 0.6")
    with pytest.raises(BenchError):
        dout_code(read_values(text), VDD)


def test_missing_line_fails(power_report):
    with pytest.raises(BenchError):
        figures(bench_text(3298, skip=("decision4_done",)), VREF, power_report)


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(BenchError):
        figures(bench_text(3298), VREF, tmp_path / "absent.txt")


def test_garbled_number_fails():
    with pytest.raises(BenchError):
        read_values("vid_value = 1.2.3e4")
