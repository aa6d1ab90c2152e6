# ==============================================================================
# test_datasheet_plots.py        parsing of the datasheet plot inputs
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

COMPARATOR_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tact                =  1.205044e-08
tdone               =  6.078699e-08
polarity_ok = 1
decision_ns = 48.757
vid_pos_mv = 0.8995
vid_neg_mv = -0.9009
cdac_transfer = 0.871
"""

TDC_PART_LOG = """\
tdc_part = 1
t2_ns = 3.114
delta_ps = 53.6
phase_ns_0 = 0
count_0 = 2
met_0 = 1
ovf_0 = 0
phase_ns_6 = 3.1676
count_6 = 61
met_6 = 1
ovf_6 = 0
ideal_6 = 61.3
phase_ns_8 = 49.82
count_8 = 0
met_8 = 0
ovf_8 = 1
own_delta_ps = 53.7
zero_count = 2
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------ logs
def test_known_log_gives_known_figures(tmp_path):
    log = plots.read_log(write(tmp_path, "run.log", COMPARATOR_LOG))
    assert log["decision_ns"] == 48.757
    assert log["vid_neg_mv"] == -0.9009
    assert log["tdone"] == pytest.approx(6.078699e-08)
    assert "TEMP" not in log


def test_garbled_figure_fails_when_asked_for(tmp_path):
    text = COMPARATOR_LOG.replace("decision_ns = 48.757", "decision_ns = 48.7.57")
    log = plots.read_log(write(tmp_path, "run.log", text))
    assert log["polarity_ok"] == 1
    with pytest.raises(plots.InputError, match="garbled .*run.log:5"):
        log["decision_ns"]


def test_non_finite_figure_is_garbled(tmp_path):
    log = plots.read_log(write(tmp_path, "command.log", "enob_cal_bits = nan\n"))
    with pytest.raises(plots.InputError, match="garbled"):
        log["enob_cal_bits"]


def test_absent_figure_fails(tmp_path):
    log = plots.read_log(write(tmp_path, "command.log", "enob_cal_bits = 9.4\n"))
    with pytest.raises(plots.InputError, match="no enob_uncal_bits"):
        log["enob_uncal_bits"]


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_log(tmp_path / "tt" / "run.log")


# ------------------------------------------------------------------ tables
def test_known_table_gives_columns(tmp_path):
    path = write(tmp_path, "linearity.csv", "code,dnl_lsb,inl_lsb\n0,0.1,0\n1,-0.2,0.1\n")
    table = plots.read_table(path, ("code", "dnl_lsb", "inl_lsb"))
    assert list(table["code"]) == [0, 1]
    assert list(table["dnl_lsb"]) == [0.1, -0.2]


@pytest.mark.parametrize("text, reason", [
    ("code,dnl,inl_lsb\n0,0.1,0\n1,0.2,0\n", "header"),
    ("code,dnl_lsb,inl_lsb\n0,0.1,0\n1,x,0\n", "linearity.csv:3"),
    ("code,dnl_lsb,inl_lsb\n0,0.1,0\n1,0.2\n", "linearity.csv:3"),
    ("code,dnl_lsb,inl_lsb\n0,0.1,0\n", "fewer than two rows"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    path = write(tmp_path, "linearity.csv", text)
    with pytest.raises(plots.InputError, match=reason):
        plots.read_table(path, ("code", "dnl_lsb", "inl_lsb"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_table(tmp_path / "spectrum.csv", ("bin",))


# ------------------------------------------------------------------ run folders
@pytest.mark.parametrize("name, parts", [
    ("tt", ("tt", None, None)),
    ("slow_sample_12", ("slow", 12, None)),
    ("fast_tdc_part_4", ("fast", None, "tdc_part_4")),
    ("tt_step_0.005", ("tt", None, "step_0.005")),
])
def test_condition_names(name, parts):
    assert plots.condition(name) == parts


def test_netlist_view_names_extracted_cells(tmp_path):
    write(tmp_path / "a", "cells.spice", "* The cells of bench tdc\n"
          "* delay_lines, extracted by Magic\n* vernier_rings, extracted by Magic\n"
          "* arbiter\n")
    write(tmp_path / "b", "cells.spice", "* The cells of bench settling\n* phase_gen\n")
    assert plots.netlist_view(tmp_path / "a").startswith(
        "extracted layout of delay_lines and vernier_rings")
    assert plots.netlist_view(tmp_path / "b") == "schematic"
    with pytest.raises(plots.InputError, match="mix"):
        plots.common_view([tmp_path / "a", tmp_path / "b"])


def test_tdc_points_keep_in_range_phases(tmp_path):
    log = plots.read_log(write(tmp_path, "run.log", TDC_PART_LOG))
    points = plots.tdc_points(log)
    assert [count for _, count in points] == [2, 61]
    assert points[1][0] == pytest.approx(3167.6 / 53.7)


def test_worst_condition_has_lowest_calibrated_enob(tmp_path):
    logs = {name: plots.read_log(write(tmp_path / name, "command.log",
                                       f"enob_cal_bits = {bits}\nenob_uncal_bits = 8\n"))
            for name, bits in (("tt_sample_1", 9.6), ("slow_sample_3", 9.2),
                               ("fast_sample_2", 9.4))}
    assert plots.worst_condition(logs) == "slow_sample_3"


def test_comparator_sweep_needs_several_inputs(tmp_path):
    for corner in plots.CORNERS:
        write(tmp_path / "spec" / "comparator" / f"{corner}_step_0.005", "run.log",
              COMPARATOR_LOG)
    with pytest.raises(plots.InputError, match="1 distinct inputs at tt"):
        plots.comparator_points(tmp_path)


# ------------------------------------------------------------------ whole run
def test_missing_inputs_fail_with_their_list(tmp_path, capsys):
    out = tmp_path / "img"
    assert plots.main([str(tmp_path / "signoff"), "--sweep", str(tmp_path / "sweep"),
                       "--out", str(out)]) == 1
    report = capsys.readouterr().err
    assert "5 of 5 plots not drawn" in report
    assert "tt_sample_1/command.log" in report
    assert "fast_sample_20/command.log" in report
    assert "slow_tdc_part_4/run.log" in report
    assert "sweep/spec/comparator" in report
    assert not list(out.iterdir())
