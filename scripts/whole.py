"""Figures of the whole-circuit benches, from the waves that each deck writes.

usage: whole.py BENCH [WAVES]   (WAVES defaults to $SIGNOFF_DIR/waves.txt)
"""

import os
import sys

import numpy as np

import waves

# settling test: the last two windows of whole cycles, each at least five time
# constants of the store (20 pF on 2 MOhm), must agree in mean and in drift
CLOCK_CYCLES = 10
REGULATION_CYCLES = 1
WINDOW_S = 200e-6
SETTLED_MV = 2.0
DRIFT_MV_PER_MS = 5.0

# control power: a mean over this many whole regulation cycles at the end of the run, which
# the deck runs long enough to leave in steady state
POWER_CYCLES = 40

VSTORE_FLOOR = 0.6

# a regulation cycle of the control power starts where stop rises past STOP_HIGH of vstore,
# having been below STOP_LOW since the last one
STOP_LOW = 0.2
STOP_HIGH = 0.8

# first edge: a phase swinging between these shares of the settled vin
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
VIN_SETTLED_SHARE = 0.25


def clock_edges(w):
    return waves.crossings(w["time"], w["ck"], 0.5 * float(np.max(w["ck"])))


def logic(w, name):
    """A vstore-domain output against half of vstore, held low while vstore is below the floor."""
    return np.where(w["vstore"] > VSTORE_FLOOR, w[name] - 0.5 * w["vstore"], -1.0)


def stop_rises(w):
    if "stop" not in w:
        return np.array([])
    return waves.crossings(w["time"], logic(w, "stop"), 0.0)


def full_stop_rises(w):
    """Rises of stop to a full level; a stop that hovers near half of vstore gives none."""
    t = w["time"]
    share = np.where(w["vstore"] > VSTORE_FLOOR, w["stop"] / np.maximum(w["vstore"], VSTORE_FLOOR), 0.0)
    rises, armed = [], False
    for index in range(1, len(t)):
        if share[index] < STOP_LOW:
            armed = True
        elif armed and share[index - 1] < STOP_HIGH <= share[index]:
            before, after = share[index - 1], share[index]
            rises.append(t[index - 1] + (STOP_HIGH - before) * (t[index] - t[index - 1]) / (after - before))
            armed = False
    return np.array(rises)


def settling_windows(w):
    """Whole clock cycles where the pump runs freely over both windows, else whole regulation cycles."""
    stops = stop_rises(w)
    try:
        windows = waves.last_windows(clock_edges(w), CLOCK_CYCLES, WINDOW_S)
        if not np.any(stops >= windows[1][0]):
            return windows, "clock"
    except waves.WaveError:
        if not len(stops):
            raise
    return waves.last_windows(stops, REGULATION_CYCLES, WINDOW_S), "regulation"


def high_throughout(w, name, start, stop):
    t = w["time"]
    inside = (t >= start) & (t <= stop)
    level = logic(w, name)
    edges = np.interp([start, stop], t, level)
    return bool(np.all(level[inside] > 0) and np.all(edges > 0))


def vok_edges(w):
    level = logic(w, "vok")
    rises = waves.crossings(w["time"], level, 0.0)
    falls = waves.crossings(w["time"], level, 0.0, rising=False)
    if len(rises):
        falls = falls[falls > rises[0]]
    return rises, falls


def settled_figures(w):
    """Figures of the whole run, then the settling test if v_ok held the load on over both
    windows, then the settled figures if the test passed."""
    windows, kind = settling_windows(w)
    rises, falls = vok_edges(w)
    figures = {
        "vok_rise": int(len(rises) > 0),
        "vok_falls": len(falls),
        "regulating": int(kind == "regulation"),
        "window_us": 1e6 * (windows[0][1] - windows[0][0]),
    }
    if len(rises):
        figures["vok_rise_us"] = 1e6 * rises[0]
    loaded = high_throughout(w, "vok", windows[1][0], windows[0][1])
    figures["vok_high"] = int(loaded)
    if not loaded:
        return figures, None
    vout, change, drift = waves.settling(w["time"], w["vstore"], windows)
    settled = abs(1e3 * change) < SETTLED_MV and abs(drift) < DRIFT_MV_PER_MS
    figures.update({"settle_mv": 1e3 * change, "drift_mv_ms": drift, "settled": int(settled)})
    if not settled:
        return figures, None
    figures["vout_v"] = vout
    return figures, windows[0]


def settle(w):
    figures, window = settled_figures(w)
    if "iin" in w:
        burst = burst_current(w, window or settling_windows(w)[0][0])
        if burst is not None:
            figures["burst_iin_ua"] = 1e6 * burst
    return figures


def burst_current(w, window):
    """Mean input current over the part of the window in which the clock runs (stop low)."""
    t = w["time"]
    inside = (t >= window[0]) & (t <= window[1])
    running = inside & (logic(w, "stop") < 0) if "stop" in w else inside
    if np.count_nonzero(running) < 2:
        return None
    weights = np.gradient(t)[running]
    return float(np.sum(w["iin"][running] * weights) / np.sum(weights))


def first_edges(w, after):
    """For each time in after, the first full phase edge that follows it: a phase below
    EDGE_LOW of the vin pin, then rising through EDGE_HIGH of it."""
    t = w["time"]
    found = []
    for start in after:
        best = None
        for name in ("ph1", "ph2"):
            phase = w[name] - EDGE_HIGH * w["vin"]
            low = np.nonzero((t > start) & (w[name] < EDGE_LOW * w["vin"]))[0]
            if not len(low):
                continue
            rises = waves.crossings(t[low[0]:], phase[low[0]:], 0.0)
            if len(rises) and (best is None or rises[0] < best):
                best = float(rises[0])
        found.append(best)
    return found


def effic(w):
    figures, window = settled_figures(w)
    figures["vpeak_v"] = float(np.max(w["vstore"]))
    if window is None:
        return figures
    t = w["time"]
    p_in = waves.mean(t, w["vin"] * w["iin"], *window)
    p_out = waves.mean(t, w["vstore"] * w["iload"], *window)
    if p_in <= 0:
        raise waves.WaveError(f"input power {p_in:g} W is not positive")
    figures.update({
        "eff_pct": 100 * p_out / p_in,
        "pin_nw": 1e9 * p_in,
        "pout_nw": 1e9 * p_out,
    })
    return figures


def restart(w):
    """Longest time from stop falling to the next full phase edge, over the run."""
    falls = waves.crossings(w["time"], logic(w, "stop"), 0.0, rising=False)
    edges = first_edges(w, falls)
    delays = [edge - fall for fall, edge in zip(falls, edges) if edge is not None]
    if len(delays) < len(falls):
        raise waves.WaveError("a stop fall with no phase edge after it")
    return max(delays) if delays else None


def effic_and_restart(w):
    figures = effic(w)
    if "ph1" in w:
        delay = restart(w)
        if delay is not None:
            figures["restart_us"] = 1e6 * delay
    return figures


def handback(w):
    """vstore's drop after pwr_off falls, and v_ok's falls after it."""
    t = w["time"]
    falls = waves.crossings(t, w["pwroff"], 0.5 * float(np.max(w["pwroff"])), rising=False)
    if not len(falls):
        raise waves.WaveError("pwr_off never falls")
    when = float(falls[0])
    after = t >= when
    if np.count_nonzero(after) < 2:
        raise waves.WaveError("no samples after the hand-back")
    before = float(np.interp(when, t, w["vstore"]))
    low = float(np.min(w["vstore"][after]))
    vok_falls = waves.crossings(t[after], logic(w, "vok")[after], 0.0, rising=False)
    figures = {
        "vstore_handback_v": before,
        "s2_handback_v": float(np.interp(when, t, w["s2"])),
        "drop_mv": 1e3 * (before - low),
        "vok_falls": len(vok_falls),
    }
    back = np.nonzero(after & (t > t[after][np.argmin(w["vstore"][after])]) & (w["vstore"] >= before))[0]
    if len(back):
        figures["recover_us"] = 1e6 * (t[back[0]] - when)
    return figures


def ctrlpow(w):
    """Means over the last POWER_CYCLES whole regulation cycles; free-running clock cycles
    if stop never rose twice.

    A regulation cycle runs between full rises of stop, so that a stop hovering near half of
    vstore, where it would cross a single level many times, gives no false short cycle.
    Single cycles differ by up to a factor of two, so fewer than POWER_CYCLES fail.

    ring7 takes power from vin, from s1 on its boost input and from vstore, and passes vck
    and vb on to clkgen. Its net power leaves out clkgen's drivers on vck and vb and counts
    clkgen's window logic on vlog apart. p_ctrl_sem_nw is the standard error of the total's mean,
    from the spread of its single-cycle means."""
    stops = full_stop_rises(w)
    if len(stops) >= 2:
        edges, count, kind = stops, POWER_CYCLES, "regulation"
    else:
        edges, count, kind = clock_edges(w), CLOCK_CYCLES, "clock"
    window = waves.last_cycles(edges, count)
    t = w["time"]

    def nano(power):
        return 1e9 * waves.mean(t, power, *window)

    passed = w["vck"] * w["idrv"] + w["vb"] * (w["ipre"] + w["ilogic"])
    boost = w["s1"] * w["iboost"]
    ring_store = w["vstore"] * w["iringstore"]
    ring = w["vin"] * w["iring"] - passed + boost + ring_store
    logic = w["vb"] * w["ilogic"]
    det = w["vstore"] * w["idet"]
    total = ring + logic + det
    cycles = [waves.mean(t, total, start, stop) for start, stop in zip(edges[-count - 1:-1], edges[-count:])]
    return {
        "p_ctrl_nw": nano(total),
        "p_ctrl_sem_nw": 1e9 * float(np.std(cycles, ddof=1)) / np.sqrt(count),
        "p_ring_nw": nano(ring),
        "p_ring_boost_nw": nano(boost),
        "p_ring_store_nw": nano(ring_store),
        "p_logic_nw": nano(logic),
        "p_det_nw": nano(det),
        "regulating": int(kind == "regulation"),
        "power_start_us": 1e6 * window[0],
        "power_window_us": 1e6 * (window[1] - window[0]),
    }


def start(w):
    """First phase edge after the input step.

    The settled vin is the mean of the vin pin over the last quarter of the run. A phase
    counts once it has been below 10% of that value after the pin first reached 90% of
    it, and its edge is its next rise through 90%. A phase that comes up with the clock
    rail during the input ramp is therefore no edge, nor is any falling edge. pwr_off's
    peak is printed beside it, for the runs that leave pwr_off undriven.
    """
    t = w["time"]
    tail = t >= t[-1] - VIN_SETTLED_SHARE * (t[-1] - t[0])
    vin = waves.mean(t, w["vin"], float(t[tail][0]), float(t[-1]))
    if vin <= 0:
        raise waves.WaveError(f"settled vin {vin:g} V is not positive")
    ready = waves.crossings(t, w["vin"], 0.9 * vin)
    ready = float(ready[0]) if len(ready) else float(t[0])
    figures = {"vin_settled_v": vin, "pwroff_peak_mv": 1e3 * float(np.max(w["pwroff"]))}
    edges, lows, highs = [], [], []
    for name in ("ph1", "ph2"):
        phase = w[name]
        after = t >= ready
        lows.append(float(np.min(phase[after])))
        highs.append(float(np.max(phase[after])))
        low = np.nonzero(after & (phase < EDGE_LOW * vin))[0]
        if not len(low):
            continue
        rises = waves.crossings(t[low[0]:], phase[low[0]:], EDGE_HIGH * vin)
        if len(rises):
            edges.append(float(rises[0]))
    if edges:
        figures["first_edge_us"] = 1e6 * min(edges)
    else:
        figures["phase_low_pct"] = 100 * min(lows) / vin
        figures["phase_high_pct"] = 100 * max(highs) / vin
    return figures


def offleak(w):
    t = w["time"]
    window = (t[0] + 0.5 * (t[-1] - t[0]), t[-1])
    tail = t >= window[0]
    return {
        "iin_na": abs(1e9 * waves.mean(t, w["iin"], *window)),
        "vok_v": float(np.min(w["vok"][tail])),
        "vstore_v": waves.mean(t, w["vstore"], *window),
    }


BENCHES = {"settle": settle, "wakeup": settle, "effic": effic_and_restart,
           "ctrlpow": ctrlpow, "start": start, "offleak": offleak, "handback": handback}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: whole.py {{{'|'.join(BENCHES)}}} [WAVES]")
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ["SIGNOFF_DIR"], "waves.txt")
    try:
        figures = BENCHES[argv[1]](waves.read(path))
    except (waves.WaveError, KeyError) as error:
        sys.exit(f"whole.py {argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
