"""Device stress and junctions over a regulated transient.

usage: stress.py run   (a signoff command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)

The run composes benches/stress.sp with the corner's header and netlist,
flattens every kit device, saves every device terminal's node and the source
and drain junction currents of every MOS (BSIM4's ibs and ibd, positive when
forward biased), and runs ngspice in $SIGNOFF_DIR. It prints the largest
voltage across any two terminals of any device, the largest forward bias of
any MOS junction to its body, and the forward junction current of the whole
circuit, averaged while the clock runs (stop low).
"""

import os
import re
import subprocess
import sys
from itertools import combinations

import numpy as np

MOS_TERMINALS = ("d", "g", "s", "b")
KIT = "sky130_fd_pr__"
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and inline '$' comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_deck(path, seen=None, root=None):
    """Logical lines of a deck with its .include files spliced in (no .control). An
    include is looked up beside the including file, then under root."""
    seen = seen if seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        raise StressError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    out, control = [], False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip('"').strip("'")
            found = os.path.join(os.path.dirname(path), name)
            if root is not None and not os.path.exists(found):
                found = os.path.join(root, name)
            out += read_deck(found, seen, root)
        else:
            out.append(line)
    return out


def split_instance(line):
    """Name, nodes and subcircuit of an x line; parameters dropped."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2:
        raise StressError(f"instance without a subcircuit: {line}")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def subcircuits(lines):
    cells, top, current = {}, [], None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = cells.setdefault(words[1].lower(), (ports, []))
        elif key == ".ends":
            current = None
        elif key.startswith("x"):
            (current[1] if current else top).append(line)
    return cells, top


def flatten(lines):
    """Every kit device as (path, model, {terminal: node name as ngspice saves it})."""
    cells, top = subcircuits(lines)
    devices = []

    def walk(instances, prefix, nets):
        for line in instances:
            name, nodes, cell = split_instance(line)
            mapped = [node if node in GROUND else nets.get(node, prefix + node) for node in nodes]
            if cell.startswith(KIT):
                devices.append((prefix + name, cell, mapped))
            elif cell in cells:
                ports, body = cells[cell]
                if len(ports) != len(mapped):
                    raise StressError(f"{prefix}{name}: {len(mapped)} nodes for {len(ports)} ports of {cell}")
                walk(body, f"{prefix}{name}.", dict(zip(ports, mapped)))
            else:
                raise StressError(f"{prefix}{name}: unknown subcircuit {cell}")

    walk(top, "", {})
    if not devices:
        raise StressError("no kit devices in the deck")
    return devices


def read_raw(path):
    """Node voltages of an ngspice ASCII rawfile, by node name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise StressError(f"{path}: not an ASCII rawfile") from None
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    try:
        numbers = [float(field) for line in lines[values:] for field in line.split()[-1:]]
    except ValueError:
        raise StressError(f"{path}: unreadable value") from None
    if points < 2 or len(numbers) != count * points:
        raise StressError(f"{path}: {len(numbers)} values for {count} variables at {points} points")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: non-finite value")
    nodes = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            nodes[match.group(1)] = data[:, column]
        elif column and "(" not in name:
            nodes[name] = data[:, column]
    return nodes


def voltage(nodes, name, points):
    if name in GROUND:
        return np.zeros(points)
    if name not in nodes:
        raise StressError(f"node {name} not in the waves")
    return nodes[name]


def worst_stress(devices, nodes):
    """Largest voltage across any two terminals: (volts, device, terminal pair)."""
    points = len(next(iter(nodes.values())))
    worst = (-1.0, "", "")
    for path, model, terms in devices:
        waves = [voltage(nodes, node, points) for node in terms]
        for (i, a), (j, b) in combinations(enumerate(waves), 2):
            value = float(np.max(np.abs(a - b)))
            if value > worst[0]:
                worst = (value, path, f"{i}-{j}")
    return worst


def worst_forward_bias(devices, nodes):
    """Largest forward bias of a MOS source or drain junction to its body."""
    points = len(next(iter(nodes.values())))
    worst = (-np.inf, "", "")
    for path, model, terms in devices:
        if "fet" not in model:
            continue
        if len(terms) != 4:
            raise StressError(f"{path}: {len(terms)} terminals for a MOS")
        drain, _, source, body = (voltage(nodes, node, points) for node in terms)
        sign = 1.0 if "nfet" in model else -1.0
        for label, side in (("drain", drain), ("source", source)):
            value = float(np.max(sign * (body - side)))
            if value > worst[0]:
                worst = (value, path, label)
    if worst[1] == "":
        raise StressError("no MOS devices")
    return worst


STOP_NODE = "xdut.stop"
STORE_NODE = "vstore"


def probes(devices):
    """ngspice vectors of every MOS junction current, as (device, vector)."""
    found = []
    for path, model, _ in devices:
        if "fet" in model:
            for side in ("ibs", "ibd"):
                found.append((path, f"@m.{path}.m{model}[{side}]"))
    if not found:
        raise StressError("no MOS devices")
    return found


def deck_text(header, netlist, xhigh, circuit, devices, window):
    nodes = sorted({node for _, _, terms in devices for node in terms if node not in GROUND})
    currents = [vector for _, vector in probes(devices)]
    start, stop, step = window
    lines = ["* stress: regulated run with every device node and junction saved",
             f".include {header}", f".include {netlist}", *circuit,
             ".control", "set num_threads=1", f".include {xhigh}",
             "set filetype=ascii", "option interp"]
    lines += [f"save v({node})" for node in nodes]
    lines += [f"save {vector}" for vector in currents]
    lines += [f"save v({node})" for node in (STOP_NODE, STORE_NODE) if node not in nodes]
    lines += [f"tran {step:g} {stop:g} {start:g}", "let junction = 0 * time"]
    lines += [f"let junction = junction + ({vector} gt 0) * {vector}" for vector in currents]
    lines += [f"wrdata junction.txt junction v({STOP_NODE}) v({STORE_NODE})"]
    lines += ["write waves.raw " + " ".join(f"v({node})" for node in nodes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def running_mean(times, current, stop, vstore):
    """Mean of current over the samples where stop is below half of vstore, or over all of
    them if it never is."""
    running = stop < 0.5 * vstore
    if np.count_nonzero(running) < 2:
        running = np.ones_like(stop, dtype=bool)
    weights = np.gradient(times)[running]
    return float(np.sum(current[running] * weights) / np.sum(weights))


def read_junction(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise StressError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 6:
        raise StressError(f"{path}: expected rows of time and value for junction, stop and vstore")
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: non-finite value")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def run_bench(root, work, header, netlist):
    bench = os.path.join(root, "benches", "stress.sp")
    circuit = read_deck(bench, root=root)
    window = bench_window(circuit)
    circuit = [line for line in circuit
               if not line.lower().startswith(".param stress_") and line.lower() != ".end"]
    devices = flatten(read_deck(netlist) + circuit)
    path = os.path.join(work, "stress.sp")
    xhigh = os.path.join(root, "benches", "xhigh.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(header, netlist, xhigh, circuit, devices, window))
    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "stress.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in result.stdout.splitlines()):
        raise StressError("ngspice failed, see stress.log")
    return devices


def bench_window(circuit):
    """Start, stop and step of the transient from the bench's stress_ parameters."""
    values = {}
    for line in circuit:
        if line.lower().startswith(".param stress_"):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                values[name.lower()] = value
    try:
        return tuple(float(values[name]) for name in ("stress_start", "stress_stop", "stress_step"))
    except (KeyError, ValueError):
        raise StressError("benches/stress.sp needs stress_start, stress_stop and stress_step") from None


def main(argv):
    if len(argv) != 2 or argv[1] != "run":
        sys.exit(__doc__.strip())
    try:
        work = os.environ["SIGNOFF_DIR"]
        devices = run_bench(os.getcwd(), work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        nodes = read_raw(os.path.join(work, "waves.raw"))
        times, junction, stop, vstore = read_junction(os.path.join(work, "junction.txt"))
        stress = worst_stress(devices, nodes)
        forward = worst_forward_bias(devices, nodes)
    except (StressError, KeyError) as error:
        sys.exit(f"stress.py: {error}")
    print(f"stress_v = {stress[0]:.5g}")
    print(f"fwd_bias_mv = {1e3 * forward[0]:.5g}")
    print(f"junction_na = {1e9 * running_mean(times, junction, stop, vstore):.5g}")
    print(f"worst stress: {stress[1]} terminals {stress[2]}; worst forward bias: {forward[1]} {forward[2]}")
    print(f"devices checked: {len(devices)}")


if __name__ == "__main__":
    main(sys.argv)
