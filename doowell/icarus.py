"""Testbenches of the channel model in Icarus."""
import subprocess
from pathlib import Path

from .tools import tool

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/doowell.sv", "model/channel.sv", "rtl/calibrator.sv")


class IcarusError(RuntimeError):
    pass


def compile_model_bench(bench, image, error=IcarusError):
    """Compiles a testbench of model/ with the channel model and the calibrator; returns the path of vvp."""
    iverilog, vvp = tool("iverilog", error), tool("vvp", error)
    sources = [str(ROOT / path) for path in (bench, *MODEL_SOURCES)]
    build = subprocess.run([iverilog, "-g2012", "-I", str(ROOT / "model"), "-o", str(image)] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise error("iverilog failed: " + build.stderr[-800:])
    return vvp
