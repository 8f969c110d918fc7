import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "calibrator_tb.sv"
SOURCES = [BENCH, ROOT / "rtl" / "calibrator.sv"]
CASES = [
    "normal", "false_trip", "long_strike", "no_trip", "trip_high", "guard_limit",
    "guard_fit", "longest", "a_first", "b_first", "strike_one_a", "strike_two_a", "strike_two_b",
    "check_quiet_a", "check_quiet_b", "late_trip_a", "late_trip_b", "both_errors",
    "en_cycle", "en_restart", "reset_mid", "en_mid_check", "reset_mid_check", "sync_release",
]


def run_bench(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be installed"

    image = tmp_path / "calibrator_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_calibrator_bench(tmp_path):
    output = run_bench(tmp_path)
    lines = output.splitlines()

    # Every case reports, and passes
    for case in CASES:
        reports = [line for line in lines if line.split()[:1] == [case]]
        assert len(reports) == 1, f"case {case} did not report\n{output}"
        assert reports[0].split()[1] == "pass", reports[0]

    # No unknown value on any output once reset has acted
    assert "X on outputs" not in output, output
    for line in lines:
        for _, value in re.findall(r"\b(TRIMA|TRIMB|CLR|CAL_DONE|CAL_ERR)=(\S+)", line):
            assert not re.search(r"[xXzZ]", value), line

    failures = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    assert failures == ["0"], output
