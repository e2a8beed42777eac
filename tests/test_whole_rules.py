import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import waves  # noqa: E402
import whole  # noqa: E402

import wavefiles  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "whole.py")


def write(path, columns):
    return wavefiles.write_columns(path, columns)


def run(path, bench):
    return wavefiles.run_script(SCRIPT, bench, path)


def test_burst_current_counts_only_the_running_part():
    t = np.linspace(0, 100e-6, 10001)
    vstore = np.full_like(t, 1.4)
    stop = np.where(t < 40e-6, 0.0, 1.4)
    iin = np.where(t < 40e-6, 2e-6, 5e-9)
    w = {"time": t, "vstore": vstore, "stop": stop, "iin": iin}
    assert whole.burst_current(w, (0.0, 100e-6)) == pytest.approx(2e-6, rel=1e-3)
    # the same window read the other way round: stop high first
    w["stop"] = stop[::-1].copy()
    w["iin"] = iin[::-1].copy()
    assert whole.burst_current(w, (0.0, 100e-6)) == pytest.approx(2e-6, rel=1e-3)


def test_burst_current_without_a_running_part_is_none():
    t = np.linspace(0, 10e-6, 101)
    w = {"time": t, "vstore": np.full_like(t, 1.4), "stop": np.full_like(t, 1.4), "iin": np.ones_like(t)}
    assert whole.burst_current(w, (0.0, 10e-6)) is None


def phases(t, start, period, vin):
    """Two non-overlapping phases that are unpowered before start."""
    on = t >= start
    ph1 = np.where(on & (((t - start) % period) < 0.45 * period), vin, 0.0)
    ph2 = np.where(on & ((((t - start) % period) >= 0.5 * period) & (((t - start) % period) < 0.95 * period)), vin, 0.0)
    return ph1, ph2


def test_restart_known_delay_and_worst_of_two():
    t = np.linspace(0, 400e-6, 40001)
    vin = np.full_like(t, 0.35)
    vstore = np.full_like(t, 1.45)
    # stop high from 50 to 100 us and from 200 to 260 us; the clock restarts 30 us
    # after the first fall and 70 us after the second
    stop = np.where(((t > 50e-6) & (t < 100e-6)) | ((t > 200e-6) & (t < 260e-6)), 1.45, 0.0)
    ph1 = np.zeros_like(t)
    ph2 = np.zeros_like(t)
    for begin, end in ((0, 50e-6), (130e-6, 200e-6), (330e-6, 400e-6)):
        a, b = phases(t, begin, 10e-6, 0.35)
        inside = (t >= begin) & (t < end)
        ph1[inside] = a[inside]
        ph2[inside] = b[inside]
    w = {"time": t, "vin": vin, "vstore": vstore, "stop": stop, "ph1": ph1, "ph2": ph2}
    assert whole.restart(w) == pytest.approx(70e-6, abs=0.1e-6)


def test_restart_ignores_a_phase_that_stays_high():
    # a phase held high through the fall is no restart; the first real toggle is
    t = np.linspace(0, 200e-6, 20001)
    vin = np.full_like(t, 0.35)
    stop = np.where(t < 50e-6, 1.45, 0.0)
    ph1 = np.where(t < 120e-6, 0.35, 0.0)
    ph1[(t >= 150e-6) & (t < 160e-6)] = 0.35
    w = {"time": t, "vin": vin, "vstore": np.full_like(t, 1.45), "stop": stop,
         "ph1": ph1, "ph2": np.zeros_like(t)}
    assert whole.restart(w) == pytest.approx(100e-6, abs=0.1e-6)


def test_restart_with_no_edge_after_a_fall_fails():
    t = np.linspace(0, 100e-6, 1001)
    w = {"time": t, "vin": np.full_like(t, 0.35), "vstore": np.full_like(t, 1.45),
         "stop": np.where(t < 50e-6, 1.45, 0.0), "ph1": np.zeros_like(t), "ph2": np.zeros_like(t)}
    with pytest.raises(waves.WaveError):
        whole.restart(w)


def test_handback_known_drop_recovery_and_vok(tmp_path):
    t = np.linspace(0, 3e-3, 30001)
    pwroff = np.where(t < 2e-3, 1.32, 0.0)
    # the store dips 40 mV after the hand-back and is back 100 us later
    dip = 0.04 * np.clip(1 - np.abs(t - 2.05e-3) / 50e-6, 0, None)
    vstore = 1.2 - dip
    vok = np.where((t > 2.04e-3) & (t < 2.06e-3), 0.0, vstore)
    s2 = np.where(t < 2.01e-3, 0.4, 1.25)
    code, figures = run(write(tmp_path / "w.txt", {"time": t, "vstore": vstore, "vok": vok,
                                                  "pwroff": pwroff, "s2": s2}), "handback")
    assert code == 0
    assert figures["drop_mv"] == pytest.approx(40, abs=0.1)
    assert figures["s2_handback_v"] == pytest.approx(0.4)
    assert figures["vok_falls"] == 1
    assert figures["recover_us"] == pytest.approx(100, abs=1)


def test_handback_without_a_fall_fails(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    code, _ = run(write(tmp_path / "w.txt", {"time": t, "vstore": np.full_like(t, 1.2),
                                            "vok": np.full_like(t, 1.2), "pwroff": np.full_like(t, 1.32),
                                            "s2": np.zeros_like(t)}), "handback")
    assert code != 0
