"""Minimum detected current over pulse width: the model's sweep from make detection-map, with the
transistor figures of a signoff run at 10 ns (mdc) and 100 ps (picosecond)."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

from matplotlib.figure import Figure
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet

COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
SOURCE = re.compile(r"^# swept by .* run in (?P<run>\S+), commit (?P<commit>\w+)")
MDC_WIDTH = 10e-9
MDC_LIMIT = 40e-6
PICOSECOND_WIDTH = 100e-12
PICOSECOND_LIMIT = 0.3e-12  # C, stretch


def read_sweep(path, corners=datasheet.CORNERS):
    """The sweep's first line (run and commit) and, by corner, arrays of width, worst-phase and best-phase
    amplitude, sorted by width."""
    path = Path(path)
    if not path.is_file():
        raise datasheet.DatasheetError(f"{path} is missing; make detection-map writes it")
    lines = path.read_text().splitlines()
    source = SOURCE.match(lines[0]) if lines else None
    if not source:
        raise datasheet.DatasheetError(f"{path} does not begin with the run and commit it was swept from")
    rows = {}
    for line in csv.DictReader(lines[1:]):
        try:
            values = [float(line[name]) for name in ("width_s", "worst_phase_amp_a", "best_phase_amp_a")]
        except (KeyError, TypeError, ValueError):
            raise datasheet.DatasheetError(f"{path}: unreadable line {line}") from None
        if not all(math.isfinite(value) and value > 0 for value in values) or values[2] > values[1]:
            raise datasheet.DatasheetError(f"{path}: a width or amplitude is not positive, or best above worst: {line}")
        rows.setdefault(line["corner"], []).append(values)
    missing = [corner for corner in corners if len(rows.get(corner, [])) < 2]
    if missing:
        raise datasheet.DatasheetError(f"{path} holds fewer than two widths at {', '.join(missing)}")
    sweep = {corner: np.array(sorted(rows[corner])) for corner in corners}
    return source["run"], source["commit"], sweep


def transistor_points(values, corners=datasheet.CORNERS):
    """Current (A) at 10 ns and 100 ps by corner, from the mdc and picosecond rows of a run."""
    points = {}
    for corner in corners:
        try:
            mdc = values["min_detect_current"][corner][0] * 1e-6
            charge = values["picosecond_pulse"][corner][0] * 1e-12
        except (KeyError, IndexError):
            raise datasheet.DatasheetError(f"the run has no mdc or picosecond figure at {corner}") from None
        points[corner] = ((MDC_WIDTH, mdc), (PICOSECOND_WIDTH, charge / PICOSECOND_WIDTH))
    return points


def draw(sweep, points, title, png):
    figure = Figure(figsize=(6.4, 4.2), dpi=100)
    axes = figure.subplots()
    micro = 1e6
    for corner, table in sweep.items():
        colour = COLOURS.get(corner, "black")
        axes.fill_between(table[:, 0], table[:, 2] * micro, table[:, 1] * micro, color=colour, alpha=0.12, lw=0)
        axes.plot(table[:, 0], table[:, 1] * micro, "-", color=colour, lw=1.2, label=f"{corner}, model")
        widths, currents = zip(*points[corner])
        axes.plot(widths, np.array(currents) * micro, "o", color=colour, ms=5, mfc="none", mew=1.3,
                  label=f"{corner}, transistors")
    axes.plot([MDC_WIDTH], [MDC_LIMIT * micro], "v", color="black", ms=7, label="limit, 40 uA at 10 ns")
    axes.plot([PICOSECOND_WIDTH], [PICOSECOND_LIMIT / PICOSECOND_WIDTH * micro], "v", color="grey", ms=7,
              label="stretch, 0.3 pC at 100 ps")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("pulse width (s)")
    axes.set_ylabel("minimum detected current (uA)")
    axes.grid(which="major", alpha=0.3)
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7, ncol=2, loc="lower left", frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", help="detection/detection.csv of a make detection-map run")
    parser.add_argument("run", help="a signoff run folder of the channel")
    parser.add_argument("png")
    parser.add_argument("--commit", help="commit of the signoff run, when its folder is outside its checkout")
    args = parser.parse_args(argv)
    _, sweep_commit, sweep = read_sweep(args.sweep)
    run = Path(args.run).resolve()
    commit = args.commit or datasheet.run_commit(run)
    if not args.commit:
        datasheet.check_inputs(run, datasheet.read_report(run), commit)
    points = transistor_points(datasheet.read_values(run))
    title = (f"Minimum detected current, worst phase (band: best phase)\n"
             f"lines: model, make detection-map of commit {sweep_commit}\n"
             f"points: extracted core, mdc and picosecond benches, signoff run of commit {commit}")
    draw(sweep, points, title, args.png)


if __name__ == "__main__":
    try:
        main()
    except datasheet.DatasheetError as error:
        sys.exit(f"plot_detection: {error}")
