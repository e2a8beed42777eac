import os
import subprocess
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


def test_windows_hold_both_the_cycles_and_the_time():
    fast = np.arange(0, 101) * 10e-6
    assert np.array(waves.last_windows(fast, 10, 200e-6)) == pytest.approx(
        np.array(((800e-6, 1000e-6), (600e-6, 800e-6))))
    slow = np.arange(0, 31) * 50e-6
    assert np.array(waves.last_windows(slow, 10, 200e-6)) == pytest.approx(
        np.array(((1000e-6, 1500e-6), (500e-6, 1000e-6))))


def test_windows_need_room_for_two():
    edges = np.arange(0, 30) * 10e-6
    with pytest.raises(waves.WaveError):
        waves.last_windows(edges, 10, 200e-6)


def test_settling_of_a_rising_mean():
    t = np.linspace(0, 1e-3, 10001)
    value = 1.0 + 3.0 * t
    windows = ((0.8e-3, 1e-3), (0.4e-3, 0.8e-3))
    last, change, drift = waves.settling(t, value, windows)
    assert last == pytest.approx(1.0027, abs=1e-6)
    assert change == pytest.approx(0.9e-3, rel=1e-3)
    assert drift == pytest.approx(3.0, rel=1e-3)


def clocked(t, vstore, period=2e-6, **extra):
    columns = {"time": t, "vstore": vstore, "ck": square(t, period, 0.5, 0.3)}
    columns.update(extra)
    return columns


def loaded(t, vstore, vok=None, **extra):
    vok = np.where(t > 0, vstore, 0.0) if vok is None else vok
    return clocked(t, vstore, vok=vok, vin=np.full_like(t, 0.35), **extra)


def test_effic_known_powers(tmp_path):
    t = np.linspace(0, 600e-6, 60001)
    columns = loaded(t, np.full_like(t, 1.5), iin=np.full_like(t, 300e-9),
                     iload=np.full_like(t, 25e-9))
    columns["vstore"][100] = 1.7
    figures = whole.effic(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["eff_pct"] == pytest.approx(100 * 37.5 / 105, rel=1e-3)
    assert figures["vpeak_v"] == pytest.approx(1.7)
    assert figures["settled"] == 1 and figures["vok_high"] == 1


def test_effic_refuses_reversed_input_current(tmp_path):
    t = np.linspace(0, 600e-6, 6001)
    columns = loaded(t, np.full_like(t, 1.5), iin=np.full_like(t, -300e-9),
                     iload=np.full_like(t, 25e-9))
    with pytest.raises(waves.WaveError):
        whole.effic(waves.read(write(tmp_path / "w.txt", columns)))


def test_effic_unsettled_prints_no_efficiency(tmp_path):
    t = np.linspace(0, 600e-6, 6001)
    columns = loaded(t, 1.5 - 10.0 * t, iin=np.full_like(t, 300e-9), iload=np.full_like(t, 25e-9))
    figures = whole.effic(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["vok_high"] == 1 and figures["settled"] == 0
    assert "eff_pct" not in figures and "vout_v" not in figures


def test_effic_without_the_load_prints_no_efficiency(tmp_path):
    t = np.linspace(0, 600e-6, 6001)
    vok = np.where(t < 350e-6, 1.5, 0.0)
    columns = loaded(t, np.full_like(t, 1.5), vok=vok, iin=np.full_like(t, 300e-9),
                     iload=np.full_like(t, 1e-9))
    figures = whole.effic(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["vok_high"] == 0
    assert "eff_pct" not in figures and "settled" not in figures
    assert figures["vpeak_v"] == pytest.approx(1.5)


def test_settle_counts_vok_edges_in_both_orders(tmp_path):
    t = np.linspace(0, 600e-6, 60001)
    vstore = np.full_like(t, 1.3)
    rise_then_fall = np.where((t > 5e-6) & (t < 20e-6), 1.3, 0.0)
    figures = whole.settle(waves.read(write(tmp_path / "a.txt", clocked(t, vstore, vok=rise_then_fall))))
    assert figures["vok_rise"] == 1 and figures["vok_falls"] == 1
    assert figures["vok_rise_us"] == pytest.approx(5, abs=0.01)
    fall_then_rise = np.where(t > 20e-6, 1.3, 0.0)
    figures = whole.settle(waves.read(write(tmp_path / "b.txt", clocked(t, vstore, vok=fall_then_rise))))
    assert figures["vok_rise"] == 1 and figures["vok_falls"] == 0
    assert figures["vok_rise_us"] == pytest.approx(20, abs=0.01)


def test_settle_needs_vok_over_both_windows(tmp_path):
    t = np.linspace(0, 600e-6, 60001)
    vstore = np.full_like(t, 1.3)
    for vok in (np.where(t < 500e-6, 1.3, 0.0), np.where(t > 250e-6, 1.3, 0.0)):
        figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, vstore, vok=vok))))
        assert figures["vok_high"] == 0
        assert not {"vout_v", "settled", "settle_mv"} & set(figures)
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, vstore, vok=np.where(t > 150e-6, 1.3, 0.0)))))
    assert figures["vok_high"] == 1
    assert figures["vout_v"] == pytest.approx(1.3)


def test_settle_a_store_still_falling_like_the_fast_corner(tmp_path):
    t = np.linspace(0, 600e-6, 60001)
    vstore = 1.15 - 0.13 * (1 - np.exp(-t / 300e-6))
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, vstore, vok=vstore))))
    assert figures["settled"] == 0 and "vout_v" not in figures
    change = 0.13 * 300e-6 / 200e-6 * (2 * np.exp(-4 / 3) - np.exp(-2) - np.exp(-2 / 3))
    expected = change / 200e-6
    assert figures["drift_mv_ms"] == pytest.approx(expected, rel=0.02)


def test_settle_a_slow_drift_within_two_millivolts(tmp_path):
    t = np.linspace(0, 600e-6, 60001)
    vstore = 1.3 - 8.0 * t
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, vstore, vok=vstore))))
    assert abs(figures["settle_mv"]) < whole.SETTLED_MV
    assert figures["drift_mv_ms"] == pytest.approx(-8.0, rel=1e-2)
    assert figures["settled"] == 0 and "vout_v" not in figures
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, 1.3 + 2.0 * t, vok=vstore))))
    assert figures["settled"] == 1
    assert figures["vout_v"] == pytest.approx(1.3 + 2.0 * 500e-6, abs=1e-5)


def test_logic_ignores_a_discharged_store(tmp_path):
    t = np.linspace(0, 600e-6, 60001)
    vstore = np.where(t < 20e-6, 0.2 * t / 20e-6, 1.3)
    vok = np.where(t < 20e-6, 0.15 * np.sin(t / 1e-7) ** 2, 0.0)
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, vstore, vok=vok))))
    assert figures["vok_rise"] == 0


def sawtooth(t, period, low=1.45, high=1.55):
    saw = low + (high - low) * ((t % period) / period)
    return saw, np.where((t % period) > 0.8 * period, saw, 0.0)


def test_settle_a_settled_sawtooth_over_regulation_cycles(tmp_path):
    t = np.linspace(0, 2e-3, 200001)
    saw, stop = sawtooth(t, 150e-6)
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, saw, vok=saw, stop=stop))))
    assert figures["regulating"] == 1
    assert figures["window_us"] == pytest.approx(300, abs=0.1)
    assert figures["vout_v"] == pytest.approx(1.50, abs=1e-3)
    assert figures["settled"] == 1


def test_settle_one_long_regulation_cycle_a_window(tmp_path):
    t = np.linspace(0, 2e-3, 200001)
    saw, stop = sawtooth(t, 600e-6, low=1.40, high=1.52)
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, saw, vok=saw, stop=stop))))
    assert figures["regulating"] == 1
    assert figures["window_us"] == pytest.approx(600, abs=0.1)
    assert figures["vout_v"] == pytest.approx(1.46, abs=1e-3)


def test_settle_a_sawtooth_whose_mean_still_falls(tmp_path):
    t = np.linspace(0, 2e-3, 200001)
    saw, stop = sawtooth(t, 150e-6)
    saw = saw - 10.0 * t
    figures = whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, saw, vok=saw, stop=stop))))
    assert figures["regulating"] == 1
    assert figures["drift_mv_ms"] == pytest.approx(-10.0, rel=0.02)
    assert figures["settled"] == 0 and "vout_v" not in figures


def test_settle_fails_when_regulation_leaves_no_two_windows(tmp_path):
    t = np.linspace(0, 600e-6, 60001)
    saw, stop = sawtooth(t, 150e-6)
    with pytest.raises(waves.WaveError):
        whole.settle(waves.read(write(tmp_path / "w.txt", clocked(t, saw, vok=saw, stop=stop))))


def run_start(tmp_path, ph1, ph2, vin, t, pwroff=None):
    pwroff = np.zeros_like(t) if pwroff is None else pwroff
    return whole.start(waves.read(write(tmp_path / "w.txt", {"time": t, "ph1": ph1, "ph2": ph2, "vin": vin,
                                                            "pwroff": pwroff})))


def test_start_first_edge_either_phase(tmp_path):
    t = np.linspace(0, 200e-6, 20001)
    early = np.clip((t - 40e-6) / 10e-6, 0, 1) * 0.3
    late = np.clip((t - 80e-6) / 10e-6, 0, 1) * 0.3
    vin = np.full_like(t, 0.28)
    for ph1, ph2 in ((early, late), (late, early)):
        figures = run_start(tmp_path, ph1, ph2, vin, t)
        assert figures["first_edge_us"] == pytest.approx(48.4, abs=0.05)
        assert figures["vin_settled_v"] == pytest.approx(0.28)


def test_start_pwr_off_peak(tmp_path):
    t = np.linspace(0, 200e-6, 20001)
    phase = np.clip((t - 40e-6) / 10e-6, 0, 1) * 0.3
    # the input step kicks pwr_off to 25 mV, and it bleeds off
    pwroff = np.where(t < 1e-6, 0.025 * t / 1e-6, 0.025 * np.exp(-(t - 1e-6) / 50e-6))
    figures = run_start(tmp_path, phase, np.zeros_like(t), np.full_like(t, 0.3), t, pwroff)
    assert figures["pwroff_peak_mv"] == pytest.approx(25, abs=0.01)


def test_start_without_pwr_off_fails(tmp_path):
    t = np.linspace(0, 100e-6, 1001)
    path = write(tmp_path / "w.txt", {"time": t, "ph1": np.zeros_like(t), "ph2": np.zeros_like(t),
                                      "vin": np.full_like(t, 0.3)})
    code, _ = wavefiles.run_script(SCRIPT, "start", path)
    assert code != 0


def test_start_a_phase_that_powers_up_high_is_no_edge(tmp_path):
    t = np.linspace(0, 100e-6, 100001)
    vin = 0.27 * np.clip(t / 1e-6, 0, 1)
    follows = np.where(t < 40e-6, 0.95 * vin, 0.02)
    toggles = np.where(t < 41e-6, 0.02, 0.02 + 0.25 * np.clip((t - 41e-6) / 2e-6, 0, 1))
    for ph1, ph2 in ((follows, toggles), (toggles, follows)):
        figures = run_start(tmp_path, ph1, ph2, vin, t)
        assert figures["first_edge_us"] == pytest.approx(41 + 2 * (0.243 - 0.02) / 0.25, abs=0.01)


def test_start_a_falling_edge_is_no_edge(tmp_path):
    t = np.linspace(0, 100e-6, 100001)
    vin = np.full_like(t, 0.3)
    falls = 0.3 * np.clip((30e-6 - t) / 2e-6, 0, 1)
    rises = 0.3 * np.clip((t - 60e-6) / 2e-6, 0, 1)
    for ph1, ph2 in ((falls, rises), (rises, falls)):
        figures = run_start(tmp_path, ph1, ph2, vin, t)
        assert figures["first_edge_us"] == pytest.approx(61.8, abs=0.01)
        figures = run_start(tmp_path, ph1 if ph1 is falls else np.zeros_like(t),
                            ph2 if ph2 is falls else np.zeros_like(t), vin, t)
        assert "first_edge_us" not in figures


def test_start_a_phase_that_never_swings_low_enough(tmp_path):
    t = np.linspace(0, 100e-6, 10001)
    vin = np.full_like(t, 0.26)
    ph1 = square(t, 2e-6, 0.5, 0.26) * 0.85 + 0.035
    ph2 = 0.3 - ph1
    figures = run_start(tmp_path, ph1, ph2, vin, t)
    assert "first_edge_us" not in figures
    assert figures["phase_low_pct"] == pytest.approx(100 * 0.035 / 0.26, rel=1e-3)


def test_start_settled_vin_from_the_last_quarter(tmp_path):
    t = np.linspace(0, 100e-6, 10001)
    vin = np.where(t < 75e-6, 0.20, 0.28)
    rises = 0.28 * np.clip((t - 20e-6) / 2e-6, 0, 1)
    figures = run_start(tmp_path, rises, np.zeros_like(t), vin, t)
    assert figures["vin_settled_v"] == pytest.approx(0.28, rel=1e-3)
    assert "first_edge_us" not in figures


def test_start_without_vin_fails(tmp_path):
    t = np.linspace(0, 200e-6, 201)
    path = write(tmp_path / "w.txt", {"time": t, "ph1": t, "ph2": t})
    run = subprocess.run([sys.executable, SCRIPT, "start", str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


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


def control_columns(t, burst, vstore, stop):
    def during(value):
        return np.where(burst, value, 0.0)

    return clocked(t, vstore, stop=stop, vin=np.full_like(t, 0.35), iring=during(100e-9),
                   s1=np.full_like(t, 0.65), iboost=during(30e-9), iringstore=np.full_like(t, 1e-9),
                   vck=np.full_like(t, 0.34), idrv=during(60e-9), vb=np.full_like(t, 0.6),
                   ipre=during(20e-9), ilogic=during(5e-9), idet=np.full_like(t, 2e-9))


def test_ctrlpow_over_the_last_forty_regulation_cycles(tmp_path):
    t = np.linspace(0, 450e-6, 450001)
    saw = 1.45 + 0.1 * ((t % 10e-6) / 10e-6)
    stop = np.where((t % 10e-6) > 8e-6, saw, 0.0)
    columns = control_columns(t, (t % 10e-6) < 2e-6, saw, stop)
    # the detector draws more before the last 40 cycles, which start at 48 us
    columns["idet"] = np.where(t < 48e-6, 10e-9, 2e-9)
    figures = whole.ctrlpow(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["regulating"] == 1
    assert figures["power_start_us"] == pytest.approx(48, abs=0.01)
    assert figures["power_window_us"] == pytest.approx(400, abs=0.01)
    assert figures["p_ring_boost_nw"] == pytest.approx(3.9, rel=2e-3)
    assert figures["p_ring_store_nw"] == pytest.approx(1.5, rel=2e-3)
    assert figures["p_ring_nw"] == pytest.approx(7.0 - 4.08 - 3.0 + 3.9 + 1.5, rel=2e-3)
    assert figures["p_logic_nw"] == pytest.approx(0.6, rel=2e-3)
    assert figures["p_det_nw"] == pytest.approx(3.0, rel=2e-3)
    assert figures["p_ctrl_nw"] == pytest.approx(5.32 + 0.6 + 3.0, rel=2e-3)
    assert figures["p_ctrl_sem_nw"] == pytest.approx(0, abs=1e-3)


def test_ctrlpow_standard_error_from_single_cycles(tmp_path):
    t = np.linspace(0, 450e-6, 450001)
    saw = 1.45 + 0.1 * ((t % 10e-6) / 10e-6)
    stop = np.where((t % 10e-6) > 8e-6, saw, 0.0)
    columns = control_columns(t, (t % 10e-6) < 2e-6, saw, stop)
    # within the last 40 cycles, which start at 48 us, the detector's power alternates between
    # 1.5 V * 2 nA and 1.5 V * 6 nA from one cycle to the next
    cycle = np.floor((t - 48e-6) / 10e-6)
    columns["idet"] = np.where(cycle % 2 == 0, 2e-9, 6e-9)
    figures = whole.ctrlpow(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["p_det_nw"] == pytest.approx(6.0, rel=2e-3)
    # single cycles 3 nW either side of the mean: sample deviation 3 * sqrt(40 / 39)
    assert figures["p_ctrl_sem_nw"] == pytest.approx(3 * np.sqrt(40 / 39) / np.sqrt(40), rel=1e-2)


def test_ctrlpow_fewer_than_forty_regulation_cycles_fail(tmp_path):
    t = np.linspace(0, 400e-6, 400001)
    saw = 1.45 + 0.1 * ((t % 10e-6) / 10e-6)
    stop = np.where((t % 10e-6) > 8e-6, saw, 0.0)
    columns = control_columns(t, (t % 10e-6) < 2e-6, saw, stop)
    with pytest.raises(waves.WaveError):
        whole.ctrlpow(waves.read(write(tmp_path / "w.txt", columns)))


def test_ctrlpow_a_hovering_stop_is_no_regulation_cycle(tmp_path):
    t = np.linspace(0, 430e-6, 430001)
    saw = 1.45 + 0.1 * ((t % 10e-6) / 10e-6)
    hover = (t > 423e-6) & (t < 425e-6)
    chatter = 0.5 + 0.1 * np.sign(np.sin(2 * np.pi * t / 0.2e-6))
    stop = np.where((t % 10e-6) > 8e-6, saw, np.where(hover, chatter * saw, 0.0))
    columns = control_columns(t, (t % 10e-6) < 2e-6, saw, stop)
    columns["iringstore"] = np.where(hover, 51e-9, 1e-9)
    figures = whole.ctrlpow(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["regulating"] == 1
    # one window of 40 cycles, 2 us of it hovering
    assert figures["power_window_us"] == pytest.approx(400, abs=0.01)
    assert figures["p_ring_store_nw"] == pytest.approx(1.5 + 50 * 1.49 * 0.005, rel=2e-3)
    assert figures["p_det_nw"] == pytest.approx(3.0, rel=2e-3)


def test_ctrlpow_free_running_and_missing_branch(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    columns = control_columns(t, np.ones_like(t, dtype=bool), np.full_like(t, 1.2), np.zeros_like(t))
    figures = whole.ctrlpow(waves.read(write(tmp_path / "w.txt", columns)))
    assert figures["regulating"] == 0
    assert figures["p_ring_nw"] == pytest.approx(35 - 20.4 - 15 + 19.5 + 1.2, rel=2e-3)
    assert figures["p_logic_nw"] == pytest.approx(3.0, rel=2e-3)
    del columns["iboost"]
    path = write(tmp_path / "short.txt", columns)
    run = subprocess.run([sys.executable, SCRIPT, "ctrlpow", str(path)], capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""