# ==============================================================================
# datasheet_plots.py             typical performance curves for the datasheet
# ==============================================================================
"""Draws the curves of the datasheet in doc/img from sign-off run folders.

    python3 scripts/datasheet_plots.py [SIGNOFF] [--sweep SWEEP] [--out doc/img]
"""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "slow", "fast")
SEEDS = 20
TDC_PARTS = (1, 2, 3, 4, 5)
ENOB_LIMIT_BITS = 9.0
COMPARATOR_LIMIT_NS = 80.0

WIDTH_IN = 6.0
HEIGHT_IN = 4.0
DPI = 100
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
EXTRACTED = re.compile(r"^\*\s*([A-Za-z0-9_]+), extracted by ")
CONDITION = re.compile(r"^(?P<corner>[a-z]+)(?:_sample_(?P<sample>\d+))?(?:_(?P<at>.+))?$")


class InputError(ValueError):
    """An input that the plots need is missing or cannot be read."""


# ------------------------------------------------------------------ parsing
def read_log(path):
    """Figures printed as 'name = number', and the names whose line is garbled.

    Other tools in the log print lines of the same shape (ngspice's measures),
    so a garbled line fails only when its name is asked for.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing {path}")
    figures = {}
    garbled = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            figures[name] = value
            garbled.pop(name, None)
        else:
            garbled[name] = f"{path}:{number}: {line.strip()!r}"
            figures.pop(name, None)
    return Log(path, figures, garbled)


class Log:
    def __init__(self, path, figures, garbled):
        self.path = path
        self.figures = figures
        self.garbled = garbled

    def __contains__(self, name):
        return name in self.figures or name in self.garbled

    def __getitem__(self, name):
        if name in self.garbled:
            raise InputError(f"garbled {self.garbled[name]}")
        if name not in self.figures:
            raise InputError(f"no {name} in {self.path}")
        return self.figures[name]


def read_table(path, columns):
    """Numeric columns of a CSV file with a header row, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != list(columns):
        raise InputError(f"garbled {path}: header is not {','.join(columns)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        try:
            numbers = [float(cell) for cell in row]
        except ValueError:
            numbers = []
        if len(numbers) != len(columns) or not all(map(math.isfinite, numbers)):
            raise InputError(f"garbled {path}:{number}: {','.join(row)!r}")
        values.append(numbers)
    if len(values) < 2:
        raise InputError(f"garbled {path}: fewer than two rows")
    table = np.array(values)
    return {name: table[:, index] for index, name in enumerate(columns)}


def condition(name):
    """Corner, sample and 'at' part of a run folder's name."""
    match = CONDITION.match(name)
    if not match:
        raise InputError(f"run folder {name} names no condition")
    sample = match.group("sample")
    return match.group("corner"), int(sample) if sample else None, match.group("at")


def netlist_view(folder):
    """Which cells of a deck bench's run come from an extracted layout."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise InputError(f"missing {cells}")
    drawn = []
    for line in cells.read_text(errors="replace").splitlines():
        match = EXTRACTED.match(line)
        if match:
            drawn.append(match.group(1))
    if drawn:
        names = " and ".join(sorted(set(drawn)))
        return f"extracted layout of {names}, other cells schematic"
    return "schematic"


def common_view(folders):
    views = {netlist_view(folder) for folder in folders}
    if len(views) != 1:
        raise InputError("runs mix netlists: " + "; ".join(sorted(views)))
    return views.pop()


# ------------------------------------------------------------------ model bench
def model_logs(signoff):
    """command.log of every seed at every corner, by condition."""
    folder = Path(signoff) / "spec" / "model"
    logs = {}
    errors = []
    for corner in CORNERS:
        for seed in range(1, SEEDS + 1):
            name = f"{corner}_sample_{seed}"
            try:
                log = read_log(folder / name / "command.log")
                for figure in ("enob_cal_bits", "enob_uncal_bits"):
                    log[figure]
                logs[name] = log
            except InputError as error:
                errors.append(str(error))
    if errors:
        raise InputError("\n".join(errors))
    return logs


def worst_condition(logs):
    return min(logs, key=lambda name: logs[name]["enob_cal_bits"])


def seed_label(name):
    corner, sample, _ = condition(name)
    return f"{corner}, seed {sample}" if sample else corner


# ------------------------------------------------------------------ TDC bench
def tdc_points(log):
    """(phase over T2 - T1, count) of every in-range phase of one tdc part.

    The in-range phases are the zero phase and those that the bench judges
    against an ideal count, and each is divided by T2 - T1 of the TDC's own
    rings in the same part. Part 4 holds none.
    """
    names = list(log.figures) + list(log.garbled)
    indices = sorted(int(name[len("phase_ns_"):]) for name in names
                     if re.fullmatch(r"phase_ns_\d+", name))
    if not indices:
        raise InputError(f"no phase_ns_N in {log.path}")
    points = []
    for index in indices:
        if index != 0 and f"ideal_{index}" not in log:
            continue
        delta_ps = log["own_delta_ps"]
        if delta_ps <= 0:
            raise InputError(f"garbled {log.path}: own_delta_ps = {delta_ps:g}")
        points.append((log[f"phase_ns_{index}"] * 1e3 / delta_ps, log[f"count_{index}"]))
    return points


def tdc_runs(signoff):
    folder = Path(signoff) / "spec" / "tdc"
    runs = {}
    errors = []
    for corner in CORNERS:
        for part in TDC_PARTS:
            run = folder / f"{corner}_tdc_part_{part}"
            try:
                log = read_log(run / "run.log")
                if log["tdc_part"] != part:
                    raise InputError(f"garbled {log.path}: tdc_part = {log['tdc_part']}")
                runs[(corner, part)] = (run, log, tdc_points(log))
            except InputError as error:
                errors.append(str(error))
    if errors:
        raise InputError("\n".join(errors))
    return runs


# ------------------------------------------------------------------ comparator sweep
def comparator_points(sweep):
    """(input, decision time) of every sweep run, by corner.

    The input is the differential that the deck reads on the top plates just
    before act, the mean magnitude of both polarities.
    """
    folder = Path(sweep) / "spec" / "comparator"
    if not folder.is_dir():
        raise InputError(f"missing {folder}")
    points = {corner: [] for corner in CORNERS}
    runs = []
    errors = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        try:
            corner, _, _ = condition(run.name)
            log = read_log(run / "run.log")
            vid_mv = (log["vid_pos_mv"] - log["vid_neg_mv"]) / 2
            if corner in points:
                points[corner].append((vid_mv, log["decision_ns"]))
                runs.append(run)
        except InputError as error:
            errors.append(str(error))
    for corner, values in points.items():
        inputs = {round(vid_mv, 3) for vid_mv, _ in values}
        if len(inputs) < 3:
            errors.append(f"{folder} holds {len(inputs)} distinct inputs at {corner}, "
                          "a curve needs at least 3")
    if errors:
        raise InputError("\n".join(errors))
    return {corner: sorted(values) for corner, values in points.items()}, runs


# ------------------------------------------------------------------ drawing
# matplotlib is imported only to draw, so that the parsing tests also run
# where CI has installed pytest alone.
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# run label of each source folder, set from the command line
RUNS = {}


def run_path(path):
    """The path inside its source folder, with the run that made the folder."""
    path = Path(path)
    for folder, run in RUNS.items():
        try:
            return f"run {run}: {path.absolute().relative_to(Path(folder).absolute())}"
        except ValueError:
            continue
    return str(path)


def caption(figure, source, path):
    figure.text(0.01, 0.01, f"Source: {source}\n{run_path(path)}", fontsize=7, color="0.35",
                linespacing=1.4)


def new_figure(title, source, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.set_title(title, fontsize=10)
    caption(figure, source, path)
    axes.grid(True, linewidth=0.4, color="0.85")
    return figure, axes


def save(figure, path, source):
    from PIL import Image, PngImagePlugin

    figure.tight_layout(rect=(0, 0.07, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot().close(figure)

    # A noisy trace drawn with antialiasing takes hundreds of colours and
    # compresses badly, so the image is stored with a 64-colour palette.
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image = image.quantize(colors=64, method=Image.Quantize.FASTOCTREE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"Generated by scripts/datasheet_plots.py from {run_path(source)}")
    info.add_text("Software", "scripts/datasheet_plots.py")
    image.save(path, optimize=True, pnginfo=info)
    return path


def plot_spectrum(signoff, out):
    logs = model_logs(signoff)
    worst = worst_condition(logs)
    spectrum_csv = Path(signoff) / "spec" / "model" / worst / "spectrum.csv"
    spectrum = read_table(spectrum_csv, ("bin", "frequency_hz", "calibrated_dbfs",
                                         "uncalibrated_dbfs"))
    log = logs[worst]
    figure, axes = new_figure(
        f"Output spectrum, model, {seed_label(worst)} (lowest calibrated ENOB)",
        "model bench", spectrum_csv)
    frequency_khz = spectrum["frequency_hz"] / 1e3
    axes.plot(frequency_khz, spectrum["uncalibrated_dbfs"], linewidth=0.6, color="0.6",
              label=f"design weights, ENOB {log['enob_uncal_bits']:.2f} bits")
    axes.plot(frequency_khz, spectrum["calibrated_dbfs"], linewidth=0.6, color="tab:blue",
              label=f"calibrated, ENOB {log['enob_cal_bits']:.2f} bits")
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_xlim(0, frequency_khz.max())
    axes.legend(fontsize=8, loc="upper right")
    return save(figure, out / "model_spectrum.png", spectrum_csv)


def plot_enob(signoff, out):
    logs = model_logs(signoff)
    figure, axes = new_figure(f"ENOB over {SEEDS} seeds, model, tt, slow and fast",
                              "model bench", Path(signoff) / "spec" / "model")
    for position, corner in enumerate(CORNERS):
        seeds = np.arange(1, SEEDS + 1)
        spread = position + (seeds - (SEEDS + 1) / 2) * 0.025
        calibrated = [logs[f"{corner}_sample_{seed}"]["enob_cal_bits"] for seed in seeds]
        uncalibrated = [logs[f"{corner}_sample_{seed}"]["enob_uncal_bits"] for seed in seeds]
        axes.plot(spread, calibrated, "o", markersize=4, color=COLOURS[corner],
                  label="calibrated" if position == 0 else None)
        axes.plot(spread, uncalibrated, "o", markersize=4, markerfacecolor="none",
                  color=COLOURS[corner], label="design weights" if position == 0 else None)
    axes.axhline(ENOB_LIMIT_BITS, linestyle="--", linewidth=0.8, color="tab:red",
                 label=f"enob_calibrated limit, {ENOB_LIMIT_BITS:g} bits")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("ENOB (bits)")
    axes.legend(fontsize=8, loc="lower right")
    return save(figure, out / "model_enob.png", Path(signoff) / "spec" / "model")


def plot_linearity(signoff, out):
    worst = worst_condition(model_logs(signoff))
    linearity_csv = Path(signoff) / "spec" / "model" / worst / "linearity.csv"
    linearity = read_table(linearity_csv, ("code", "dnl_lsb", "inl_lsb"))
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                          dpi=DPI)
    upper.set_title(f"DNL and INL, model, {seed_label(worst)} (lowest calibrated ENOB)",
                    fontsize=10)
    caption(figure, "model bench", linearity_csv)
    for axes, column, label in ((upper, "dnl_lsb", "DNL (LSB)"),
                                (lower, "inl_lsb", "INL (LSB)")):
        axes.plot(linearity["code"], linearity[column], linewidth=0.5, color="tab:blue")
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.4, color="0.85")
    lower.set_xlabel("Code")
    lower.set_xlim(linearity["code"].min(), linearity["code"].max())
    return save(figure, out / "model_linearity.png", linearity_csv)


def plot_comparator(sweep, out):
    points, runs = comparator_points(sweep)
    view = common_view(runs)
    figure, axes = new_figure("Comparator decision time against input, tt, slow and fast",
                              f"comparator bench, {view}",
                              Path(sweep) / "spec" / "comparator")
    for corner in CORNERS:
        inputs, delays = zip(*points[corner])
        axes.plot(inputs, delays, "o-", markersize=3, linewidth=0.8, color=COLOURS[corner],
                  label=corner)
    axes.axhline(COMPARATOR_LIMIT_NS, linestyle="--", linewidth=0.8, color="tab:red",
                 label=f"comparator_delay limit, {COMPARATOR_LIMIT_NS:g} ns")
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(pyplot().FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("Differential input on the top plates (mV)")
    axes.set_ylabel("act to decision (ns)")
    axes.legend(fontsize=8)
    return save(figure, out / "comparator_delay.png", Path(sweep) / "spec" / "comparator")


def plot_tdc(signoff, out):
    runs = tdc_runs(signoff)
    view = common_view(run for run, _, _ in runs.values())
    figure, axes = new_figure("TDC count against phase, tt, slow and fast",
                              f"tdc bench, {view}", Path(signoff) / "spec" / "tdc")
    largest = 0.0
    for corner in CORNERS:
        points = [point for part in TDC_PARTS for point in runs[(corner, part)][2]]
        zero_count = runs[(corner, 1)][1]["zero_count"]
        phases, counts = zip(*sorted(points))
        largest = max(largest, max(phases))
        axes.plot(phases, counts, "o", markersize=4, markerfacecolor="none",
                  color=COLOURS[corner], label=f"{corner}, c0 = {zero_count:g}")
        line = np.array([0.0, max(phases)])
        axes.plot(line, line + zero_count, linewidth=0.6, color=COLOURS[corner])
    axes.set_xlabel("Phase / (T2 - T1) of the same part")
    axes.set_ylabel("Count")
    axes.set_xlim(-0.02 * largest, 1.04 * largest)
    axes.legend(fontsize=8, title="count, and phase/(T2 - T1) + c0", title_fontsize=8)
    return save(figure, out / "tdc_count.png", Path(signoff) / "spec" / "tdc")


# ------------------------------------------------------------------ main
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves.")
    parser.add_argument("signoff", nargs="?", default="build/signoff/madtdc",
                        help="sign-off folder (default build/signoff/madtdc)")
    parser.add_argument("--sweep", default="build/signoff/madtdc.sim.comparator",
                        help="folder of the comparator sweep")
    parser.add_argument("--out", default="doc/img", help="folder for the PNGs")
    parser.add_argument("--run", default="sign-off", help="name of the sign-off run")
    parser.add_argument("--sweep-run", default="comparator sweep", help="name of the sweep run")
    args = parser.parse_args(argv)
    RUNS.update({args.signoff: args.run, args.sweep: args.sweep_run})

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plots = (
        ("model spectrum", plot_spectrum, args.signoff),
        ("model ENOB", plot_enob, args.signoff),
        ("model DNL and INL", plot_linearity, args.signoff),
        ("comparator delay", plot_comparator, args.sweep),
        ("TDC count", plot_tdc, args.signoff),
    )

    failed = []
    for title, draw, source in plots:
        try:
            print(f"drew {draw(source, out)}")
        except InputError as error:
            failed.append((title, str(error)))

    if failed:
        print(f"{len(failed)} of {len(plots)} plots not drawn:", file=sys.stderr)
        for title, reason in failed:
            print(f"  {title}:", file=sys.stderr)
            for line in reason.splitlines():
                print(f"    {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
