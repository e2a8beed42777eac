"""Device stress and junction forward bias over a transient.

usage: stress.py [RUN_DIR]   (RUN_DIR defaults to $SIGNOFF_DIR)

Reads the deck RUN_DIR/run.sp with the files it includes, flattens every kit
device of the circuit, and reads the node voltages of RUN_DIR/waves.raw (an
ngspice ASCII rawfile of `save all`). Prints the largest voltage across any two
terminals of any device, and the largest forward bias of any MOS source or
drain junction to its body.
"""

import os
import re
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


def read_deck(path, seen=None):
    """Logical lines of a deck with its .include files spliced in (no .control)."""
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
            out += read_deck(os.path.join(os.path.dirname(path), name), seen)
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


def main(argv):
    if len(argv) > 2:
        sys.exit(__doc__.strip())
    run = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    try:
        devices = flatten(read_deck(os.path.join(run, "run.sp")))
        nodes = read_raw(os.path.join(run, "waves.raw"))
        stress = worst_stress(devices, nodes)
        forward = worst_forward_bias(devices, nodes)
    except StressError as error:
        sys.exit(f"stress.py: {error}")
    print(f"stress_v = {stress[0]:.5g}")
    print(f"fwd_bias_mv = {1e3 * forward[0]:.5g}")
    print(f"worst stress: {stress[1]} terminals {stress[2]}; worst forward bias: {forward[1]} {forward[2]}")
    print(f"devices checked: {len(devices)}")


if __name__ == "__main__":
    main(sys.argv)
