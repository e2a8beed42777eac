import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import waves  # noqa: E402
import whole  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "whole.py")


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def square(time, period, duty, high):
    return np.where((time % period) < duty * period, high, 0.0)


def test_crossings_rising_and_falling():
    t = np.linspace(0, 3.5e-6, 3501)
    ramp = (t % 1e-6) / 1e-6
    rises = waves.crossings(t, ramp, 0.25)
    falls = waves.crossings(t, ramp, 0.25, rising=False)
    assert rises == pytest.approx([0.25e-6, 1.25e-6, 2.25e-6, 3.25e-6], abs=2e-9)
    assert falls == pytest.approx([1e-6, 2e-6, 3e-6], abs=2e-9)


def test_mean_of_a_quarter_duty_square():
    t = np.linspace(0, 10e-6, 100001)
    wave = square(t, 1e-6, 0.25, 2.0)
    assert waves.mean(t, wave, 2e-6, 6e-6) == pytest.approx(0.5, rel=2e-3)


def test_mean_outside_the_run_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(waves.WaveError):
        waves.mean(t, t, 0.5, 1.5)


def test_last_cycles_needs_enough_edges():
    edges = np.array([1.0, 2.0, 3.0])
    assert waves.last_cycles(edges, 2) == (1.0, 3.0)
    with pytest.raises(waves.WaveError):
        waves.last_cycles(edges, 3)


def test_settling_sees_a_rising_mean():
    t = np.linspace(0, 40e-6, 40001)
    value = 1.0 + 1e-3 * t / 1e-6
    edges = np.arange(0, 41) * 1e-6
    last, change = waves.settling(t, value, edges, 10)
    assert last == pytest.approx(1.035, abs=1e-5)
    assert change == pytest.approx(10e-3, rel=1e-3)


def clocked(t, vstore, **extra):
    columns = {"time": t, "vstore": vstore, "ck": square(t, 1e-6, 0.5, 0.3)}
    columns.update(extra)
    return columns


def test_effic_known_powers(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    columns = clocked(t, np.full_like(t, 1.5), vok=np.full_like(t, 1.5),
                      vin=np.full_like(t, 0.35), iin=np.full_like(t, 300e-9),
                      iload=np.full_like(t, 25e-9))
    columns["vstore"][100] = 1.7
    figures = whole.effic(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["eff_pct"] == pytest.approx(100 * 37.5 / 105, rel=1e-3)
    assert figures["vpeak_v"] == pytest.approx(1.7)
    assert figures["settled"] == 1


def test_effic_refuses_reversed_input_current(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    columns = clocked(t, np.full_like(t, 1.5), vok=np.full_like(t, 1.5),
                      vin=np.full_like(t, 0.35), iin=np.full_like(t, -300e-9),
                      iload=np.full_like(t, 25e-9))
    with pytest.raises(waves.WaveError):
        whole.effic(waves.read(write(tmp_path / "w.txt", columns)))


def test_settle_counts_vok_edges_in_both_orders(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    vstore = np.full_like(t, 1.3)
    rise_then_fall = np.where((t > 5e-6) & (t < 20e-6), 1.3, 0.0)
    figures = whole.settle(waves.read(write(tmp_path / "a.txt", clocked(t, vstore, vok=rise_then_fall))))
    assert figures["vok_rise"] == 1 and figures["vok_falls"] == 1
    assert figures["vok_rise_us"] == pytest.approx(5, abs=0.01)
    fall_then_rise = np.where(t > 20e-6, 1.3, 0.0)
    figures = whole.settle(waves.read(write(tmp_path / "b.txt", clocked(t, vstore, vok=fall_then_rise))))
    assert figures["vok_rise"] == 1 and figures["vok_falls"] == 0
    assert figures["vok_rise_us"] == pytest.approx(20, abs=0.01)


def test_logic_ignores_a_discharged_store(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    vstore = np.where(t < 20e-6, 0.2 * t / 20e-6, 1.3)
    vok = np.where(t < 20e-6, 0.15 * np.sin(t / 1e-7) ** 2, 0.0)
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, vstore, vok=vok))))
    assert figures["vok_rise"] == 0


def test_settle_means_over_regulation_cycles(tmp_path):
    t = np.linspace(0, 100e-6, 100001)
    saw = 1.45 + 0.1 * ((t % 10e-6) / 10e-6)
    stop = np.where((t % 10e-6) > 8e-6, saw, 0.0)
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, saw, vok=saw, stop=stop))))
    assert figures["regulating"] == 1
    assert figures["vout_v"] == pytest.approx(1.50, abs=1e-3)


def test_start_first_edge_either_phase(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.30")
    t = np.linspace(0, 200e-6, 20001)
    early = np.clip((t - 40e-6) / 10e-6, 0, 1) * 0.3
    late = np.clip((t - 80e-6) / 10e-6, 0, 1) * 0.3
    vin = np.full_like(t, 0.28)
    for ph1, ph2 in ((early, late), (late, early)):
        figures = whole.start(waves.read(write(tmp_path / "w.txt", {"time": t, "ph1": ph1, "ph2": ph2, "vin": vin})))
        assert figures["first_edge_us"] == pytest.approx(48.4, abs=0.05)
        assert figures["first_edge_step_us"] == pytest.approx(49, abs=0.05)


def test_start_without_an_edge_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.30")
    t = np.linspace(0, 200e-6, 201)
    flat = np.full_like(t, 0.2)
    vin = np.full_like(t, 0.3)
    with pytest.raises(waves.WaveError):
        whole.start(waves.read(write(tmp_path / "w.txt", {"time": t, "ph1": flat, "ph2": flat, "vin": vin})))


def test_offleak_magnitude_and_lowest_vok(tmp_path):
    t = np.linspace(0, 1e-3, 1001)
    for sign in (1, -1):
        vok = np.where(t > 0.8e-3, 1.1, 1.2)
        columns = {"time": t, "iin": np.full_like(t, sign * 2e-9), "vok": vok,
                   "vstore": np.full_like(t, 1.2)}
        figures = whole.offleak(waves.read(write(tmp_path / "w.txt", columns)))
        assert figures["iin_na"] == pytest.approx(2.0)
        assert figures["vok_v"] == pytest.approx(1.1)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time vstore\n0 1\n1e-6 x\n")
    with pytest.raises(waves.WaveError):
        waves.read(bad)
    short = tmp_path / "short.txt"
    short.write_text("time vstore\n0 1\n1e-6\n")
    with pytest.raises(waves.WaveError):
        waves.read(short)
    noheader = tmp_path / "noheader.txt"
    noheader.write_text("0 1\n1e-6 2\n")
    with pytest.raises(waves.WaveError):
        waves.read(noheader)


def test_command_line_fails_on_missing_column(tmp_path):
    t = np.linspace(0, 1e-3, 11)
    path = write(tmp_path / "w.txt", {"time": t, "vstore": t})
    run = subprocess.run([sys.executable, SCRIPT, "offleak", str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


def test_ctrlpow_over_one_regulation_cycle(tmp_path):
    t = np.linspace(0, 30e-6, 30001)
    saw = 1.45 + 0.1 * ((t % 10e-6) / 10e-6)
    stop = np.where((t % 10e-6) > 8e-6, saw, 0.0)
    burst = (t % 10e-6) < 2e-6
    columns = clocked(t, saw, stop=stop, vin=np.full_like(t, 0.35),
                      iring=np.where(burst, 100e-9, 0.0), vck=np.full_like(t, 0.35),
                      idrv=np.zeros_like(t), idet=np.full_like(t, 2e-9))
    figures = whole.ctrlpow(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["regulating"] == 1
    assert figures["p_ring_nw"] == pytest.approx(7.0, rel=2e-3)
    assert figures["p_det_nw"] == pytest.approx(3.0, rel=2e-3)
