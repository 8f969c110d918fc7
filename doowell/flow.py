"""The calibrator through the kit's stock OpenROAD flow: slack at the slow and fast corners, router violations and leakage."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import reset
from .tools import tool

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "rtl" / "flow"
WORK = ROOT / "build" / "flow"
STAGE_DIRS = ("logs", "objects", "reports", "results")
CORES = 2
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
LEAKAGE_CORNER = "fast"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GATE_OPTIONS = ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.1")


class FlowError(RuntimeError):
    pass


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name) or not Path(env[name]).is_dir():
            raise FlowError(f"${name} is not set to a folder")
    # Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
    env["TMPDIR"] = "/tmp"
    return env


def folders(work=WORK, design="calibrator", platform="sky130hd", variant="base"):
    return {name: work / name / platform / design / variant for name in STAGE_DIRS}


def run_flow(env, work=WORK):
    """The stock flow from synthesis to the final report, in a clean run folder."""
    for name in STAGE_DIRS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = [tool("make", FlowError), "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"FLOW_DIR={FLOW_DIR}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    with open(work / "make.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join((work / "make.log").read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow failed ({done.returncode}), build/flow/make.log ends:\n{tail}")


def corner_timing(env, corner, results, work=WORK):
    """(setup, hold) worst slack in ns at one corner, from rtl/flow/timing.tcl."""
    corner_env = {**env, "CORNER_LIB": str(Path(env["PDK_ROOT"]) / LIB_DIR / CORNERS[corner]),
                  "FLOW_RESULTS": str(results), "FLOW_DIR": str(FLOW_DIR),
                  "PLATFORM_DIR": str(Path(env["FLOW_HOME"]) / "platforms" / "sky130hd")}
    log_path = work / f"timing_{corner}.log"
    with open(log_path, "w") as log:
        done = subprocess.run([tool("openroad", FlowError), "-no_init", "-exit", str(FLOW_DIR / "timing.tcl")],
                              cwd=work, env=corner_env, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    return parse_timing(log_path.read_text(), done.returncode, corner)


def parse_timing(text, returncode, corner):
    if returncode != 0 or re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise FlowError(f"the timing run at {corner} failed ({returncode}):\n{text[-2000:]}")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing run at {corner} printed {len(found)} lines of {name}")
        try:
            slacks[name] = float(found[0])
        except ValueError:
            slacks[name] = math.nan
        # An unconstrained design gives INF, which is no slack.
        if not math.isfinite(slacks[name]):
            raise FlowError(f"the timing run at {corner} gave {name} {found[0]!r}")
    return slacks


def route_violations(logs, reports):
    """DRC violations left by the detailed router and nets that break the antenna rule."""
    path = logs / "5_2_route.json"
    if not path.exists():
        raise FlowError(f"{path} was not written")
    metrics = json.loads(path.read_text())
    try:
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, ValueError) as error:
        raise FlowError(f"{path} holds no router count ({error})") from None
    listed = (reports / "5_route_drc.rpt").read_text() if (reports / "5_route_drc.rpt").exists() else ""
    if drc == 0 and re.search(r"violation type", listed, re.IGNORECASE):
        raise FlowError("the router reports no DRC error but 5_route_drc.rpt lists violations")
    return drc + antenna


def leakage_w(report_text, corner=LEAKAGE_CORNER):
    """Total leakage in W at one corner from the power section of the flow's final report."""
    power = report_text.split("finish report_power", 1)
    if len(power) != 2:
        raise FlowError("the flow's final report has no power section")
    block = re.search(rf"^Corner: {corner}\n(.*?)(?=^Corner: |\Z)", power[1], re.MULTILINE | re.DOTALL)
    if block is None:
        raise FlowError(f"the flow's power report has no corner {corner}")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", block.group(1), re.MULTILINE)
    if total is None:
        raise FlowError(f"the flow's power report at {corner} has no Total row")
    return float(total.group(3))


def gate_level(env, results, work=WORK):
    """Failures of the calibrator test and unknown outputs of the reset test on the routed netlist."""
    models = Path(env["PDK_ROOT"]) / CELL_MODELS
    netlist = [results / "6_final.v", models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    figures, _ = reset.run(work / "gate_reset", [reset.SOURCES[0]] + netlist, GATE_OPTIONS)
    image = work / "gate_calibrator" / "calibrator_tb.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run([tool("iverilog", FlowError), "-g2012", *GATE_OPTIONS, "-o", str(image),
                               str(ROOT / "tests" / "cases" / "calibrator_tb.sv")] + [str(path) for path in netlist],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FlowError(f"the routed netlist did not compile in Icarus:\n{compiled.stderr[-2000:]}")
    ran = subprocess.run([tool("vvp", FlowError), "-n", str(image)], capture_output=True, text=True, timeout=600)
    (image.parent / "calibrator_tb.log").write_text(ran.stdout + ran.stderr)
    failures = re.findall(r"^failures = (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or len(failures) != 1:
        raise FlowError(f"the calibrator test on the routed netlist did not finish ({ran.returncode})")
    return {"gate_failures": int(failures[0]), "gate_unknown_outputs": figures["unknown_outputs"]}


def run(work=WORK):
    env = environment()
    for name in ("yosys", "openroad"):
        tool(name, FlowError)
    run_flow(env, work)
    paths = folders(work)
    final = paths["results"] / "6_final.odb"
    if not final.exists() or not (paths["results"] / "6_final.spef").exists():
        raise FlowError("the flow wrote no 6_final.odb and 6_final.spef")
    timing = {corner: corner_timing(env, corner, paths["results"], work) for corner in CORNERS}
    figures = {
        "setup_slack_ns": min(slacks["setup_slack_ns"] for slacks in timing.values()),
        "hold_slack_ns": min(slacks["hold_slack_ns"] for slacks in timing.values()),
        "route_violations": route_violations(paths["logs"], paths["reports"]),
        "leakage_nw": leakage_w((paths["reports"] / "6_finish.rpt").read_text()) * 1e9,
    }
    gates = gate_level(env, paths["results"], work)
    if any(gates.values()):
        raise FlowError(f"the routed netlist fails in Icarus: {gates}")
    figures.update(gates)
    notes = [f"{corner}: setup {slacks['setup_slack_ns']:.4f} ns, hold {slacks['hold_slack_ns']:.4f} ns"
             for corner, slacks in timing.items()]
    notes.append(f"leakage_nw is the flow's report_power of the final netlist at the {LEAKAGE_CORNER} corner "
                 f"({CORNERS[LEAKAGE_CORNER]}), Liberty figures")
    return figures, notes


def main():
    try:
        figures, notes = run()
    except (FlowError, reset.ResetTestError, OSError, subprocess.SubprocessError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
