"""Reset test of the calibrator in Icarus: unknown outputs once RST_N has been asserted."""
import os
import re
import subprocess
import sys
from pathlib import Path

from .tools import tool

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "cases" / "reset_tb.sv", ROOT / "rtl" / "calibrator.sv"]
SEQUENCES = 4  # calibrations that the bench must see complete
MIN_SAMPLES = 400  # samples of the outputs that a whole run takes (561 when written)


class ResetTestError(RuntimeError):
    pass


def run(directory, sources=SOURCES, options=()):
    """The bench's figures, and the lines of unknown samples, from one compile and run in directory.

    sources may put a netlist and its cell models in place of the RTL; options go to iverilog."""
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / "reset_tb.vvp"
    compiled = subprocess.run([tool("iverilog", ResetTestError), "-g2012", *options, "-o", str(image)]
                              + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.exists():
        raise ResetTestError(f"iverilog failed ({compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([tool("vvp", ResetTestError), "-n", str(image)], capture_output=True, text=True, timeout=300)
    (directory / "reset_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp failed ({ran.returncode}):\n{ran.stdout}{ran.stderr}")
    return parse(ran.stdout)


def parse(output):
    def count(name):
        found = re.findall(rf"^{name} = (\d+)\b", output, re.MULTILINE)
        if len(found) != 1:
            raise ResetTestError(f"the bench printed {len(found)} lines of {name}:\n{output}")
        return int(found[0])

    unknown = count("unknown_outputs")
    samples = count("samples")
    completed = count("completed")
    if completed != SEQUENCES:
        raise ResetTestError(f"{completed} of {SEQUENCES} calibrations completed after reset:\n{output}")
    if samples < MIN_SAMPLES:
        raise ResetTestError(f"only {samples} samples of the outputs were taken:\n{output}")
    listed = len(re.findall(r"^UNKNOWN ", output, re.MULTILINE))
    if listed != unknown:
        raise ResetTestError(f"{listed} UNKNOWN lines against a count of {unknown}")
    return {"unknown_outputs": unknown}, [line for line in output.splitlines() if line.startswith("UNKNOWN ")]


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        figures, unknown = run(directory)
    except (ResetTestError, OSError, subprocess.SubprocessError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for line in unknown[:20]:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
