import os
import subprocess
import sys
from pathlib import Path

import pytest

from doowell import reset

ROOT = Path(__file__).resolve().parents[1]


def test_reset_bench_prints_no_unknown_outputs(tmp_path):
    result = subprocess.run([sys.executable, "-m", "doowell.reset"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 0"


def test_a_reset_that_waits_for_the_clock_shows_unknown_outputs(tmp_path):
    text = (ROOT / "rtl" / "calibrator.sv").read_text()
    waits = "always_ff @(posedge CLK) begin\n        if (!reset_n) begin\n            CAL_DONE"
    planted = text.replace("always_ff @(posedge CLK or negedge reset_n) begin\n        if (!reset_n) begin\n"
                           "            CAL_DONE", waits)
    assert waits in planted
    source = tmp_path / "calibrator.sv"
    source.write_text(planted)
    figures, lines = reset.run(tmp_path, [reset.SOURCES[0], source])
    assert figures["unknown_outputs"] > 0 and len(lines) == figures["unknown_outputs"]


def test_a_missing_simulator_fails_and_prints_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, "-m", "doowell.reset"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PATH": str(empty), "SIGNOFF_DIR": str(tmp_path)}, timeout=300)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
    assert "iverilog is not on PATH" in result.stderr


def test_a_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module calibrator (input logic CLK;\nendmodule\n")
    with pytest.raises(reset.ResetTestError, match="iverilog failed"):
        reset.run(tmp_path, [reset.SOURCES[0], broken])


@pytest.mark.parametrize("output", [
    "samples = 561\ncompleted = 3 of 4\nunknown_outputs = 0\n",
    "samples = 12\ncompleted = 4 of 4\nunknown_outputs = 0\n",
    "samples = 561\ncompleted = 4 of 4\n",
    "samples = 561\ncompleted = 4 of 4\nunknown_outputs = 1\n",
])
def test_an_unfinished_or_garbled_run_fails(output):
    with pytest.raises(reset.ResetTestError):
        reset.parse(output)
