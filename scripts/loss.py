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

# condition columns of the table: process, temperature, input
CONDITIONS = [("tt", 27, 0.35), ("ss", 0, 0.30), ("ss", 70, 0.35), ("ff", 70, 0.30), ("ff", 70, 0.35)]

ROWS = [
    ("vin_mv", "vin pin (mV)"),
    ("vck_mv", "clock rail vck (mV)"),
    ("vstore_v", "vstore held at (V)"),
    ("efficiency_pct", "efficiency at the held vstore (%)"),
    ("iin_na", "input current, total"),
    ("iin_drift_pct", "input current, change from the quarter before (%)"),
    ("ring_na", "ring, header and stop synchroniser"),
    ("logic_na", "non-overlap logic"),
    ("drivers_na", "drivers"),
    ("drivers_excess_na", "drivers beyond the pumped charge (stages x net output)"),
    ("pump_in_na", "pump input (stage 1 and precharge diodes)"),
    ("out_na", "net current into vstore"),
    ("backflow_na", "backflow from vstore (reverse part)"),
    ("detector_na", "detector, from vstore"),
    ("forward_na", "switches, forward current"),
    ("reverse_na", "switches, reverse current (reversion)"),
    ("reversion_pct", "reversion, share of forward (%)"),
    ("body", "junctions of dynamic-threshold devices"),
    ("bipolar_na", "parasitic bipolars, kit model scaled to the junctions"),
    ("bipolar_max_na", "parasitic bipolars, bound at the kit's current gain"),
    ("kn", "npn collector against n+ junction current, same area"),
    ("kp", "pnp collector against p+ junction current, same area"),
    ("beta_n", "npn current gain"),
    ("beta_p", "pnp current gain"),
]


class LossError(Exception):
    pass


def mos_devices(cell_text):
    """MOS instances of a cell with their model, type, gate and body."""
    devices = []
    for line in cell_text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5]
        if "__nfet_" not in model and "__pfet_" not in model:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if float(params.get("m", 1)) != 1:
            raise LossError(f"{words[0]}: m other than 1 is not handled")
        devices.append({
            "name": words[0],
            "model": model,
            "type": "n" if "__nfet_" in model else "p",
            "gate": words[2],
            "body": words[4],
        })
    return devices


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

    A dynamic-threshold device (body on gate) forward-biases its junctions by its gate drive.
    ngspice's BSIM4 gives [id] as a magnitude, so the direction comes from [vds], which it
    signs by type (positive when an NMOS drain or a PMOS source is the higher terminal). The
    pump's switches have their drains on the top plates, so forward charge flows while [vds]
    is negative in both types.
    """
    saves, sums, names = [], [], []
    found = False
    for instance, cell in blocks:
        dynamic = [d for d in mos_devices(read_cell(cell)) if d["gate"] == d["body"]]
        for kind in "np":
            members = [d for d in dynamic if d["type"] == kind]
            if not members:
                continue
            vector = f"body_{instance}_{kind}"
            names.append(vector)
            sums.append(f"let {vector} = 0 * time")
            for device in members:
                ibs, ibd = probe(instance, device, "ibs"), probe(instance, device, "ibd")
                saves.append(f"save {ibs} {ibd}")
                sums.append(f"let {vector} = {vector} + {ibs} + {ibd}")
        if instance != pump:
            continue
        found = True
        sums += ["let forward = 0 * time", "let reverse = 0 * time"]
        for device in dynamic:
            current, across = probe(instance, device, "id"), probe(instance, device, "vds")
            saves.append(f"save {current} {across}")
            sums.append(f"let forward = forward + ({across} lt 0) * abs({current})")
            sums.append(f"let reverse = reverse + ({across} gt 0) * abs({current})")
    if not found:
        raise LossError(f"the wiring places no block {pump}")
    names += ["forward", "reverse"]
    sums.append(f"set loss_vectors = ( {' '.join(names)} )")
    return saves, sums


def write_probes(wiring, pump, folder):
    def read_cell(cell):
        with open(os.path.join(CELLS, f"{cell}.sp")) as handle:
            return handle.read()

    with open(wiring) as handle:
        blocks = block_instances(handle.read())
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

    reverse = nano(w["reverse"])
    bodies = {name: nano(w[name]) for name in w if name.startswith("body_")}
    if not bodies:
        raise waves.WaveError("no junction currents")
    density = {"n": mean(w["kn"]), "p": mean(w["kp"])}
    gain = {"n": mean(w["bn"]), "p": mean(w["bp"])}
    bipolar = sum(density[name[-1]] * value for name, value in bodies.items())
    bipolar_max = sum(gain[name[-1]] * value for name, value in bodies.items())
    result = {
        "window_us": 1e6 * (span[1] - span[0]),
        "vin_mv": 1e3 * mean(w["vin"]),
        "vck_mv": 1e3 * mean(w["vck"]),
        "vstore_v": mean(w["vstore"]),
        "iin_na": nano(w["iin"]),
        "ring_na": nano(w["iring"] - w["ilogic"] - w["idrv"]),
        "logic_na": nano(w["ilogic"]),
        "drivers_na": nano(w["idrv"]),
        "pump_in_na": nano(w["ipump"]),
        "out_na": nano(w["iout"]),
        "backflow_na": nano(np.maximum(-w["iout"], 0.0)),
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
        result["drivers_excess_na"] = result["drivers_na"] - STAGES * result["out_na"]
        result["efficiency_pct"] = 100 * mean(w["vstore"] * w["iout"]) / mean(w["vin"] * w["iin"])
    else:
        before = (2 * span[0] - span[1], span[0])
        result["iin_drift_pct"] = 100 * (1 - waves.mean(t, w["iin"], *before) / mean(w["iin"]))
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
