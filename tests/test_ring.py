import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ring  # noqa: E402
import waves  # noqa: E402

import wavefiles  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "ring.py")

# one ring stage is 1 us, a period 14 us, so the half period is 7 us
STAGE = 1e-6
PERIOD = 14 * STAGE
HALF = 7 * STAGE
VIN, VCK, VB = 0.35, 0.33, 0.6
HOLD = (280.5e-6, 350.5e-6)
STOP = (378.5e-6, 438.5e-6)
RESTART = STOP[1] + 20e-6
END = 520e-6


def trapezoid(t, rise, fall, ramp_up, ramp_down, high):
    """Periodic pulse whose edges cross half of high at rise and fall, each a linear ramp."""
    start = rise - ramp_up / 2
    x = np.mod(t - start, PERIOD)
    width = fall - rise
    knots = [0, ramp_up, width + (ramp_up - ramp_down) / 2, width + (ramp_up + ramp_down) / 2, PERIOD]
    return np.interp(x, knots, [0, high, high, 0, 0])


def make(delays=(0.30, 0.20, 0.25, 0.15), ramps=(0.20, 0.30, 0.25, 0.15), k1=(2, 6),
         phase_high=VCK, sag=0.0, stalled=False):
    """Bench waves: n0 is high over [0, 7) stages and n1 over [8, 15), so ph1 opens at 1 and
    closes at 7, ph2 at 8 and 14, each after its chain delay (rise and fall of ph1, then of
    ph2, in stages) with its own ramp."""
    t = np.arange(0, END, 5e-9)
    r1, f1, r2, f2 = (d * STAGE for d in delays)
    e1r, e1f, e2r, e2f = (e * STAGE for e in ramps)
    tap = 0.05 * STAGE

    def pattern(x):
        n0 = trapezoid(x, 0, 7 * STAGE, tap, tap, VB)
        n1 = trapezoid(x, 8 * STAGE, 15 * STAGE, tap, tap, VB)
        ph1 = trapezoid(x, 1 * STAGE + r1, 7 * STAGE + f1, e1r, e1f, phase_high)
        ph1 = ph1 - trapezoid(x, 3.5 * STAGE, 4.5 * STAGE, 0.5 * STAGE, 0.5 * STAGE, sag * phase_high)
        ph2 = trapezoid(x, 8 * STAGE + r2, 14 * STAGE + f2, e2r, e2f, phase_high)
        ramp = 0.1 * STAGE
        k1w = trapezoid(x, k1[0] * STAGE, k1[1] * STAGE, ramp, ramp, VB)
        k1bw = VB - trapezoid(x, k1[0] * STAGE + 0.05 * STAGE, k1[1] * STAGE + 0.05 * STAGE, ramp, ramp, VB)
        k2w = trapezoid(x, 9 * STAGE, 13 * STAGE, ramp, ramp, VB)
        k2bw = VB - trapezoid(x, 9.05 * STAGE, 13.05 * STAGE, ramp, ramp, VB)
        return {"n0": n0, "n1": n1, "ph1": ph1, "ph2": ph2, "k1": k1w, "k1b": k1bw, "k2": k2w, "k2b": k2bw}

    w = pattern(t)
    if stalled:
        for name in w:
            w[name] = np.full_like(t, w[name][0])
    restarted = pattern(t - RESTART)
    quiet = (t >= HOLD[0]) & (t < RESTART)
    after = t >= RESTART
    for name in w:
        w[name] = np.where(after, restarted[name], w[name])
    # held and stopped: ph1 rests high, ph2 low, the boosted clocks inactive
    w["ph1"] = np.where(quiet, VCK, w["ph1"])
    # ph2 stays low until its own window after the restart
    waking = quiet | ((t >= RESTART) & (t < RESTART + 7 * STAGE))
    w["ph2"] = np.where(waking, 0.0, w["ph2"])
    for name in ("k1", "k2"):
        w[name] = np.where(quiet, 0.0, w[name])
    for name in ("k1b", "k2b"):
        w[name] = np.where(quiet, VB, w[name])

    held = (t >= HOLD[0]) & (t < HOLD[1])
    stopped = (t >= STOP[0]) & (t < STOP[1])
    w.update({
        "time": t,
        "vin": np.full_like(t, VIN),
        "vck": np.where(stopped, VIN, VCK),
        "vb": np.where(stopped, 0.02, VB),
        "s1": np.full_like(t, 0.62),
        "vstore": np.where(stopped, 1.45, 1.4),
        "stop": np.where(stopped, 1.45, 0.0),
        "warm": np.where(stopped, 1.45, 1.4),
        "iin": np.select([held, stopped], [0.12e-6, -3e-9], 1.5e-6),
        "ihold": np.where(stopped, 1.5e-9, 40e-9),
        "iprobe": np.where(held, 50e-9, 0.0),
        "iringstore": np.where(stopped, 0.4e-9, 1e-9),
        "pring": np.where(stopped, 0.0, 5e-9),
        "plog": np.where(stopped, 0.0, 2e-9),
    })
    return w


def write(path, w, names=ring.COLUMNS):
    return wavefiles.write_table(path, names, np.column_stack([w[name] for name in names])[::4])


def run(path):
    return wavefiles.run_script(SCRIPT, path)


def test_known_running_figures():
    f = ring.figures(make())
    assert f["f_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-4)
    assert f["half_us"] == pytest.approx(7.0, rel=1e-4)
    # ph1 falls at 7.20 and ph2 rises at 8.25; ph2 falls at 14.15 and ph1 rises at 15.30
    assert f["dead_pct"] == pytest.approx(100 * 1.05 / 7, abs=0.02)
    assert f["dead_max_pct"] == pytest.approx(100 * 1.15 / 7, abs=0.02)
    # longest 10 to 90% edge: 0.8 of ph1's 0.30 us fall
    assert f["edge_pct"] == pytest.approx(100 * 0.24 / 7, abs=0.02)
    # longest chain delay: ph1's rise, 0.30 us after n1 falls
    assert f["chain_pct"] == pytest.approx(100 * 0.30 / 7, abs=0.02)
    # least margin: k1 at 10% (1.96) after ph1 at 90% (1.38)
    assert f["nest_margin_pct"] == pytest.approx(100 * 0.58 / 7, abs=0.02)
    assert f["nest_over_edge"] == pytest.approx(0.58 / 0.24, rel=2e-3)
    assert 90 <= f["phase_sag_pct"] <= 100
    assert f["hdr_drop_mv"] == pytest.approx(20, rel=1e-6)
    assert f["i_burst_ua"] == pytest.approx(1.5, rel=1e-6)
    assert f["p_logic_nw"] == pytest.approx(7, rel=1e-6)
    assert f["vb_mean_v"] == pytest.approx(VB)


def test_dead_time_least_and_most_in_both_orders():
    # ph1 falls late against ph2's rise, then ph2 falls late against ph1's rise
    late_first = ring.figures(make(delays=(0.30, 0.60, 0.25, 0.15)))
    late_second = ring.figures(make(delays=(0.30, 0.20, 0.25, 0.55)))
    assert late_first["dead_pct"] == pytest.approx(100 * 0.65 / 7, abs=0.02)
    assert late_first["dead_max_pct"] == pytest.approx(100 * 1.15 / 7, abs=0.02)
    assert late_second["dead_pct"] == pytest.approx(100 * 0.75 / 7, abs=0.02)
    assert late_second["dead_max_pct"] == pytest.approx(100 * 1.05 / 7, abs=0.02)


def test_overlapping_phases_give_a_negative_dead_time():
    # ph1 falls at 8.50, after ph2 has risen at 8.25
    f = ring.figures(make(delays=(0.30, 1.50, 0.25, 0.15)))
    assert f["dead_pct"] == pytest.approx(-100 * 0.25 / 7, abs=0.02)


def test_longest_edge_in_both_orders():
    slow_ph1 = ring.figures(make(ramps=(0.50, 0.20, 0.20, 0.20)))
    slow_ph2 = ring.figures(make(ramps=(0.20, 0.20, 0.20, 0.50)))
    assert slow_ph1["edge_pct"] == pytest.approx(100 * 0.40 / 7, abs=0.02)
    assert slow_ph2["edge_pct"] == pytest.approx(100 * 0.40 / 7, abs=0.02)


def test_longest_chain_in_both_orders():
    slow_ph1 = ring.figures(make(delays=(0.30, 0.20, 0.25, 0.15)))
    slow_ph2 = ring.figures(make(delays=(0.20, 0.15, 0.45, 0.25)))
    assert slow_ph1["chain_pct"] == pytest.approx(100 * 0.30 / 7, abs=0.02)
    assert slow_ph2["chain_pct"] == pytest.approx(100 * 0.45 / 7, abs=0.02)


def test_boosted_clock_past_its_phase_gives_a_negative_margin():
    # k1b rises through 90% at 7.59, past ph1's fall through 90% at 7.08
    f = ring.figures(make(k1=(2, 7.5)))
    assert f["nest_margin_pct"] == pytest.approx(-100 * (7.59 - 7.08) / 7, abs=0.02)
    assert f["nest_over_edge"] < 0


def test_sagging_phase_keeps_its_edges():
    # ph1 sags to 80% of vck from 3.75 to 4.25 stages, while k1 is on
    f = ring.figures(make(sag=0.2))
    assert f["edge_pct"] == pytest.approx(100 * 0.24 / 7, abs=0.02)
    assert f["phase_sag_pct"] == pytest.approx(80, abs=0.5)
    assert f["nest_over_edge"] < 0


def test_phase_short_of_ninety_percent_has_no_edge():
    # the phases swing to 85% of vck
    f = ring.figures(make(phase_high=0.85 * VCK))
    assert "edge_pct" not in f
    assert "nest_over_edge" not in f
    assert "dead_pct" in f


def test_held_stopped_and_restart_figures():
    f = ring.figures(make())
    assert f["i_leak_ua"] == pytest.approx(0.12, rel=1e-6)
    assert f["i_stop_na"] == pytest.approx(3, rel=1e-6)
    assert f["vstore_loss_na"] == pytest.approx(1.5, rel=1e-6)
    assert f["i_ring_vstore_na"] == pytest.approx(0.4, rel=1e-6)
    # ph1 drops with the restart and then rises through 90% of vin at 1.39 us
    assert f["restart_us"] == pytest.approx(20 + 1.2 + 0.2 * 0.315 / VCK, abs=0.02)


def test_stalled_ring_keeps_the_stopped_figures():
    f = ring.figures(make(stalled=True))
    assert "f_khz" not in f
    assert "dead_pct" not in f
    assert f["i_stop_na"] == pytest.approx(3, rel=1e-6)


def test_stop_applied_twice_fails():
    w = make()
    t = w["time"]
    w["stop"] = np.where((t > 460e-6) & (t < 470e-6), 1.45, w["stop"])
    with pytest.raises(waves.WaveError):
        ring.figures(w)


def test_command_prints_the_figures(tmp_path):
    code, f = run(write(tmp_path / "w.txt", make()))
    assert code == 0
    assert f["f_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-3)
    assert f["dead_pct"] == pytest.approx(100 * 1.05 / 7, abs=0.1)


def test_command_without_a_column_fails(tmp_path):
    names = [name for name in ring.COLUMNS if name != "iprobe"]
    code, f = run(write(tmp_path / "w.txt", make(), names))
    assert code != 0
    assert not f


def test_command_on_a_garbled_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" ".join(ring.COLUMNS) + "\n" + "1 2 x\n" * 3)
    code, f = run(path)
    assert code != 0
    assert not f


def test_command_without_a_file_fails(tmp_path):
    code, f = run(tmp_path / "none.txt")
    assert code != 0
    assert not f


def test_chain_faster_than_the_time_step_pairs_the_nearest_edge():
    # ph1 rises 0.02 us before its tap edge, in the wave's interpolation
    f = ring.figures(make(delays=(-0.02, 0.05, 0.10, 0.08)))
    assert f["chain_pct"] == pytest.approx(100 * 0.10 / 7, abs=0.02)


def cut(w, end):
    """The waves up to end, as the running-only bench writes them."""
    keep = w["time"] < end
    return {name: value[keep] for name, value in w.items()}


def test_running_only_takes_the_last_periods_of_the_run(tmp_path):
    w = cut(make(delays=(0.30, 0.60, 0.25, 0.15)), HOLD[0])
    code, f = run_running(write(tmp_path / "w.txt", w))
    assert code == 0
    assert f["f_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-3)
    assert f["dead_pct"] == pytest.approx(100 * 0.65 / 7, abs=0.02)
    assert f["dead_max_pct"] == pytest.approx(100 * 1.15 / 7, abs=0.02)
    assert "i_stop_na" not in f and "restart_us" not in f


def test_running_only_on_a_short_run_fails(tmp_path):
    w = cut(make(), 3 * PERIOD)
    code, f = run_running(write(tmp_path / "w.txt", w))
    assert code == 0 or not f
    assert "dead_pct" not in f


def run_running(path):
    return wavefiles.run_script(SCRIPT, "running", path)
