"""Loss budget of the blocks: probe lists for the loss deck, the figures of one run, and the table.

usage: loss.py probes WIRING PUMP OUTDIR   probe lists for the blocks instantiated in WIRING
       loss.py run [WAVES]                  figures of one run (WAVES defaults to $SIGNOFF_DIR/waves.txt)
       loss.py table FOLDER                 tables of every run found under FOLDER
"""

import glob
import json
import os
import sys

import numpy as np

import waves

CELLS = "cells"
STAGES = 4
MEAN_CYCLES = 20
STOPPED_SHARE = 0.25
SWITCH_DRAIN = "top"

# the branches must add up to the input current within this share, or within BRANCH_FLOOR
BRANCH_SHARE = 1e-3
BRANCH_FLOOR = 1e-12

# charge taken from s1 passes stage 1 once through its switch and once through its bottom plate
STAGE1_FACTOR = 2

# condition columns of the table: process, temperature, input
CONDITIONS = [("tt", 27, 0.35), ("ss", 0, 0.30), ("ss", 70, 0.35), ("ff", 70, 0.30), ("ff", 70, 0.35)]

ROWS = [
    ("vin_mv", "vin pin (mV)"),
    ("vck_mv", "clock rail vck (mV)"),
    ("vb_mv", "boosted rail vb (mV)"),
    ("s1_mv", "first stage s1 (mV)"),
    ("warm_pct", "warm ring selected (% of the window)"),
    ("vstore_v", "vstore held at (V)"),
    ("efficiency_pct", "efficiency at the held vstore (%)"),
    ("iin_na", "input current, total"),
    ("iin_drift_pct", "input current, change from the quarter before (%)"),
    ("pump_in_na", "pump input (stage 1 switches and precharge diodes)"),
    ("clock_in_na", "clock path input (ring7 vin)"),
    ("boost_na", "boosted rail, taken from s1 (ring7 boost)"),
    ("boost_input_na", "boosted rail, cost at the input (2 x s1 current)"),
    ("boost_share_pct", "boosted rail, share of the input current (%)"),
    ("ring_na", "ring7, net of what it passes to clkgen"),
    ("logic_na", "non-overlap logic (clkgen vlog)"),
    ("predrivers_na", "pre-drivers and boosted clocks (clkgen vb)"),
    ("drivers_na", "final drivers (clkgen vck)"),
    ("drivers_excess_na", "final drivers beyond the pumped charge"),
    ("out_na", "net current into vstore"),
    ("backflow_na", "backflow from vstore (reverse part)"),
    ("ring_store_na", "ring7, from vstore (stop buffer, warm detection)"),
    ("detector_na", "detector, from vstore"),
    ("forward_na", "switches, forward current"),
    ("reverse_na", "switches, reverse current (reversion)"),
    ("reversion_pct", "reversion, share of forward (%)"),
    ("body", "forward-biased junctions"),
    ("bipolar_na", "parasitic bipolars, kit model scaled to the junctions"),
    ("bipolar_max_na", "parasitic bipolars, bound at the kit's current gain"),
    ("kn", "npn collector against n+ junction current, same area"),
    ("kp", "pnp collector against p+ junction current, same area"),
    ("beta_n", "npn current gain"),
    ("beta_p", "pnp current gain"),
]


class LossError(Exception):
    pass


def subcircuits(text):
    """Ports and instance lines of every subcircuit in a netlist, by name."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = cells[words[1]] = {"ports": ports, "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current["lines"].append(words)
    return cells


def mos_devices(text, cell, prefix="", nodes=None):
    """MOS instances under a cell, its own subcircuits expanded, with their path, model, type and nodes.

    Nodes are named as in the cell, so that a nested device's terminals on the cell's nets can be told
    apart from its own inner nets (path.node)."""
    cells = subcircuits(text)
    if cell not in cells:
        raise LossError(f"no subcircuit {cell}")
    devices = []
    for words in cells[cell]["lines"]:
        name = prefix + words[0]
        pins = [word for word in words[1:] if "=" not in word]
        model = pins[-1]
        terminals = [nodes.get(pin, f"{prefix}{pin}") if nodes is not None else pin for pin in pins[:-1]]
        if "__nfet_" in model or "__pfet_" in model:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(terminals) != 4:
                raise LossError(f"{name}: a MOS needs four terminals")
            # ngspice's device probes already carry the instance multiplier (an m=6 device reads
            # six times the ibs and id of an m=1 one), so m needs no factor here
            try:
                multiplier = float(params.get("m", 1))
            except ValueError:
                raise LossError(f"{name}: m={params['m']} is not a number") from None
            if multiplier <= 0 or multiplier != int(multiplier):
                raise LossError(f"{name}: m={params['m']} is not a whole number of devices")
            drain, gate, source, body = terminals
            devices.append({"name": name, "model": model, "type": "n" if "__nfet_" in model else "p",
                            "drain": drain, "gate": gate, "source": source, "body": body})
        elif model in cells:
            inner = cells[model]["ports"]
            if len(inner) != len(terminals):
                raise LossError(f"{name}: {len(terminals)} nodes for {len(inner)} ports of {model}")
            devices += mos_devices(text, model, f"{name}.", dict(zip(inner, terminals)))
    return devices


def inline_includes(text, read):
    """The wiring with each .include of a bench file replaced by its text."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines += inline_includes(read(words[1]), read).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def block_instances(wiring_text):
    """Instance and cell name of every block that the wiring file places."""
    blocks = []
    for line in wiring_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "=" not in words[-1]:
            blocks.append((words[0], words[-1]))
    return blocks


def probe(instance, device, quantity):
    return f"@m.{instance}.{device['name']}.m{device['model']}[{quantity}]"


def probe_lists(blocks, pump, read_cell):
    """ngspice lines that save the probes, and lines that sum them into one vector a block and type.

    Every source and drain junction is summed where it is forward biased: BSIM4's ibs and ibd
    are positive for forward bias in both types. Reverse leakage is left out.

    The pump's switches are its devices with a drain on a top plate. ngspice's BSIM4 gives [id]
    as a magnitude, so the direction comes from [vds], which it signs by type (positive when an
    NMOS drain or a PMOS source is the higher terminal). Forward charge flows from vin towards
    vstore, so with the drain on the top plate it flows while [vds] is negative in both types.
    """
    saves, sums, names = [], [], []
    switches = []
    for instance, cell in blocks:
        devices = mos_devices(read_cell(cell), cell)
        for kind in "np":
            members = [d for d in devices if d["type"] == kind]
            if not members:
                continue
            vector = f"body_{instance}_{kind}"
            names.append(vector)
            sums.append(f"let {vector} = 0 * time")
            for device in members:
                ibs, ibd = probe(instance, device, "ibs"), probe(instance, device, "ibd")
                saves.append(f"save {ibs} {ibd}")
                sums.append(f"let {vector} = {vector} + ({ibs} gt 0) * {ibs} + ({ibd} gt 0) * {ibd}")
        if instance == pump:
            switches = [d for d in devices if d["drain"].startswith(SWITCH_DRAIN)]
            if not switches:
                raise LossError(f"{cell} has no device with its drain on a top plate")
    if not switches:
        raise LossError(f"the wiring places no block {pump}")
    sums += ["let forward = 0 * time", "let reverse = 0 * time"]
    for device in switches:
        current, across = probe(pump, device, "id"), probe(pump, device, "vds")
        saves.append(f"save {current} {across}")
        sums.append(f"let forward = forward + ({across} lt 0) * abs({current})")
        sums.append(f"let reverse = reverse + ({across} gt 0) * abs({current})")
    names += ["forward", "reverse"]
    sums.append(f"set loss_vectors = ( {' '.join(names)} )")
    return saves, sums


def write_probes(wiring, pump, folder):
    def read(path):
        with open(path) as handle:
            return handle.read()

    def read_cell(cell):
        return read(os.path.join(CELLS, f"{cell}.sp"))

    blocks = block_instances(inline_includes(read(wiring), read))
    saves, sums = probe_lists(blocks, pump, read_cell)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "probes_save.sp"), "w") as handle:
        handle.write("\n".join(saves) + "\n")
    with open(os.path.join(folder, "probes_sum.sp"), "w") as handle:
        handle.write("\n".join(sums) + "\n")


def window(w, stopped):
    """Last whole clock cycles while running, the last quarter of the run while stopped."""
    t = w["time"]
    if stopped:
        return float(t[-1] - STOPPED_SHARE * (t[-1] - t[0])), float(t[-1])
    edges = waves.crossings(t, w["ck"], 0.5 * float(np.max(w["ck"])))
    return waves.last_cycles(edges, MEAN_CYCLES)


def figures(w, stopped):
    t = w["time"]
    span = window(w, stopped)

    def mean(value):
        return waves.mean(t, value, *span)

    def nano(value):
        return 1e9 * mean(value)

    iin, pump_in, clock_in = mean(w["iin"]), mean(w["ipump"]), mean(w["iring"])
    if abs(iin - pump_in - clock_in) > max(BRANCH_SHARE * abs(iin), BRANCH_FLOOR):
        raise waves.WaveError(f"pump and clock path take {1e9 * (pump_in + clock_in):g} nA "
                              f"of an input current of {1e9 * iin:g} nA")
    reverse = nano(w["reverse"])
    bodies = {name: nano(w[name]) for name in w if name.startswith("body_")}
    if not bodies:
        raise waves.WaveError("no junction currents")
    density = {"n": mean(w["kn"]), "p": mean(w["kp"])}
    gain = {"n": mean(w["bn"]), "p": mean(w["bp"])}
    bipolar = sum(density[name[-1]] * value for name, value in bodies.items())
    bipolar_max = sum(gain[name[-1]] * value for name, value in bodies.items())
    boost = nano(w["iboost"])
    result = {
        "window_us": 1e6 * (span[1] - span[0]),
        "vin_mv": 1e3 * mean(w["vin"]),
        "vck_mv": 1e3 * mean(w["vck"]),
        "vb_mv": 1e3 * mean(w["vb"]),
        "s1_mv": 1e3 * mean(w["s1"]),
        "warm_pct": 100 * mean((w["warm"] > 0.5 * w["vstore"]).astype(float)),
        "vstore_v": mean(w["vstore"]),
        "iin_na": 1e9 * iin,
        "pump_in_na": 1e9 * pump_in,
        "clock_in_na": 1e9 * clock_in,
        "boost_na": boost,
        "boost_input_na": STAGE1_FACTOR * boost,
        "ring_na": nano(w["iring"] + w["iboost"] - w["idrv"] - w["ipre"] - w["ilogic"]),
        "logic_na": nano(w["ilogic"]),
        "predrivers_na": nano(w["ipre"]),
        "drivers_na": nano(w["idrv"]),
        "out_na": nano(w["iout"]),
        "backflow_na": nano(np.maximum(-w["iout"], 0.0)),
        "ring_store_na": nano(w["iringstore"]),
        "detector_na": nano(w["idet"]),
        "reverse_na": reverse,
        "bipolar_na": bipolar,
        "bipolar_max_na": bipolar_max,
        "kn": density["n"],
        "kp": density["p"],
        "beta_n": gain["n"],
        "beta_p": gain["p"],
    }
    for name, value in bodies.items():
        block = f"{name[:-2]}_na"
        result[block] = result.get(block, 0.0) + value
    if not stopped:
        forward = nano(w["forward"])
        result["forward_na"] = forward
        if forward > 0:
            result["reversion_pct"] = 100 * reverse / forward
        result["drivers_excess_na"] = result["drivers_na"] - STAGES * result["out_na"] - boost
        if iin != 0:
            result["boost_share_pct"] = 100 * STAGE1_FACTOR * boost / result["iin_na"]
        result["efficiency_pct"] = 100 * mean(w["vstore"] * w["iout"]) / mean(w["vin"] * w["iin"])
    else:
        before = (2 * span[0] - span[1], span[0])
        result["iin_drift_pct"] = 100 * (1 - waves.mean(t, w["iin"], *before) / iin)
    return result


def run(path):
    stopped = int(float(os.environ["SIGNOFF_STOPPED"]))
    result = figures(waves.read(path), stopped)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    condition = {"process": os.environ["SIGNOFF_PROCESS"], "temp": float(os.environ["SIGNOFF_TEMP"]),
                 "vdd": float(os.environ["SIGNOFF_VDD"]), "stopped": stopped}
    with open(os.path.join(os.path.dirname(os.path.abspath(path)), "loss.json"), "w") as handle:
        json.dump({"condition": condition, "figures": result}, handle)


def collect(folder):
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "**", "loss.json"), recursive=True)):
        with open(path) as handle:
            record = json.load(handle)
        condition = record["condition"]
        key = (condition["process"], round(condition["temp"]), round(condition["vdd"], 3), condition["stopped"])
        runs[key] = record["figures"]
    if not runs:
        raise LossError(f"no loss.json under {folder}")
    return runs


def number(value):
    if value is None:
        return "n/a"
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def table(runs, stopped):
    """A reStructuredText simple table of one state, a column for each condition that was run."""
    columns = [condition for condition in CONDITIONS if (*condition, stopped) in runs]
    if not columns:
        raise LossError("no run in this state")
    results = [runs[(*condition, stopped)] for condition in columns]
    rows = []
    for key, label in ROWS:
        if key == "body":
            blocks = sorted({name for result in results for name in result if name.startswith("body_")})
            rows += [(name, f"{label}, {name[5:-3]}") for name in blocks]
        else:
            rows.append((key, label))
    body = [[label] + [number(result.get(key)) for result in results]
            for key, label in rows if any(result.get(key) is not None for result in results)]
    head = ["nA unless noted"] + [f"{process} {temp} C {vdd:.2f} V" for process, temp, vdd in columns]
    widths = [max(len(row[i]) for row in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(head), rule] + [line(row) for row in body] + [rule])


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "probes":
            write_probes(argv[2], argv[3], argv[4])
        elif len(argv) in (2, 3) and argv[1] == "run":
            run(argv[2] if len(argv) == 3 else os.path.join(os.environ["SIGNOFF_DIR"], "waves.txt"))
        elif len(argv) == 3 and argv[1] == "table":
            runs = collect(argv[2])
            for stopped, title in ((1, "Clock stopped"), (0, "Clock running")):
                if any(key[3] == stopped for key in runs):
                    print(f"{title}\n\n{table(runs, stopped)}\n")
        else:
            sys.exit(__doc__.strip())
    except (LossError, waves.WaveError, KeyError, OSError) as error:
        sys.exit(f"loss.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
