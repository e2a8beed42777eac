"""Figures of the whole-circuit benches, from the waves that each deck writes.

usage: whole.py BENCH [WAVES]   (WAVES defaults to $SIGNOFF_DIR/waves.txt)
"""

import os
import sys

import numpy as np

import waves

CLOCK_CYCLES = 10
REGULATION_CYCLES = 2
SETTLED_MV = 2.0
VSTORE_FLOOR = 0.6


def clock_edges(w):
    return waves.crossings(w["time"], w["ck"], 0.5 * float(np.max(w["ck"])))


def logic(w, name):
    """A vstore-domain output against half of vstore, held low while vstore is below the floor."""
    return np.where(w["vstore"] > VSTORE_FLOOR, w[name] - 0.5 * w["vstore"], -1.0)


def edges_for_means(w):
    """Whole regulation cycles where the pump skips, else whole clock cycles."""
    if "stop" in w:
        stops = waves.crossings(w["time"], logic(w, "stop"), 0.0)
        if len(stops) >= 2 * REGULATION_CYCLES + 1:
            return stops, REGULATION_CYCLES, "regulation"
    return clock_edges(w), CLOCK_CYCLES, "clock"


def settled_mean(w, name):
    edges, count, kind = edges_for_means(w)
    value, change = waves.settling(w["time"], w[name], edges, count)
    window = waves.last_cycles(edges, count)
    return value, change, window, kind


def vok_edges(w):
    level = logic(w, "vok")
    rises = waves.crossings(w["time"], level, 0.0)
    falls = waves.crossings(w["time"], level, 0.0, rising=False)
    if len(rises):
        falls = falls[falls > rises[0]]
    return rises, falls


def settled_figures(w):
    vout, change, window, kind = settled_mean(w, "vstore")
    rises, falls = vok_edges(w)
    figures = {
        "vout_v": vout,
        "settle_mv": 1e3 * change,
        "settled": int(abs(1e3 * change) < SETTLED_MV),
        "vok_rise": int(len(rises) > 0),
        "vok_falls": len(falls),
        "regulating": int(kind == "regulation"),
    }
    if len(rises):
        figures["vok_rise_us"] = 1e6 * rises[0]
    return figures, window


def settle(w):
    return settled_figures(w)[0]


def effic(w):
    figures, window = settled_figures(w)
    t = w["time"]
    p_in = waves.mean(t, w["vin"] * w["iin"], *window)
    p_out = waves.mean(t, w["vstore"] * w["iload"], *window)
    if p_in <= 0:
        raise waves.WaveError(f"input power {p_in:g} W is not positive")
    figures.update({
        "eff_pct": 100 * p_out / p_in,
        "pin_nw": 1e9 * p_in,
        "pout_nw": 1e9 * p_out,
        "vpeak_v": float(np.max(w["vstore"])),
    })
    return figures


def ctrlpow(w):
    """Means over whole regulation cycles, at least one; free-running clock cycles if none."""
    stops = waves.crossings(w["time"], logic(w, "stop"), 0.0)
    if len(stops) >= 2:
        edges, count, kind = stops, min(len(stops) - 1, REGULATION_CYCLES), "regulation"
    else:
        edges, count, kind = clock_edges(w), CLOCK_CYCLES, "clock"
    window = waves.last_cycles(edges, count)
    t = w["time"]
    p_ring = waves.mean(t, w["vin"] * w["iring"] - w["vck"] * w["idrv"], *window)
    p_det = waves.mean(t, w["vstore"] * w["idet"], *window)
    return {
        "p_ctrl_nw": 1e9 * (p_ring + p_det),
        "p_ring_nw": 1e9 * p_ring,
        "p_det_nw": 1e9 * p_det,
        "regulating": int(kind == "regulation"),
    }


def start(w):
    """First phase edge reaching 90% of the vin pin, which sags while the stages precharge."""
    phase = np.maximum(w["ph1"], w["ph2"])
    edges = waves.crossings(w["time"], phase - 0.9 * w["vin"], 0.0)
    if not len(edges):
        raise waves.WaveError("no phase reached 90% of vin")
    figures = {"first_edge_us": 1e6 * edges[0]}
    step = waves.crossings(w["time"], phase, 0.9 * float(os.environ["SIGNOFF_VDD"]))
    if len(step):
        figures["first_edge_step_us"] = 1e6 * step[0]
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


BENCHES = {"settle": settle, "wakeup": settle, "effic": effic,
           "ctrlpow": ctrlpow, "start": start, "offleak": offleak}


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
