"""Detection over pulse width from the channel model, at each corner of a recorded run of the model bench,
written as a table for the datasheet's plot (scripts/plot_detection.py)."""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import model, signals
from .bench import PERIOD, ROOT

WIDTHS = (100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6)
CORNERS = ("tt", "ss_cold", "ff_hot")
PHASES = 48
CHARGE_BOUND = 2e-12  # C; the bisection's upper bound is this charge over the width, or 200 uA
JOBS = 2
DETECTION_CYCLES = 2  # a detection counts when ALARM rises within the pulse and two cycles after it


def corner_parameters(run):
    """Parameter files of the model bench in a recorded run folder, by corner."""
    found = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "model.params"
        if path.exists():
            found[corner] = path
    if not found:
        raise signals.MeasurementError(f"no model.params of the model bench under {run}/spec/model")
    return found


def sweep_corner(folder, params, widths=WIDTHS, phases=PHASES):
    """Worst-phase and best-phase detected amplitude (A) at each width, from the model."""
    rows = []
    for width in widths:
        high_ua = max(200.0, CHARGE_BOUND / width * 1e6)
        figures = model.run_model(folder, params, width=width, high_ua=high_ua, phases=phases,
                                  window=width + DETECTION_CYCLES * PERIOD)
        rows.append((width, figures["model_mdc_ua"] * 1e-6, figures["best_mdc_ua"] * 1e-6, figures["worst_phase"]))
    return rows


def source_line(run):
    """The table's first line: the run folder it was swept from, and the commit of the checkout."""
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "model", "rtl", "doowell"],
                           capture_output=True, text=True).stdout.strip()
    commit = (result.stdout.strip() or "unknown") + (" with local changes" if dirty else "")
    return f"# swept by python3 -m doowell.detection from the model bench run in {run}, commit {commit}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a recorded 'signoff sim' run of the model bench")
    args = parser.parse_args()
    run = Path(args.run).resolve()
    params = corner_parameters(run)
    folder = run / "detection"
    folder.mkdir(exist_ok=True)

    def corner_job(corner):
        work = folder / corner
        work.mkdir(exist_ok=True)
        return corner, sweep_corner(work, params[corner])

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        tables = dict(pool.map(corner_job, params))

    lines = [source_line(run), "corner,width_s,worst_phase_amp_a,best_phase_amp_a,worst_phase_charge_c,worst_phase"]
    for corner, rows in tables.items():
        for width, worst, best, phase in rows:
            lines.append(f"{corner},{width:.3g},{worst:.5g},{best:.5g},{worst * width:.5g},{phase:.4f}")
    (folder / "detection.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.stdout.flush()


if __name__ == "__main__":
    main()
