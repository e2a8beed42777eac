"""Figures of the ring bench (benches/ring.sp) from the waves that it writes.

usage: ring.py [running] [WAVES]   (WAVES defaults to $SIGNOFF_DIR/waves.txt)

With running, the waves are those of benches/ringrun.sp, which stops after the settling run,
and only the running figures are taken, from the last periods of the run.

A figure is printed only when every crossing and window that it needs was found. Otherwise
its name and the reason go to stderr, and its row fails for want of it.
"""

import os
import sys

import numpy as np

import waves
import whole

WINDOW_PERIODS = 8
HELD_SHARE = 0.3
STOPPED_SHARE = 0.2
GUARD_SHARE = 0.02

COLUMNS = ("time", "vin", "vck", "vb", "s1", "vstore", "ph1", "ph2", "k1", "k1b", "k2", "k2b",
           "n0", "n1", "stop", "warm", "iin", "ihold", "iprobe", "iringstore", "pring", "plog")


def interval(time, value, name):
    """Start and end of the one stretch in which value is above half of its largest magnitude."""
    level = 0.5 * float(np.max(np.abs(value)))
    if level <= 0:
        raise waves.WaveError(f"{name} is never applied")
    rises = waves.crossings(time, np.abs(value), level)
    falls = waves.crossings(time, np.abs(value), level, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise waves.WaveError(f"{name} is not applied exactly once")
    return float(rises[0]), float(falls[0])


def tail(span, share):
    """The last share of span, ending a little before its end, so that no release edge is in it."""
    length = span[1] - span[0]
    return span[1] - share * length, span[1] - GUARD_SHARE * length


def running_window(w, held):
    """The last WINDOW_PERIODS whole periods of ph1 that end one period before the ring is held,
    so that every edge that the window starts has finished before the hold."""
    t = w["time"]
    before = t < held[0]
    if np.count_nonzero(before) < 2:
        raise waves.WaveError("no run before the ring is held")
    start = t[before][0] + 0.8 * (held[0] - t[before][0])
    level = 0.5 * waves.mean(t, w["vck"], start, held[0])
    rises = waves.crossings(t[before], w["ph1"][before], level)
    if len(rises) < WINDOW_PERIODS + 2:
        raise waves.WaveError(f"ph1 rose {len(rises)} times before the hold, the ring stalled")
    return waves.last_cycles(rises[:-1], WINDOW_PERIODS)


def inside(edges, window):
    return edges[(edges >= window[0]) & (edges < window[1])]


def first_after(edges, when, what):
    later = edges[edges > when]
    if not len(later):
        raise waves.WaveError(f"no {what} after {when:g} s")
    return float(later[0])


def nearest(edges, when, what):
    if not len(edges):
        raise waves.WaveError(f"no {what}")
    return float(edges[np.argmin(np.abs(edges - when))])


class Levels:
    """Crossings of the phases against shares of vck and of the boosted clocks against shares of vb."""

    def __init__(self, w, window):
        self.w = w
        self.vck = waves.mean(w["time"], w["vck"], *window)
        self.vb = waves.mean(w["time"], w["vb"], *window)

    def phase(self, name, share, rising):
        return waves.crossings(self.w["time"], self.w[name], share * self.vck, rising)

    def boosted(self, name, share, rising):
        return waves.crossings(self.w["time"], self.w[name], share * self.vb, rising)


def period(window):
    return (window[1] - window[0]) / WINDOW_PERIODS


def dead_times(levels, window):
    """Dead times in seconds: each phase's fall at half vck to the other's nearest rise."""
    found = []
    for falling, rising in (("ph1", "ph2"), ("ph2", "ph1")):
        falls = inside(levels.phase(falling, 0.5, False), window)
        rises = levels.phase(rising, 0.5, True)
        if len(falls) < WINDOW_PERIODS - 1:
            raise waves.WaveError(f"{falling} fell {len(falls)} times in the window")
        found += [nearest(rises, fall, f"{rising} rise") - fall for fall in falls]
    return np.array(found)


def phase_edges(levels, window, name):
    """10 to 90% edges of one phase in seconds: a rise from its 10% crossing to the first 90%
    crossing after it, a fall from the last 90% crossing before its 10% crossing. A phase that
    sags below 90% while high then has no effect on its edges."""
    middle = {rising: levels.phase(name, 0.5, rising) for rising in (True, False)}
    found = []
    for rising in (True, False):
        outer = inside(levels.phase(name, 0.1, rising), window)
        inner = levels.phase(name, 0.9, rising)
        for edge in outer:
            if rising:
                limit = first_after(middle[False], edge, f"{name} fall")
                end = inner[(inner > edge) & (inner < limit)]
                if not len(end):
                    raise waves.WaveError(f"{name} rising at {edge:g} s never reaches 90%")
                found.append(end[0] - edge)
            else:
                earlier = middle[True][middle[True] < edge]
                if not len(earlier):
                    raise waves.WaveError(f"{name} falling at {edge:g} s has no rise before it")
                start = inner[(inner < edge) & (inner > earlier[-1])]
                if not len(start):
                    raise waves.WaveError(f"{name} falling at {edge:g} s never was above 90%")
                found.append(edge - start[-1])
    if not found:
        raise waves.WaveError(f"no {name} edge in the window")
    return found


def longest_edge(levels, window):
    """Longest 10 to 90% phase edge in seconds."""
    return max(max(phase_edges(levels, window, name)) for name in ("ph1", "ph2"))


def phase_sag(levels, window):
    """Lowest level of either phase, as a share of vck, between the end of its rising edge
    (first 90% crossing) and the start of its falling edge (last 90% crossing)."""
    t = levels.w["time"]
    lowest = np.inf
    for name in ("ph1", "ph2"):
        rises = inside(levels.phase(name, 0.5, True), window)
        above = levels.phase(name, 0.9, True)
        below = levels.phase(name, 0.9, False)
        for rise in rises:
            start = first_after(above, rise, f"{name} 90% rise")
            fall = first_after(levels.phase(name, 0.5, False), rise, f"{name} fall")
            ends = below[(below > start) & (below < fall)]
            if not len(ends):
                raise waves.WaveError(f"{name} rising at {rise:g} s never was above 90%")
            plateau = (t > start) & (t < ends[-1])
            if np.any(plateau):
                lowest = min(lowest, float(np.min(levels.w[name][plateau])))
    if not np.isfinite(lowest):
        raise waves.WaveError("no phase plateau in the window")
    return lowest / levels.vck


def tap_windows(w, vb):
    """The windows that clkgen makes from the taps, as levels that cross zero on their edges:
    ph1 while n0 is high and n1 low, ph2 while n1 is high and n0 low."""
    half = 0.5 * vb
    return {"ph1": np.minimum(w["n0"] - half, half - w["n1"]),
            "ph2": np.minimum(w["n1"] - half, half - w["n0"])}


def chain_delay(levels, window):
    """Longest delay from a tap edge that opens or closes a window to the phase's edge at half
    vck. Each tap edge is paired with the nearest phase edge of its direction, so a chain faster
    than the wave's time steps gives a delay near zero, not the next period's edge."""
    t = levels.w["time"]
    half = 0.5 * period(window)
    longest = -np.inf
    for name, level in tap_windows(levels.w, levels.vb).items():
        for rising in (True, False):
            edges = levels.phase(name, 0.5, rising)
            for tap in inside(waves.crossings(t, level, 0.0, rising), window):
                delay = nearest(edges, tap, f"{name} edge") - tap
                if abs(delay) > 0.5 * half:
                    raise waves.WaveError(f"{name} has no edge within a quarter period of the tap edge at {tap:g} s")
                longest = max(longest, delay)
    if not np.isfinite(longest):
        raise waves.WaveError("no tap edge in the window")
    return longest


def nesting_margin(levels, window):
    """Least margin of a boosted clock inside its phase: k on and kb low only while the phase is
    above 90% of vck and the other phase below 10%, at both ends."""
    margins = []
    for phase, other, k, kb in (("ph1", "ph2", "k1", "k1b"), ("ph2", "ph1", "k2", "k2b")):
        other_falls = inside(levels.phase(other, 0.5, False), window)
        if len(other_falls) < WINDOW_PERIODS - 1:
            raise waves.WaveError(f"{other} fell {len(other_falls)} times in the window")
        up = levels.phase(phase, 0.9, True)
        down = levels.phase(phase, 0.9, False)
        other_low = levels.phase(other, 0.1, False)
        k_on = levels.boosted(k, 0.1, True)
        k_off = levels.boosted(k, 0.1, False)
        kb_on = levels.boosted(kb, 0.9, False)
        kb_off = levels.boosted(kb, 0.9, True)
        for start in other_falls:
            phase_up = first_after(up, start, f"{phase} rise")
            phase_down = first_after(down, phase_up, f"{phase} fall")
            low = first_after(other_low, start, f"{other} fall")
            on = first_after(k_on, start, f"{k} rise")
            off = first_after(k_off, on, f"{k} fall")
            bar_on = first_after(kb_on, start, f"{kb} fall")
            bar_off = first_after(kb_off, bar_on, f"{kb} rise")
            margins += [on - phase_up, bar_on - phase_up, phase_down - off, phase_down - bar_off,
                        on - low]
    return min(margins)


def running(w, held):
    window = running_window(w, held)
    levels = Levels(w, window)
    t = w["time"]
    figures = {}

    def group(names, measure):
        try:
            figures.update(zip(names, measure()))
        except waves.WaveError as error:
            print(f"ring.py: no {', '.join(names)}: {error}", file=sys.stderr)

    figures["f_khz"] = 1e-3 / period(window)
    figures["half_us"] = 0.5e6 * period(window)
    half = 0.5 * period(window)

    def dead():
        found = dead_times(levels, window)
        return 100 * found.min() / half, 100 * found.max() / half
    group(("dead_pct", "dead_max_pct"), dead)
    group(("edge_pct",), lambda: (100 * longest_edge(levels, window) / half,))
    group(("phase_sag_pct",), lambda: (100 * phase_sag(levels, window),))
    group(("chain_pct",), lambda: (100 * chain_delay(levels, window) / half,))

    def nest():
        margin = nesting_margin(levels, window)
        return 100 * margin / half, margin / longest_edge(levels, window)
    group(("nest_margin_pct", "nest_over_edge"), nest)

    def mean(name):
        return waves.mean(t, w[name], *window)
    figures["hdr_drop_mv"] = 1e3 * waves.mean(t, w["vin"] - w["vck"], *window)
    figures["i_burst_ua"] = 1e6 * mean("iin")
    figures["p_logic_nw"] = 1e9 * (mean("pring") + mean("plog"))
    figures["p_ring7_nw"] = 1e9 * mean("pring")
    figures["p_vlog_nw"] = 1e9 * mean("plog")
    figures["vck_mean_v"] = levels.vck
    figures["vb_mean_v"] = levels.vb
    figures["s1_mean_v"] = mean("s1")
    figures["warm_v"] = mean("warm")
    return figures


def held_figures(w, held):
    t = w["time"]
    window = tail(held, HELD_SHARE)
    return {"i_leak_ua": 1e6 * waves.mean(t, w["iin"], *window),
            "vb_held_v": float(np.interp(window[1], t, w["vb"]))}


def stopped_figures(w, stopped):
    t = w["time"]
    window = tail(stopped, STOPPED_SHARE)
    inner = (t >= window[0]) & (t <= window[1])
    return {"i_stop_na": abs(1e9 * waves.mean(t, w["iin"], *window)),
            "vstore_loss_na": 1e9 * waves.mean(t, w["ihold"], *window),
            "i_ring_vstore_na": 1e9 * waves.mean(t, w["iringstore"], *window),
            "vck_stopped_mv": 1e3 * float(np.max(w["vck"][inner])),
            "vb_stopped_mv": 1e3 * float(np.max(w["vb"][inner]))}


def restart(w, stopped):
    edge = whole.first_edges(w, [stopped[1]])[0]
    if edge is None:
        raise waves.WaveError("no full phase edge after stop falls")
    return {"restart_us": 1e6 * (edge - stopped[1])}


def check_columns(w):
    missing = [name for name in COLUMNS if name not in w]
    if missing:
        raise waves.WaveError(f"no column {', '.join(missing)}")


def figures(w):
    check_columns(w)
    held = interval(w["time"], w["iprobe"], "the ring hold")
    stopped = interval(w["time"], w["stop"], "stop")
    if stopped[0] < held[1]:
        raise waves.WaveError("stop rises before the ring is released")
    found = {}
    for name, measure in (("running figures", lambda: running(w, held)),
                          ("held figures", lambda: held_figures(w, held)),
                          ("stopped figures", lambda: stopped_figures(w, stopped)),
                          ("restart_us", lambda: restart(w, stopped))):
        try:
            found.update(measure())
        except waves.WaveError as error:
            print(f"ring.py: no {name}: {error}", file=sys.stderr)
    return found


def running_only(w):
    check_columns(w)
    end = float(w["time"][-1])
    return running(w, (end, end))


def main(argv):
    args = argv[1:]
    measure = figures
    if args and args[0] == "running":
        measure, args = running_only, args[1:]
    if len(args) > 1:
        sys.exit("usage: ring.py [running] [WAVES]")
    path = args[0] if args else os.path.join(os.environ["SIGNOFF_DIR"], "waves.txt")
    try:
        found = measure(waves.read(path))
    except waves.WaveError as error:
        sys.exit(f"ring.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
