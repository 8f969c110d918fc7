"""The self-checking calibration bench: rtl/calibrator.sv in the loop with the channel model, in Icarus."""
import os
import re
import subprocess
import tempfile
from pathlib import Path

from .bench import report
from .icarus import compile_model_bench

LOGIC_BENCH = "model/logic_tb.sv"
CASE = re.compile(r"^(\S+)\s+(pass|FAIL)\s\s(.*)$")
COUNT = re.compile(r"^(cases|failures) = (\d+)$")
MINIMUM_CASES = 200  # the strike cases alone are more, so fewer means the bench stopped early
TIMEOUT = 1200


class LogicBenchError(RuntimeError):
    pass


def summary(text):
    """Failing cases as (name, detail) and the number of cases, from the bench's output.

    The printed counts must match the case lines, and every case name must be new.
    """
    cases, counts = {}, {}
    failing = []
    for line in text.splitlines():
        case = CASE.match(line)
        count = COUNT.match(line)
        if case:
            name, verdict, detail = case.groups()
            if name in cases:
                raise LogicBenchError(f"case {name} printed twice")
            cases[name] = verdict == "pass"
            if verdict == "FAIL":
                failing.append((name, detail.strip()))
        elif count:
            if count.group(1) in counts:
                raise LogicBenchError(f"{count.group(1)} printed twice")
            counts[count.group(1)] = int(count.group(2))
    if set(counts) != {"cases", "failures"}:
        raise LogicBenchError("the bench printed no case or failure count")
    if counts["cases"] != len(cases) or counts["failures"] != len(failing):
        raise LogicBenchError(f"counts {counts} do not match {len(cases)} case lines with {len(failing)} failures")
    return failing, len(cases)


def run_bench(folder):
    image = Path(folder) / "logic_tb.vvp"
    vvp = compile_model_bench(LOGIC_BENCH, image, LogicBenchError)
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)
    (Path(folder) / "logic_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise LogicBenchError("the logic bench failed: " + (result.stdout + result.stderr)[-800:])
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        failing, cases = summary(run_bench(folder or scratch))
    if cases < MINIMUM_CASES:
        raise LogicBenchError(f"only {cases} cases ran, fewer than {MINIMUM_CASES}")
    notes = [f"FAIL {name}: {detail}" for name, detail in failing]
    notes.append(f"{cases} cases, the calibrator of rtl/calibrator.sv with the channel model at its default parameters")
    report({"failures": len(failing), "cases": cases}, notes)


if __name__ == "__main__":
    main()
