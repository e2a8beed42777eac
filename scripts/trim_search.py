#!/usr/bin/env python3
"""Trim search and trimmed v_ok trips of vdet, one die per run."""

import os
import subprocess
import sys

import numpy as np

TARGET_V = 1.200
UNTRIMMED_CODE = 4
TEMPERATURES = (0, 27, 70)

# the pump lifts the store by one packet C_f (5 vin - V) / (4 C_store) on every
# clock edge and the load takes it back before the next, so the trips are taken
# on a sawtooth of that height riding a slow mean ramp, at the warm ring's clock
# (ring bench: about 10 kHz at ss 0 C and 0.30 V, 33 kHz at ff 70 C and 0.38 V)
INPUTS = {0.30: 10e3, 0.38: 35e3}
FLY_CAP = 50e-12
STORE_CAP = 1e-9

RAMP_FAST_S = 2e-3
SETTLE_S = 20e-3        # vref settles from above for several ms at ss, 0 C
DIE_CHECK_V = 1.5
DIE_TOLERANCE_V = 0.2e-3
RATE = 10.0             # V/s through every trip
SEARCH_LOW, SEARCH_HIGH = 1.0, 1.7      # stop, found on the same ramp, can lie near 1.6 V


class MeasureError(Exception):
    pass


def crossing(times, values, level, edge):
    """Time of the first crossing of level, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if times.shape != values.shape or times.size < 2:
        raise MeasureError("waveform too short or misshapen")
    if edge == "rise":
        hits = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    else:
        raise ValueError(f"unknown edge {edge}")
    if hits.size == 0:
        raise MeasureError(f"no {edge} crossing of {level}")
    i = hits[0]
    fraction = -values[i] / (values[i + 1] - values[i])
    return times[i] + fraction * (times[i + 1] - times[i])


def trip_level(times, vstore, output, edge, after=0.0):
    """vstore where the output crosses half of vstore on the given edge."""
    times = np.asarray(times, dtype=float)
    keep = times >= after
    relative = np.asarray(output, dtype=float)[keep] - np.asarray(vstore, dtype=float)[keep] / 2
    when = crossing(times[keep], relative, 0.0, edge)
    return float(np.interp(when, times, vstore))


def pick_code(trips, target=TARGET_V):
    """Code whose trip is closest to target; the lower code wins a tie."""
    if not trips:
        raise MeasureError("no trips to choose from")
    return min(sorted(trips), key=lambda code: abs(trips[code] - target))


def worst_error(values, target=TARGET_V):
    if not values:
        raise MeasureError("no values")
    return max(abs(value - target) for value in values)


def ripple_step(vin, vstore=TARGET_V):
    return FLY_CAP * (5 * vin - vstore) / (4 * STORE_CAP)


def read_table(path, columns):
    """Columns of an ngspice wrdata file (time, value pairs), as arrays."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsable line") from None
            if len(row) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(row)} fields, {2 * columns} expected")
            rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def deck_text(header, netlist, load, control):
    return f"""* vdet trim search
.include {header}
.include {netlist}
.include {load}
.option method=gear

.param b2=1 b1=0 b0=0 ripple=0 period=25u
.param v1=1 t1=1m th=1.5m v2=1 t2=2m v3=1 t3=3m v4=1 t4=4m

* the ripple starts after the hold; its own breakpoints carry its edges
vramp ramp 0 pwl(0 0 {{t1}} {{v1}} {{th}} {{v1}} {{t2}} {{v2}} {{t3}} {{v3}} {{t4}} {{v4}})
vripple sup ramp pulse(0 {{ripple}} {{th}} 10n {{period-20n}} 0 {{period}})
rsup sup vstore 1k
cst vstore 0 20p

rt2h trim2 vstore {{b2 > 0.5 ? 100k : 1e12}}
rt2l trim2 0 {{b2 > 0.5 ? 1e12 : 100k}}
rt1h trim1 vstore {{b1 > 0.5 ? 100k : 1e12}}
rt1l trim1 0 {{b1 > 0.5 ? 1e12 : 100k}}
rt0h trim0 vstore {{b0 > 0.5 ? 100k : 1e12}}
rt0l trim0 0 {{b0 > 0.5 ? 1e12 : 100k}}
vpo po 0 0
rpo po pwr_off 10k

xdut vstore 0 trim2 trim1 trim0 pwr_off v_ok stop vdet
xload vstore 0 v_ok stop detload

* circuit temperature, read back to prove the override
btemp tmon 0 v=temper
rtemp tmon 0 1meg

.control
set num_threads=1
save v(vstore) v(v_ok) v(stop) v(tmon) v(xdut.vref) v(xdut.d5)
{control}
.endc
.end
"""


def run_deck(work, name, text):
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "failed" in line.lower()]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed in {name}, see {name}.log")


def ramp_params(start, top, bottom, rate):
    """Fast to start, held, slowly up to top, held, slowly down to bottom."""
    t1 = RAMP_FAST_S
    th = t1 + SETTLE_S
    t2 = th + (top - start) / rate
    t3 = t2 + 0.2e-3
    t4 = t3 + (top - bottom) / rate
    return dict(v1=start, t1=t1, th=th, v2=top, t2=t2, v3=top, t3=t3, v4=bottom, t4=t4)


def die_check_lines(output):
    """vstore held at DIE_CHECK_V, 27 C: vref and the v_ok tap, both set by mismatch."""
    level = dict(v1=DIE_CHECK_V, t1=0.5e-3, th=1e-3, v2=DIE_CHECK_V, t2=1.5e-3,
                 v3=DIE_CHECK_V, t3=2e-3, v4=DIE_CHECK_V, t4=2e-3 + SETTLE_S)
    bits = dict(b2=1, b1=0, b0=0, ripple=0)
    lines = [f"alterparam {key}={value:.9g}" for key, value in {**bits, **level}.items()]
    return lines + ["reset", "option temp=27", f"tran 2u {level['t4']:.9g} 0 20u",
                    f"wrdata {output} v(xdut.vref) v(xdut.d5)"]


def die_signature(path):
    columns = read_table(path, 2)
    return float(columns[1][-1]), float(columns[2][-1])


def same_die(first, second, tolerance=DIE_TOLERANCE_V):
    """Both ngspice runs simulated one die: every mismatch-set voltage agrees."""
    if len(first) != len(second):
        raise MeasureError("die signatures differ in length")
    return all(abs(a - b) <= tolerance for a, b in zip(first, second))


def tran_lines(params, temperature, output):
    lines = [f"alterparam {key}={value:.9g}" for key, value in params.items()]
    lines += ["reset", f"option temp={temperature}",
              f"tran 2u {params['t4']:.9g} 0 20u",
              f"wrdata {output} v(vstore) v(v_ok) v(stop) v(tmon)"]
    return lines


def check_temperature(columns, temperature):
    seen = float(np.median(columns[4]))
    if abs(seen - temperature) > 0.01:
        raise MeasureError(f"circuit ran at {seen} C, not {temperature} C")


def measure(header, netlist, work, scale=1.0, code=None, tag=""):
    """Trim search and trimmed trips of one die, with every ramp rate scaled by scale.

    With code given the search still runs, for the untrimmed and stop trips, but
    that code is kept."""
    load = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "detload.sp")

    # code search at 27 C, no ripple, rising trips only
    search = ramp_params(SEARCH_LOW, SEARCH_HIGH, SEARCH_HIGH, RATE * scale)
    control = die_check_lines(f"die_search{tag}.txt")
    for bits_code in range(8):
        bits = dict(b2=bits_code >> 2 & 1, b1=bits_code >> 1 & 1, b0=bits_code & 1, ripple=0)
        control += tran_lines({**bits, **search}, 27, f"code{bits_code}{tag}.txt")
    run_deck(work, f"search{tag}", deck_text(header, netlist, load, "\n".join(control)))

    rising = {}
    for bits_code in range(8):
        columns = read_table(os.path.join(work, f"code{bits_code}{tag}.txt"), 4)
        check_temperature(columns, 27)
        times, vstore, vok = columns[0], columns[1], columns[2]
        rising[bits_code] = trip_level(times, vstore, vok, "rise", after=search["th"])
    if code is None:
        code = pick_code(rising)
    columns = read_table(os.path.join(work, f"code{code}{tag}.txt"), 4)
    stop_trip = trip_level(columns[0], columns[1], columns[3], "rise", after=search["th"])

    # trimmed trips over temperature and input, with the pump's ripple; the start lies
    # below the rising trip at 0 and 70 C as well
    start = rising[code] - 0.1
    trips = ramp_params(start, rising[code] + 0.04, rising[code] - 0.22, RATE * scale)
    bits = dict(b2=code >> 2 & 1, b1=code >> 1 & 1, b0=code & 1)
    control = die_check_lines(f"die_trips{tag}.txt")
    cases = []
    for temperature in TEMPERATURES:
        for vin, clock in INPUTS.items():
            name = f"trip_{temperature}c_{int(vin * 100)}{tag}.txt"
            ripple = dict(ripple=ripple_step(vin), period=1 / (2 * clock))
            control += tran_lines({**bits, **ripple, **trips}, temperature, name)
            cases.append((temperature, name))
    run_deck(work, f"trips{tag}", deck_text(header, netlist, load, "\n".join(control)))

    # the code only holds for the die it was searched on; both decks take the same
    # seed and instance lines, and this proves that the draws matched
    search_die = die_signature(os.path.join(work, f"die_search{tag}.txt"))
    trips_die = die_signature(os.path.join(work, f"die_trips{tag}.txt"))
    if not same_die(search_die, trips_die):
        raise MeasureError(f"trip run simulated another die: {search_die} against {trips_die}")

    rises, falls = [], []
    for temperature, name in cases:
        columns = read_table(os.path.join(work, name), 4)
        check_temperature(columns, temperature)
        times, vstore, vok = columns[0], columns[1], columns[2]
        rises.append(trip_level(times, vstore, vok, "rise", after=trips["th"]))
        falls.append(trip_level(times, vstore, vok, "fall", after=trips["t2"]))
    return dict(code=code, rising=rising, stop=stop_trip, rises=rises, falls=falls,
                signature=search_die)


def largest_shift(first, second):
    """Largest move of any trip between two measurements of one die and code."""
    if first["code"] != second["code"] or len(first["rises"]) != len(second["rises"]):
        raise MeasureError("the two measurements do not cover the same trips")
    pairs = list(zip(first["rises"] + first["falls"], second["rises"] + second["falls"]))
    pairs += [(first["rising"][code], second["rising"][code]) for code in first["rising"]]
    pairs.append((first["stop"], second["stop"]))
    return max(abs(a - b) for a, b in pairs)


def main(arguments):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    if arguments not in ([], ["--rate-check"]):
        raise MeasureError(f"unknown arguments {arguments}")

    result = measure(header, netlist, work)
    hysteresis = [rise - fall for rise, fall in zip(result["rises"], result["falls"])]
    print(f"vth_err_mv = {worst_error(result['rises']) * 1e3:.3f}")
    print(f"hyst_min_mv = {min(hysteresis) * 1e3:.3f}")
    print(f"hyst_max_mv = {max(hysteresis) * 1e3:.3f}")
    print(f"vth_pretrim_v = {result['rising'][UNTRIMMED_CODE]:.5f}")
    print(f"trim_code = {result['code']}")
    print(f"stop_trip_v = {result['stop']:.5f}")

    # every ramp at half its rate, same die and code: a static trip does not move
    if arguments == ["--rate-check"]:
        half = measure(header, netlist, work, 0.5, result["code"], "_half")
        if not same_die(result["signature"], half["signature"]):
            raise MeasureError("the half-rate run simulated another die")
        print(f"trip_shift_mv = {largest_shift(result, half) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError) as problem:
        print(f"trim_search: {problem}", file=sys.stderr)
        sys.exit(1)
