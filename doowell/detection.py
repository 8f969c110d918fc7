"""Detection over pulse width and amplitude from the channel model, at each corner of a recorded run
of the model bench, drawn as a small PNG for the datasheet."""
import argparse
import math
import struct
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, signals
from .bench import PERIOD, ROOT

WIDTHS = (100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6)
CORNERS = ("tt", "ss_cold", "ff_hot")
PHASES = 48
CHARGE_BOUND = 2e-12  # C; the bisection's upper bound is this charge over the width, or 200 uA
JOBS = 2
DETECTION_CYCLES = 2  # a detection counts when ALARM rises within the pulse and two cycles after it

# PLOT
# Each corner is a panel: width from 100 ps to 1 us across, amplitude from 1 uA to 100 mA up.
PANEL = (240, 200)  # pixels across and up
MARGIN = 10
WIDTH_DECADES = (-10.0, -6.0)
AMP_DECADES = (-6.0, -1.0)
EVERY_PHASE = (46, 139, 87)
SOME_PHASES = (238, 201, 0)
MISSED = (235, 235, 235)
GRID_LINE = (150, 150, 150)
LIMIT_LINE = (200, 30, 30)  # 40 uA, and 10 ns
FRAME = (60, 60, 60)
LIMIT_AMP = 40e-6
LIMIT_WIDTH = 10e-9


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


def region(width, amp, rows):
    """2 where a strike is detected at every phase, 1 at some phases, 0 at none.

    The worst and best amplitudes are interpolated in log width and log amplitude between rows.
    """
    widths = np.log10([row[0] for row in rows])
    worst = np.interp(math.log10(width), widths, np.log10([row[1] for row in rows]))
    best = np.interp(math.log10(width), widths, np.log10([row[2] for row in rows]))
    level = math.log10(amp)
    return 2 if level >= worst else 1 if level >= best else 0


def panel_pixels(rows):
    across, up = PANEL
    image = np.zeros((up, across, 3), dtype=np.uint8)
    colours = {2: EVERY_PHASE, 1: SOME_PHASES, 0: MISSED}
    for column in range(across):
        width = 10 ** (WIDTH_DECADES[0] + (column + 0.5) / across * (WIDTH_DECADES[1] - WIDTH_DECADES[0]))
        for row in range(up):
            amp = 10 ** (AMP_DECADES[1] - (row + 0.5) / up * (AMP_DECADES[1] - AMP_DECADES[0]))
            image[row, column] = colours[region(width, amp, rows)]

    def column_of(width):
        return int(round((math.log10(width) - WIDTH_DECADES[0]) / (WIDTH_DECADES[1] - WIDTH_DECADES[0]) * across))

    def row_of(amp):
        return int(round((AMP_DECADES[1] - math.log10(amp)) / (AMP_DECADES[1] - AMP_DECADES[0]) * up))

    for decade in range(int(WIDTH_DECADES[0]) + 1, int(WIDTH_DECADES[1])):
        image[:, min(column_of(10.0 ** decade), across - 1)] = GRID_LINE
    for decade in range(int(AMP_DECADES[0]) + 1, int(AMP_DECADES[1])):
        image[min(row_of(10.0 ** decade), up - 1), :] = GRID_LINE
    image[row_of(LIMIT_AMP), :] = LIMIT_LINE
    image[:, column_of(LIMIT_WIDTH)] = LIMIT_LINE
    image[[0, -1], :] = FRAME
    image[:, [0, -1]] = FRAME
    return image


def png_bytes(image, text=None):
    """An RGB image (rows, columns, 3 of uint8) as PNG, with an optional tEXt comment."""
    image = np.asarray(image)
    if image.dtype != np.uint8 or image.ndim != 3 or image.shape[2] != 3 or 0 in image.shape:
        raise signals.MeasurementError("a PNG needs a non-empty (rows, columns, 3) array of uint8")

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    rows, columns, _ = image.shape
    raw = b"".join(b"\x00" + image[row].tobytes() for row in range(rows))
    header = struct.pack(">IIBBBBB", columns, rows, 8, 2, 0, 0, 0)
    body = chunk(b"IHDR", header)
    if text:
        body += chunk(b"tEXt", b"Comment\x00" + text.encode("latin-1"))
    return b"\x89PNG\r\n\x1a\n" + body + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")


def draw(tables, text):
    panels = [panel_pixels(tables[corner]) for corner in CORNERS if corner in tables]
    up = PANEL[1] + 2 * MARGIN
    across = len(panels) * (PANEL[0] + MARGIN) + MARGIN
    image = np.full((up, across, 3), 255, dtype=np.uint8)
    for index, panel in enumerate(panels):
        left = MARGIN + index * (PANEL[0] + MARGIN)
        image[MARGIN:MARGIN + PANEL[1], left:left + PANEL[0]] = panel
    return png_bytes(image, text)


def commit_of(path):
    result = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", str(path)],
                            capture_output=True, text=True)
    return result.stdout.strip() or "uncommitted"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a recorded 'signoff sim' run of the model bench")
    parser.add_argument("png")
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

    lines = ["corner,width_s,worst_phase_amp_a,best_phase_amp_a,worst_phase_charge_c,worst_phase"]
    for corner, rows in tables.items():
        for width, worst, best, phase in rows:
            lines.append(f"{corner},{width:.3g},{worst:.5g},{best:.5g},{worst * width:.5g},{phase:.4f}")
    (folder / "detection.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    text = (f"Doowell detection map from the channel model, run {run}, corners {' '.join(tables)}, "
            f"model parameters of commit {commit_of(ROOT / 'model')}")
    Path(args.png).write_bytes(draw(tables, text))
    sys.stdout.flush()


if __name__ == "__main__":
    main()
