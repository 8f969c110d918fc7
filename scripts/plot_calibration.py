"""One calibration read by read, from the real-number model with rtl/calibrator.sv in its loop (Icarus)."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from doowell.calibrator import Calibration
from doowell.icarus import MODEL_SOURCES, compile_model_bench

BENCH = "model/trace_tb.sv"
SOURCES = (BENCH, *MODEL_SOURCES)
PERIOD_NS = 25.0
READ = re.compile(r"^read (?P<latch>[ab]) time=(?P<time>[\d.]+) code=(?P<code>\d+) trip=(?P<trip>[01]) "
                  r"counted=(?P<counted>[01]) clr=(?P<clr>[01]) done=(?P<done>[01]) err=(?P<err>[01])$")
RELEASE = re.compile(r"^release time=(?P<time>[\d.]+)$")
COLOURS = {"a": "#1f77b4", "b": "#ff7f0e"}


class TraceError(RuntimeError):
    pass


def run_trace(folder, offset_a_mv, offset_b_mv):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trace_tb.vvp"
    vvp = compile_model_bench(BENCH, image, TraceError)
    result = subprocess.run([vvp, "-n", str(image), f"+offset_a_mv={offset_a_mv}", f"+offset_b_mv={offset_b_mv}"],
                            capture_output=True, text=True, timeout=120)
    (folder / "trace.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TraceError("the trace bench failed: " + (result.stdout + result.stderr)[-800:])
    return result.stdout


def parse(text):
    """The release time (ns) and the reads as dicts, in time order."""
    release, reads = None, []
    for line in text.splitlines():
        read, start = READ.match(line), RELEASE.match(line)
        if start:
            release = float(start["time"])
        elif read:
            reads.append({key: (value if key == "latch" else float(value) if key == "time" else int(value))
                          for key, value in read.groupdict().items()})
    if release is None or not reads:
        raise TraceError("the trace holds no release or no reads")
    if not any(read["done"] for read in reads):
        raise TraceError("the calibration did not finish within the trace")
    return release, reads


def check_with_model(reads):
    """Every counted read must find the code that the calibrator's Python model holds at that read."""
    model = Calibration()
    for read in (read for read in reads if read["counted"]):
        expected = model.latches[read["latch"]].code
        if read["code"] != expected:
            raise TraceError(f"latch {read['latch']} at {read['time']} ns: code {read['code']}, model {expected}")
        model.read(read["latch"], bool(read["trip"]))
    if not model.done:
        raise TraceError("the calibrator's model did not finish on the trace's reads")


def draw(release, reads, title, png):
    figure = Figure(figsize=(6.4, 4.2), dpi=100)
    codes, flags = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": (4, 1)})
    cycle = [(read["time"] - release) / PERIOD_NS for read in reads]
    first = min(c for c, read in zip(cycle, reads) if read["counted"])
    codes.axvspan(0, first, color="grey", alpha=0.12, lw=0)
    codes.text(first / 2, 1, "synchroniser\nand settle", ha="center", va="bottom", fontsize=7)
    for latch in "ab":
        points = [(c, read) for c, read in zip(cycle, reads) if read["latch"] == latch]
        times = [c for c, _ in points]
        codes.step(times, [read["code"] for _, read in points], where="post", color=COLOURS[latch], lw=1,
                   label=f"TRIM{latch.upper()}")
        for trip, style in ((1, dict(mfc=COLOURS[latch])), (0, dict(mfc="white"))):
            chosen = [(c, read["code"]) for c, read in points if read["counted"] and read["trip"] == trip]
            if chosen:
                codes.plot(*zip(*chosen), "o", color=COLOURS[latch], ms=3.5, ls="none", **style,
                           label=f"latch {latch.upper()} {'tripped' if trip else 'quiet'}")
    codes.set_ylabel("code in force")
    codes.set_ylim(-1, 33)
    codes.set_yticks(range(0, 32, 4))
    codes.grid(alpha=0.3)
    codes.legend(fontsize=7, ncol=2, loc="lower left", bbox_to_anchor=(0.21, 0.0), frameon=False)
    codes.set_title(title, fontsize=8)
    rising = [(c, read) for c, read in zip(cycle, reads) if read["latch"] == "b"]
    flags.step([c for c, _ in rising], [read["clr"] + 1.5 for _, read in rising], where="post", color="black", lw=1)
    flags.step([c for c, _ in rising], [read["done"] for _, read in rising], where="post", color="green", lw=1)
    flags.set_yticks([0.5, 2.0], ["CAL_DONE", "CLR"], fontsize=7)
    flags.set_ylim(-0.3, 2.8)
    flags.set_xlabel("cycles from the release of RST_N")
    flags.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", *SOURCES],
                           capture_output=True, text=True).stdout.strip()
    if head.returncode != 0:
        raise TraceError("the project is not a git checkout, so the trace's commit is unknown")
    return head.stdout.strip() + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("png")
    parser.add_argument("--folder", default=str(ROOT / "build" / "plots" / "trace"))
    parser.add_argument("--offset-a-mv", type=float, default=0.0)
    parser.add_argument("--offset-b-mv", type=float, default=20.0)
    args = parser.parse_args(argv)
    release, reads = parse(run_trace(args.folder, args.offset_a_mv, args.offset_b_mv))
    check_with_model(reads)
    title = (f"Calibration, real-number model with rtl/calibrator.sv in Icarus, commit {commit()}\n"
             f"model's default parameters, extra offset {args.offset_a_mv:g} mV on latch A, "
             f"{args.offset_b_mv:g} mV on latch B")
    draw(release, reads, title, args.png)


if __name__ == "__main__":
    try:
        main()
    except TraceError as error:
        sys.exit(f"plot_calibration: {error}")
