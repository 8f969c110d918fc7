import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "scripts"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


threshold = load("plot_threshold")
detection = load("plot_detection")
calibration = load("plot_calibration")
DatasheetError = threshold.datasheet.DatasheetError


# THRESHOLD
def test_samples_in_sample_order():
    table = threshold.sample_figures(CASE / "run", corners=("tt",))["tt"]
    assert table.tolist() == [[50.5, 56.0, 61.25], [49.5, 52.0, 40.75], [53.0, 54.0, 70.0]]


def test_samples_against_the_run_means():
    samples = threshold.sample_figures(CASE / "run", corners=("tt",))
    threshold.check_against_run(samples, {"threshold_mean": {"tt": [51.0]}, "threshold_mean_b": {"tt": [54.0]}})
    with pytest.raises(DatasheetError):
        threshold.check_against_run(samples, {"threshold_mean": {"tt": [54.0]}, "threshold_mean_b": {"tt": [51.0]}})


def test_missing_corner_or_sample_figure_fails(tmp_path):
    with pytest.raises(DatasheetError):
        threshold.sample_figures(CASE / "run", corners=("tt", "ss_cold"))
    run = Path(shutil.copytree(CASE / "run", tmp_path / "run"))
    log = run / "spec" / "threshold" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("thresh_b_mv = 52.0\n", ""))
    with pytest.raises(DatasheetError, match="thresh_b_mv"):
        threshold.sample_figures(run, corners=("tt",))


def test_garbled_sample_figure_fails(tmp_path):
    run = Path(shutil.copytree(CASE / "run", tmp_path / "run"))
    log = run / "spec" / "threshold" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("50.5", "50.5mV"))
    with pytest.raises(DatasheetError):
        threshold.sample_figures(run, corners=("tt",))


# DETECTION
def test_sweep_sorted_by_width_with_its_source():
    run, commit, sweep = detection.read_sweep(CASE / "detection.csv", corners=("tt",))
    assert (run, commit) == ("build/detection-map", "abc1234")
    assert sweep["tt"][:, 0].tolist() == [1e-10, 1e-8, 1e-6]
    assert sweep["tt"][1, 1:].tolist() == [2.3e-05, 1.9e-05]


@pytest.mark.parametrize("old, new", [("# swept", "swept"), ("2.3e-05,1.9e-05", "2.3e-05,2.9e-05"),
                                      ("0.0022,", "-0.0022,"), ("5.6e-06,5.5e-06", "5.6e-06,x"),
                                      ("tt,", "ff_hot,")])
def test_garbled_sweep_fails(tmp_path, old, new):
    path = tmp_path / "detection.csv"
    path.write_text((CASE / "detection.csv").read_text().replace(old, new))
    with pytest.raises(DatasheetError):
        detection.read_sweep(path, corners=("tt",))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(DatasheetError, match="detection-map"):
        detection.read_sweep(tmp_path / "detection.csv")


def test_transistor_points():
    values = {"min_detect_current": {"tt": [25.75]}, "picosecond_pulse": {"tt": [0.27375]}}
    (mdc_width, mdc), (short_width, short) = detection.transistor_points(values, corners=("tt",))["tt"]
    assert (mdc_width, short_width) == (10e-9, 100e-12)
    assert mdc == pytest.approx(25.75e-6)
    assert short == pytest.approx(2.7375e-3)
    with pytest.raises(DatasheetError):
        detection.transistor_points(values, corners=("tt", "ff_hot"))


# CALIBRATION TRACE
@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    return calibration.run_trace(tmp_path_factory.mktemp("trace"), 0.0, 20.0)


def test_trace_follows_the_model_to_the_known_codes(trace):
    release, reads = calibration.parse(trace)
    calibration.check_with_model(reads)
    last = {read["latch"]: read for read in reads}
    # trip points of 6.4 mV a code through zero between codes 12 and 13; 20 mV more on B trips it at 9
    assert (last["a"]["code"], last["b"]["code"]) == (21, 18)
    assert last["b"]["done"] == 1 and last["b"]["err"] == 0
    counted = [read for read in reads if read["counted"]]
    assert np.isclose((counted[0]["time"] - release) / calibration.PERIOD_NS, 10.3, atol=0.1)


def test_trace_with_a_changed_code_fails(trace):
    _, reads = calibration.parse(trace)
    changed = next(read for read in reads if read["counted"] and read["latch"] == "b" and read["code"] == 25)
    changed["code"] = 24
    with pytest.raises(calibration.TraceError):
        calibration.check_with_model(reads)


def test_trace_without_reads_fails():
    with pytest.raises(calibration.TraceError):
        calibration.parse("release time=82.000\nread a time=89.500 code=31\n")
