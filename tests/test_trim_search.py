import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_search as ts  # noqa: E402


def ramp_with_output(trip, hysteresis):
    """vstore up 1.0 to 1.4 V and back over 2 s, output high above the trips."""
    times = np.linspace(0.0, 2.0, 4001)
    vstore = np.where(times < 1.0, 1.0 + 0.4 * times, 1.4 - 0.4 * (times - 1.0))
    output = np.zeros_like(times)
    state = False
    for i, level in enumerate(vstore):
        if not state and level >= trip:
            state = True
        elif state and level <= trip - hysteresis:
            state = False
        output[i] = level if state else 0.0
    return times, vstore, output


def test_crossing_on_known_ramp():
    times = np.linspace(0.0, 1.0, 11)
    values = 2.0 * times
    assert ts.crossing(times, values, 0.5, "rise") == pytest.approx(0.25)
    assert ts.crossing(times[::-1] * -1 + 1, values[::-1], 0.5, "fall") == pytest.approx(0.75)


def test_crossing_edge_is_respected():
    times = np.linspace(0.0, 1.0, 101)
    values = np.sin(2 * np.pi * times)
    assert ts.crossing(times, values, 0.5, "rise") == pytest.approx(1 / 12, abs=2e-3)
    assert ts.crossing(times, values, 0.5, "fall") == pytest.approx(5 / 12, abs=2e-3)


def test_crossing_missing_raises():
    times = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ts.MeasureError):
        ts.crossing(times, times, 2.0, "rise")
    with pytest.raises(ts.MeasureError):
        ts.crossing(times, times, 0.5, "fall")


def test_trip_levels_and_hysteresis():
    times, vstore, output = ramp_with_output(1.21, 0.06)
    rise = ts.trip_level(times, vstore, output, "rise")
    fall = ts.trip_level(times, vstore, output, "fall", after=1.0)
    assert rise == pytest.approx(1.21, abs=1e-3)
    assert fall == pytest.approx(1.15, abs=1e-3)
    assert rise - fall == pytest.approx(0.06, abs=2e-3)


def test_pick_code_closest_in_both_orders():
    trips = {0: 1.12, 1: 1.15, 2: 1.18, 3: 1.21, 4: 1.24}
    assert ts.pick_code(trips) == 3
    reverse = {4 - code: trip for code, trip in trips.items()}
    assert ts.pick_code(reverse) == 1
    assert ts.pick_code({5: 1.19, 6: 1.23}) == 5
    assert ts.pick_code({6: 1.23, 5: 1.19}) == 5
    with pytest.raises(ts.MeasureError):
        ts.pick_code({})


def test_worst_error_in_both_orders():
    assert ts.worst_error([1.19, 1.23]) == pytest.approx(0.03)
    assert ts.worst_error([1.23, 1.19]) == pytest.approx(0.03)
    assert ts.worst_error([1.17, 1.21]) == pytest.approx(0.03)
    with pytest.raises(ts.MeasureError):
        ts.worst_error([])


def test_ripple_step_figures():
    assert ts.ripple_step(0.30) == pytest.approx(3.75e-3)
    assert ts.ripple_step(0.38) == pytest.approx(8.75e-3)


def test_read_table(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("0 1.0 0 2.0\n1e-3 1.1 1e-3 2.1\n")
    times, first, second = ts.read_table(str(path), 2)
    assert list(times) == [0.0, 1e-3]
    assert list(second) == [2.0, 2.1]


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(ts.MeasureError):
        ts.read_table(str(tmp_path / "absent.txt"), 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.0 0 2.0\n1e-3 x 1e-3 2.1\n")
    with pytest.raises(ts.MeasureError):
        ts.read_table(str(garbled), 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1.0 0\n1e-3 1.1 1e-3\n")
    with pytest.raises(ts.MeasureError):
        ts.read_table(str(short), 2)


def test_script_fails_without_simulator_input(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "none.sp"),
               SIGNOFF_NETLIST=str(tmp_path / "none.sp"), SIGNOFF_DIR=str(tmp_path))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "trim_search.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "vth_err_mv" not in result.stdout


def test_same_die_agrees_and_catches_another_die():
    die = (0.3467, 0.4654)
    assert ts.same_die(die, (0.3468, 0.4653))
    assert not ts.same_die(die, (0.3497, 0.4654))
    assert not ts.same_die((0.3497, 0.4654), die)
    assert not ts.same_die(die, (0.3467, 0.4604))
    with pytest.raises(ts.MeasureError):
        ts.same_die(die, (0.3467,))


def test_die_signature_takes_the_settled_values(tmp_path):
    path = tmp_path / "die.txt"
    path.write_text("0 0.1 0 0.2\n1e-3 0.3 1e-3 0.4\n2e-3 0.3467 2e-3 0.4654\n")
    assert ts.die_signature(str(path)) == (pytest.approx(0.3467), pytest.approx(0.4654))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0\n")
    with pytest.raises(ts.MeasureError):
        ts.die_signature(str(garbled))


def trip_record(code=3, rises=(1.20, 1.19), falls=(1.14, 1.13), stop=1.45, rising=None):
    rising = rising if rising is not None else {3: 1.200, 4: 1.221}
    return dict(code=code, rises=list(rises), falls=list(falls), stop=stop, rising=dict(rising))


def test_largest_shift_known_and_both_orders():
    first = trip_record()
    second = trip_record(rises=(1.203, 1.19), falls=(1.14, 1.126), stop=1.451)
    assert ts.largest_shift(first, second) == pytest.approx(0.004)
    assert ts.largest_shift(second, first) == pytest.approx(0.004)
    moved_search = trip_record(rising={3: 1.200, 4: 1.230})
    assert ts.largest_shift(first, moved_search) == pytest.approx(0.009)
    moved_stop = trip_record(stop=1.437)
    assert ts.largest_shift(moved_stop, first) == pytest.approx(0.013)


def test_largest_shift_needs_the_same_trips():
    with pytest.raises(ts.MeasureError):
        ts.largest_shift(trip_record(code=3), trip_record(code=4))
    with pytest.raises(ts.MeasureError):
        ts.largest_shift(trip_record(), trip_record(rises=(1.20,)))


def test_script_rejects_unknown_arguments(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "none.sp"),
               SIGNOFF_NETLIST=str(tmp_path / "none.sp"), SIGNOFF_DIR=str(tmp_path))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "trim_search.py")
    result = subprocess.run([sys.executable, script, "--rate"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "vth_err_mv" not in result.stdout


def test_ramp_passes_the_levels_in_order():
    params = ts.ramp_params(1.10, 1.24, 0.98, 10.0)
    assert params["t1"] < params["th"] < params["t2"] < params["t3"] < params["t4"]
    assert params["v1"] == 1.10 and params["v2"] == params["v3"] == 1.24 and params["v4"] == 0.98
    assert params["t2"] - params["th"] == pytest.approx(0.014)
    assert params["t4"] - params["t3"] == pytest.approx(0.026)
