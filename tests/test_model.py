import math
import subprocess

import numpy as np
import pytest

from doowell.icarus import compile_model_bench
from doowell import model
from doowell.bench import PERIOD, falling_edge, rising_edge
from doowell.signals import MeasurementError

R = 10e3
TAP = 100.0
C = 2.0e-12
GRID = np.arange(0.0, 200e-9, 0.02e-9)


# STRIKE AND CHAIN
def test_strike_charge_is_amplitude_times_width():
    current = model.strike_current(GRID, 30e-6, 20e-9, 10e-9)
    assert np.trapezoid(current, GRID) == pytest.approx(30e-6 * 10e-9, rel=1e-3)
    assert current[GRID < 20e-9].max() == 0.0
    assert current.max() == pytest.approx(30e-6, rel=1e-6)


def test_well_settles_to_ir_with_its_time_constant():
    current = np.where(GRID > 0, 5e-6, 0.0)
    well, lag = model.chain_response(GRID, current, R, TAP, C)
    tau = (R + TAP) * C
    assert well[-1] == pytest.approx(5e-6 * R, rel=1e-3)
    assert np.interp(tau, GRID, well) == pytest.approx(5e-6 * R * (1 - math.exp(-1)), rel=1e-2)
    assert np.array_equal(well, lag)


def test_follower_lag_trails_the_well():
    current = np.where(GRID > 0, 5e-6, 0.0)
    well, lag = model.chain_response(GRID, current, R, TAP, C, tau_f=8e-9)
    assert np.all(lag <= well + 1e-12)
    assert lag[-1] == pytest.approx(well[-1], rel=1e-3)
    # two poles: the lag's delay at the well's 63% point is about tau_f
    crossing = GRID[np.argmax(lag > well[-1] * (1 - math.exp(-1)))]
    assert 20e-9 + 4e-9 < crossing < 20e-9 + 12e-9


def test_chain_refuses_a_ragged_grid():
    with pytest.raises(MeasurementError):
        model.chain_response(np.array([0, 1e-9, 3e-9]), np.zeros(3), R, TAP, C)
    with pytest.raises(MeasurementError):
        model.chain_response(GRID, np.zeros(3), R, TAP, C)


# FITS
def synthetic(capacitance=2.2e-12, gain=0.85, tau_f=7e-9):
    current = model.strike_current(GRID, 10e-6, 10e-9, 10e-9)
    well, lag = model.chain_response(GRID, current, R, TAP, capacitance, tau_f)
    return current, well, gain * lag


@pytest.mark.parametrize("capacitance", [1.1e-12, 2.2e-12, 4.4e-12])
def test_well_capacitance_fit_finds_known_value(capacitance):
    current, well, _ = synthetic(capacitance)
    found = model.fit_capacitance(GRID, well, current, R, TAP, np.ones_like(GRID, dtype=bool))
    assert found == pytest.approx(capacitance, rel=0.01)


def test_well_capacitance_fit_refuses_garbled_input():
    current, well, _ = synthetic()
    well[100] = np.nan
    with pytest.raises(MeasurementError):
        model.fit_capacitance(GRID, well, current, R, TAP, np.ones_like(GRID, dtype=bool))


@pytest.mark.parametrize("tau_f", [2e-9, 7e-9, 14e-9])
def test_follower_fit_finds_gain_and_lag(tau_f):
    current, _, differential = synthetic(2.2e-12, 0.85, tau_f)
    instants = np.arange(12.45e-9, 180e-9, PERIOD / 2)
    samples = np.interp(instants, GRID, differential)
    gain, found = model.fit_follower(GRID, current, R, TAP, 2.2e-12, instants, samples)
    assert gain == pytest.approx(0.85, rel=0.01)
    assert found == pytest.approx(tau_f, rel=0.03)


def test_follower_fit_refuses_too_few_samples():
    current, _, differential = synthetic()
    with pytest.raises(MeasurementError):
        model.fit_follower(GRID, current, R, TAP, 2.2e-12, [20e-9, 30e-9], [0.01, 0.02])


# SAMPLING INSTANTS
def phase_wave(edges, delay, vdd=1.8):
    time = np.arange(0.0, 210e-9, 0.01e-9)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge + delay) & (time < edge + delay + 4e-9)] = vdd
    return time, wave


def test_sampling_delay_from_phi_rises():
    edges = [rising_edge(n) for n in range(1, 7)]
    time, wave = phase_wave(edges, 0.42e-9)
    assert model.sampling_delay(time, wave, edges, 1.8) == pytest.approx(0.42e-9, abs=0.02e-9)


def test_sampling_delay_refuses_the_other_edge():
    time, wave = phase_wave([falling_edge(n) for n in range(1, 7)], 0.42e-9)
    with pytest.raises(MeasurementError):
        model.sampling_delay(time, wave, [rising_edge(n) for n in range(1, 7)], 1.8)


# TRIP TABLE
def test_trip_table_interpolates_and_extends_with_the_mean_step():
    table = model.trip_table({9: -9.0, 10: -3.0, 19: 51.0, 20: 57.5})
    assert table[10] == pytest.approx(-3.0)
    assert table[15] == pytest.approx(-3.0 + 5 * 6.0)
    step = (57.5 + 9.0) / 11
    assert table[31] == pytest.approx(57.5 + 11 * step)
    assert table[0] == pytest.approx(-9.0 - 9 * step)


@pytest.mark.parametrize("measured", [{9: 1.0}, {9: 5.0, 10: 4.0}, {9: 1.0, 32: 60.0}, {9: 1.0, 10: math.nan}])
def test_trip_table_refuses_garbled_points(measured):
    with pytest.raises(MeasurementError):
        model.trip_table(measured)


# FILES AND FIGURES
def test_parameter_file_lines(tmp_path):
    table = {code: 6.4 * (code - 12.5) for code in range(32)}
    path = tmp_path / "model.params"
    model.write_parameters(path, {"well_r_ohm": 10012.5}, table, table)
    lines = path.read_text().splitlines()
    assert lines[0] == "well_r_ohm 10012.5"
    assert "trip_b_mv 31 118.400000" in lines
    assert len(lines) == 65


def test_parameter_file_refuses_missing_codes_and_nan(tmp_path):
    table = {code: float(code) for code in range(32)}
    with pytest.raises(MeasurementError):
        model.write_parameters(tmp_path / "p", {"well_c_f": math.nan}, table, table)
    del table[5]
    with pytest.raises(MeasurementError):
        model.write_parameters(tmp_path / "p", {}, table, table)


def test_read_figures():
    text = "code_a = 21\nnote\nmodel_mdc_ua = 24.5911\n"
    assert model.read_figures(text, ("code_a", "model_mdc_ua")) == {"code_a": 21.0, "model_mdc_ua": 24.5911}
    with pytest.raises(MeasurementError):
        model.read_figures(text, ("code_a", "worst_phase"))
    with pytest.raises(MeasurementError):
        model.read_figures("model_mdc_ua = x\n", ("model_mdc_ua",))
    with pytest.raises(MeasurementError):
        model.read_figures("code_a = 1\ncode_a = 2\n", ("code_a",))


@pytest.mark.parametrize("pair", [(22.0, 25.0), (28.0, 25.0)])
def test_error_in_both_directions(pair):
    assert model.error_pct(*pair) == pytest.approx(12.0)


def test_error_refuses_a_missing_figure():
    with pytest.raises(MeasurementError):
        model.error_pct(0.0, 25.0)
    with pytest.raises(MeasurementError):
        model.error_pct(25.0, -1.0)


# THE MODEL IN ICARUS
@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "mdc.vvp"
    compile_model_bench(model.MDC_BENCH, image)
    return image


def run_image(image, params):
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}", "+phases=8", "+refine=0"],
                          capture_output=True, text=True, timeout=120)


def test_model_reads_its_parameters(model_image, tmp_path):
    # R_s halved: the well's response to the same strike halves and the current to detect rises
    table = {code: 6.4 * (code - 12.5) for code in range(32)}
    results = {}
    for resistance in (10e3, 5e3):
        params = tmp_path / f"r{resistance:.0f}.params"
        model.write_parameters(params, {"well_r_ohm": resistance, "follower_tau_ns": 10.0}, table, table)
        result = run_image(model_image, params)
        assert result.returncode == 0, result.stdout + result.stderr
        results[resistance] = model.read_figures(result.stdout, ("model_mdc_ua", "code_a", "threshold_a_mv"))
    assert results[10e3]["code_a"] == 21
    assert results[10e3]["threshold_a_mv"] == pytest.approx(6.4 * 8.5, abs=0.01)
    assert 20.0 < results[10e3]["model_mdc_ua"] < 30.0
    assert 1.3 < results[5e3]["model_mdc_ua"] / results[10e3]["model_mdc_ua"] < 1.7


@pytest.mark.parametrize("text", ["well_r_ohm\n", "well_radius 3\n", "trip_a_mv 40 1.0\n", "well_c_f -2e-12\n"])
def test_model_refuses_a_garbled_parameter_file(model_image, tmp_path, text):
    params = tmp_path / "bad.params"
    params.write_text(text)
    result = run_image(model_image, params)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr


def test_model_refuses_a_missing_parameter_file(model_image, tmp_path):
    result = run_image(model_image, tmp_path / "none.params")
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
