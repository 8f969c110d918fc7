"""Threshold over corners with its spread, from the threshold bench's samples in a signoff run folder."""
import argparse
import re
import sys
from pathlib import Path

from matplotlib.figure import Figure
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet

FIGURES = (("thresh_mv", "latch A, trimmed"), ("thresh_b_mv", "latch B, trimmed"), ("untrimmed_mv", "latch A, code 20"))
COLOURS = ("#1f77b4", "#ff7f0e", "#7f7f7f")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<index>\d+)$")
MEAN_LIMIT = (40.0, 60.0)


def sample_figures(run, corners=datasheet.CORNERS):
    """Each corner's samples as an array (samples, figures), in sample order."""
    folders = {}
    for folder in (Path(run) / "spec" / "threshold").glob("*_sample_*"):
        match = SAMPLE_FOLDER.match(folder.name)
        if match:
            folders.setdefault(match["corner"], []).append((int(match["index"]), folder))
    found = {}
    for corner in corners:
        if corner not in folders:
            raise datasheet.DatasheetError(f"no threshold samples at {corner} under {run}/spec/threshold")
        rows = []
        for index, folder in sorted(folders[corner]):
            log = folder / "command.log"
            if not log.is_file():
                raise datasheet.DatasheetError(f"{log} is missing")
            text = log.read_text()
            row = []
            for name, _ in FIGURES:
                match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
                if not match:
                    raise datasheet.DatasheetError(f"{log} has no {name}")
                try:
                    row.append(float(match.group(1)))
                except ValueError:
                    raise datasheet.DatasheetError(f"{log}: {name} = {match.group(1)!r} is not a number") from None
            rows.append(row)
        found[corner] = np.array(rows)
    return found


def check_against_run(samples, values):
    """The samples' means must be the run's threshold_mean and threshold_mean_b, or the folders were misread."""
    for corner, table in samples.items():
        for column, row in ((0, "threshold_mean"), (1, "threshold_mean_b")):
            recorded = values.get(row, {}).get(corner)
            if not recorded or abs(np.mean(table[:, column]) - recorded[0]) > 1e-3:
                raise datasheet.DatasheetError(f"samples at {corner} do not give the run's {row}")


def draw(samples, title, png):
    corners = list(samples)
    figure = Figure(figsize=(6.4, 3.8), dpi=100)
    axes = figure.subplots()
    axes.axhspan(*MEAN_LIMIT, color="#2ca02c", alpha=0.12, lw=0, label="limit on the mean")
    for position, corner in enumerate(corners):
        table = samples[corner]
        for column, ((_, label), colour) in enumerate(zip(FIGURES, COLOURS)):
            centre = position + (column - 1) * 0.26
            values = table[:, column]
            spread = np.linspace(-0.07, 0.07, len(values))
            axes.plot(centre + spread, values, ".", color=colour, ms=3.5, alpha=0.6,
                      label=label if position == 0 else None)
            sigma = np.std(values, ddof=1)
            axes.errorbar(centre, np.mean(values), yerr=sigma, fmt="_", color="black", ms=12, capsize=3, lw=1)
            axes.annotate(f"{sigma:.1f}", (centre, np.max(values)), textcoords="offset points", xytext=(0, 4),
                          ha="center", fontsize=7)
    axes.set_xticks(range(len(corners)), corners)
    axes.tick_params(axis="x", length=0, pad=2)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylabel("well-referred threshold (mV)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.09), ncol=4, frameon=False)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("png")
    parser.add_argument("--commit")
    args = parser.parse_args(argv)
    run = Path(args.run).resolve()
    commit = args.commit or datasheet.run_commit(run)
    if not args.commit:
        datasheet.check_inputs(run, datasheet.read_report(run), commit)
    samples = sample_figures(run)
    check_against_run(samples, datasheet.read_values(run))
    count = len(samples[datasheet.CORNERS[0]])
    title = (f"Threshold over {count} mismatch samples a corner, extracted core with schematic leaves\n"
             f"threshold bench, signoff run of commit {commit}; bars are mean and sigma, numbers sigma in mV")
    draw(samples, title, args.png)


if __name__ == "__main__":
    try:
        main()
    except datasheet.DatasheetError as error:
        sys.exit(f"plot_threshold: {error}")
