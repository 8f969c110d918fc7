import numpy as np
import pytest

from doowell import channel
from doowell.results import ResultError, read_wrdata

VDD = 1.8
PLAN = channel.schedule()
T = PLAN["tper"]
CODES = {"a": 19, "b": 20}  # trim codes from 31 once calibrated


def square(time, edges, start=0):
    """A logic waveform that toggles at each edge time, with 50 ps edges."""
    level = np.full_like(time, float(start))
    for index, edge in enumerate(sorted(edges)):
        target = float((start + index + 1) % 2)
        share = np.clip((time - edge) / 50e-12, 0, 1)
        level = np.where(time >= edge, level * (1 - share) + target * share, level)
    return level * VDD


def scenario(**change):
    time = np.arange(0, PLAN["tstop"], 0.1e-9)
    done = PLAN["trel"] + 45.3 * T
    wake = PLAN["tenhigh"] + 8.2 * T
    edges = {
        "v(rst_n)": ([PLAN["trel"]], 0),
        "v(en)": ([PLAN["tenlow"], PLAN["tenhigh"]], 1),
        "v(tripa)": ([], 0),
        "v(tripb)": ([], 0),
        "v(alarm)": ([PLAN["tstrike"] + 1.2 * T, PLAN["tenlow"] + 0.6 * T], 0),
        "v(clr)": ([done, PLAN["tenlow"] + 0.5 * T, wake], 1),
        "v(cal_done)": ([done], 0),
        "v(cal_err)": ([], 0),
    }
    edges.update(change)
    columns = {"time": time}
    for name, (times, start) in edges.items():
        columns[name] = square(time, times, start)
    for latch, code in CODES.items():
        for bit in range(5):
            high = (code >> bit) & 1
            columns.setdefault(f"v(trim{latch}{bit})", square(time, [] if high else [done - 2 * T], 1))
    columns["v(xch.inw)"] = np.full_like(time, 0.7)
    columns["v(xch.inr)"] = np.full_like(time, 0.69)
    # different supply currents in calibration, idle and after the strike catch a wrong power window
    supply = np.full_like(time, -45e-6)
    supply[time >= done] = -20e-6
    supply[time >= PLAN["tidle"] + channel.IDLE_CYCLES * T] = -70e-6
    columns["i(vdd)"] = supply
    return columns


def test_a_working_channel():
    out = channel.figures(scenario(), PLAN, VDD)
    assert out["works"] == 1
    assert out["cal_cycles"] == pytest.approx(45.3, abs=0.01)
    assert out["idle_alarms"] == 0
    assert out["power_uw"] == pytest.approx(36.0, rel=1e-3)
    assert out["strike_latency_cycles"] == pytest.approx(1.2, abs=0.01)
    assert out["wake_alarms"] == 0
    assert (out["code_a"], out["code_b"]) == (19, 20)


def test_codes_in_both_orders_and_bit_order():
    columns = scenario()
    swapped = dict(columns)
    for bit in range(5):
        swapped[f"v(trima{bit})"], swapped[f"v(trimb{bit})"] = columns[f"v(trimb{bit})"], columns[f"v(trima{bit})"]
    out = channel.figures(swapped, PLAN, VDD)
    assert (out["code_a"], out["code_b"]) == (20, 19)
    # bits read from the top down would give 25 and 5
    reversed_a = dict(columns)
    for bit in range(5):
        reversed_a[f"v(trima{bit})"] = columns[f"v(trima{4 - bit})"]
    assert channel.figures(reversed_a, PLAN, VDD)["code_a"] == 25


def test_schedule_from_the_deck_that_ran(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(channel.DECK.read_text().replace("tstrike=4262.5n", "tstrike=611n"))
    assert channel.schedule(deck)["tstrike"] == pytest.approx(611e-9)
    with pytest.raises(ResultError):
        channel.schedule(tmp_path / "missing.sp")


def test_an_idle_trip_is_an_alarm():
    trip = PLAN["tidle"] + 40 * T + 1e-9
    out = channel.figures(scenario(**{"v(tripb)": ([trip + T / 2, trip + 1.5 * T], 0)}), PLAN, VDD)
    assert out["idle_alarms"] == 1
    assert out["works"] == 0


def test_a_late_or_early_alarm_fails():
    late = scenario(**{"v(alarm)": ([PLAN["tstrike"] + 2.5 * T, PLAN["tenlow"] + 0.6 * T], 0)})
    assert channel.figures(late, PLAN, VDD)["works"] == 0
    early = scenario(**{"v(alarm)": ([PLAN["tstrike"] - T, PLAN["tenlow"] + 0.6 * T], 0)})
    assert channel.figures(early, PLAN, VDD)["works"] == 0


def test_calibration_error_or_none_fails():
    error = scenario(**{"v(cal_err)": ([PLAN["trel"] + 45.3 * T], 0)})
    assert channel.figures(error, PLAN, VDD)["works"] == 0
    never = scenario(**{"v(cal_done)": ([], 0)})
    out = channel.figures(never, PLAN, VDD)
    assert out["works"] == 0
    assert out["cal_cycles"] > 64


def test_an_alarm_on_waking_is_counted():
    wake = PLAN["tenhigh"] + 8.2 * T
    out = channel.figures(scenario(**{"v(alarm)": ([PLAN["tstrike"] + 1.2 * T, PLAN["tenlow"] + 0.6 * T, wake + 3 * T], 0)}), PLAN, VDD)
    assert out["wake_alarms"] == 1
    stuck = scenario(**{"v(clr)": ([PLAN["trel"] + 45.3 * T, PLAN["tenlow"] + 0.5 * T], 1)})
    assert channel.figures(stuck, PLAN, VDD)["wake_alarms"] == 1


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "channel.dat").write_text(" time v(clk)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    with pytest.raises(ResultError):
        read_wrdata(tmp_path / "channel.dat", channel.VECTORS)


def test_clear_low_in_reset_fails():
    dead = scenario(**{"v(clr)": ([PLAN["trel"] + 45.3 * T, PLAN["tenlow"] + 0.5 * T, PLAN["tenhigh"] + 8.2 * T], 0)})
    assert channel.figures(dead, PLAN, VDD)["works"] == 0


def test_a_run_ended_at_a_calibration_error():
    error_at = PLAN["trel"] + 45.3 * T
    columns = scenario(**{"v(cal_err)": ([error_at], 0)})
    kept = columns["time"] <= error_at + 2 * T
    out = channel.figures({name: value[kept] for name, value in columns.items()}, PLAN, VDD)
    assert (out["works"], out["cal_err"]) == (0, 1)
    assert out["cal_cycles"] == pytest.approx(45.3, abs=0.01)
    assert "idle_alarms" not in out and "power_uw" not in out


def test_a_run_ended_early_without_an_error_fails():
    columns = scenario()
    kept = columns["time"] <= PLAN["trel"] + 47.3 * T
    with pytest.raises(ResultError):
        channel.figures({name: value[kept] for name, value in columns.items()}, PLAN, VDD)
