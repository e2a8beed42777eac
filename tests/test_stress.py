import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stress  # noqa: E402

CELLS = """* two levels
.subckt pair a b w vss
xn a g vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xp a g w w sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 $ inline note
xc b
+ vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt top a b w vss
x1 a b w vss pair
.ends
"""

DECK = """* bench
.include cells.spice
xdut in out well 0 top
.control
tran 1n 10n
.endc
.end
"""


def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def make_run(tmp_path, rows, names=None):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    names = names or ["time", "v(in)", "v(out)", "v(well)", "v(xdut.x1.g)"]
    write_raw(tmp_path / "waves.raw", names, rows)
    return stress.flatten(stress.read_deck(tmp_path / "run.sp")), stress.read_raw(tmp_path / "waves.raw")


def test_flatten_maps_ports_and_internal_nodes(tmp_path):
    devices, _ = make_run(tmp_path, [[0, 0, 0, 0, 0], [1, 0, 0, 0, 0]])
    assert [d[0] for d in devices] == ["xdut.x1.xn", "xdut.x1.xp", "xdut.x1.xc"]
    assert devices[0][2] == ["in", "xdut.x1.g", "0", "0"]
    assert devices[1][2] == ["in", "xdut.x1.g", "well", "well"]
    assert devices[2][2] == ["out", "0"]


def test_stress_known_answer_and_either_order(tmp_path):
    # the capacitor sees 1.9 V, the pmos 1.2 V between its gate and well
    rows = [[0, 0.0, 0.5, 1.2, 0.0], [1e-9, 0.3, 1.9, 1.2, 0.0], [2e-9, 0.0, 1.0, 1.2, 0.0]]
    devices, nodes = make_run(tmp_path, rows)
    value, device, _ = stress.worst_stress(devices, nodes)
    assert value == pytest.approx(1.9)
    assert device == "xdut.x1.xc"
    value, device, _ = stress.worst_stress(list(reversed(devices)), nodes)
    assert (value, device) == (pytest.approx(1.9), "xdut.x1.xc")
    # a lower capacitor voltage leaves the pmos worst
    rows = [[0, 0.0, 0.5, 1.2, 0.0], [1e-9, 0.3, 0.9, 1.2, 0.0]]
    devices, nodes = make_run(tmp_path, rows)
    assert stress.worst_stress(devices, nodes)[:2] == (pytest.approx(1.2), "xdut.x1.xp")


def test_forward_bias_sign_per_type(tmp_path):
    # nmos body is vss: a drain at -0.2 V is forward; the pmos drain 0.15 V above its well is forward
    rows = [[0, -0.2, 0, 0.5, 0], [1e-9, 0.65, 0, 0.5, 0]]
    devices, nodes = make_run(tmp_path, rows)
    value, device, side = stress.worst_forward_bias(devices, nodes)
    assert value == pytest.approx(0.2)
    assert (device, side) == ("xdut.x1.xn", "drain")
    rows = [[0, -0.1, 0, 0.5, 0], [1e-9, 0.65, 0, 0.5, 0]]
    devices, nodes = make_run(tmp_path, rows)
    value, device, side = stress.worst_forward_bias(devices, nodes)
    assert value == pytest.approx(0.15)
    assert device == "xdut.x1.xp"


def test_reverse_bias_reads_no_forward_bias(tmp_path):
    # drains reverse biased; the worst junction is a source tied to its body
    rows = [[0, 0.3, 0, 1.0, 0], [1e-9, 0.4, 0, 1.0, 0]]
    devices, nodes = make_run(tmp_path, rows)
    assert stress.worst_forward_bias(devices, nodes)[0] == pytest.approx(0.0)


def test_missing_node_fails(tmp_path):
    devices, nodes = make_run(tmp_path, [[0, 0, 0, 0], [1, 0, 0, 0]],
                              names=["time", "v(in)", "v(out)", "v(well)"])
    with pytest.raises(stress.StressError, match="xdut.x1.g"):
        stress.worst_stress(devices, nodes)


def test_garbled_raw_fails(tmp_path):
    make_run(tmp_path, [[0, 0, 0, 0, 0], [1, 0, 0, 0, 0]])
    text = (tmp_path / "waves.raw").read_text().replace("No. Points: 2", "No. Points: 3")
    (tmp_path / "waves.raw").write_text(text)
    with pytest.raises(stress.StressError, match="values"):
        stress.read_raw(tmp_path / "waves.raw")
    (tmp_path / "waves.raw").write_text("nothing here\n")
    with pytest.raises(stress.StressError, match="rawfile"):
        stress.read_raw(tmp_path / "waves.raw")


def test_unknown_subcircuit_and_missing_file_fail(tmp_path):
    (tmp_path / "run.sp").write_text("* bench\nxdut a b nothere\n.end\n")
    with pytest.raises(stress.StressError, match="unknown subcircuit"):
        stress.flatten(stress.read_deck(tmp_path / "run.sp"))
    with pytest.raises(stress.StressError):
        stress.read_deck(tmp_path / "absent.sp")


def test_main_prints_figures(tmp_path, capsys):
    make_run(tmp_path, [[0, 0.0, 0.5, 1.2, 0.0], [1e-9, 0.3, 1.9, 1.2, 0.0]])
    stress.main(["stress.py", str(tmp_path)])
    out = capsys.readouterr().out
    assert "stress_v = 1.9" in out
    assert "fwd_bias_mv = " in out
