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


def test_main_needs_run_and_its_environment(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="usage"):
        stress.main(["stress.py", str(tmp_path)])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        stress.main(["stress.py", "run"])


def test_probes_name_both_junctions_of_every_mos(tmp_path):
    devices, _ = make_run(tmp_path, [[0, 0, 0, 0, 0], [1, 0, 0, 0, 0]])
    vectors = [vector for _, vector in stress.probes(devices)]
    assert vectors == ["@m.xdut.x1.xn.msky130_fd_pr__nfet_01v8_lvt[ibs]",
                       "@m.xdut.x1.xn.msky130_fd_pr__nfet_01v8_lvt[ibd]",
                       "@m.xdut.x1.xp.msky130_fd_pr__pfet_01v8_lvt[ibs]",
                       "@m.xdut.x1.xp.msky130_fd_pr__pfet_01v8_lvt[ibd]"]
    with pytest.raises(stress.StressError, match="no MOS"):
        stress.probes([d for d in devices if "cap" in d[1]])


def test_running_mean_takes_the_clocked_samples_only():
    # 3 nA while stop is low (first half), 30 nA while it is high
    times = np.linspace(0, 1e-3, 101)
    vstore = np.full_like(times, 1.4)
    stop = np.where(times < 0.5e-3, 0.0, 1.4)
    current = np.where(stop < 0.7, 3e-9, 30e-9)
    assert stress.running_mean(times, current, stop, vstore) == pytest.approx(3e-9, rel=0.02)
    # stop held high throughout: the whole run is averaged
    stop = np.full_like(times, 1.4)
    assert stress.running_mean(times, current, stop, vstore) == pytest.approx(16.5e-9, rel=0.03)
    # swapped halves give the other value, so the selection follows stop and not the order
    stop = np.where(times < 0.5e-3, 1.4, 0.0)
    current = np.where(stop < 0.7, 3e-9, 30e-9)
    assert stress.running_mean(times, current, stop, vstore) == pytest.approx(3e-9, rel=0.02)


def test_junction_file_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "junction.txt"
    with pytest.raises(stress.StressError):
        stress.read_junction(path)
    path.write_text("0 1e-9 0 0\n1e-6 2e-9 1e-6 0\n")
    with pytest.raises(stress.StressError, match="junction, stop and vstore"):
        stress.read_junction(path)
    path.write_text("0 1e-9 0 0 0 1.4\n1e-6 nan 1e-6 0 1e-6 1.4\n")
    with pytest.raises(stress.StressError, match="non-finite"):
        stress.read_junction(path)
    path.write_text("0 1e-9 0 0 0 1.4\n1e-6 2e-9 1e-6 0.1 1e-6 1.4\n")
    times, junction, stop, vstore = stress.read_junction(path)
    assert list(junction) == [1e-9, 2e-9] and list(stop) == [0, 0.1] and list(vstore) == [1.4, 1.4]


def test_window_needs_every_parameter():
    lines = [".param stress_start=1e-3 stress_stop=2e-3 stress_step=0.2e-6"]
    assert stress.bench_window(lines) == (1e-3, 2e-3, 0.2e-6)
    with pytest.raises(stress.StressError, match="stress_step"):
        stress.bench_window([".param stress_start=1e-3 stress_stop=2e-3"])


def test_deck_saves_every_node_and_sums_forward_currents_only(tmp_path):
    devices, _ = make_run(tmp_path, [[0, 0, 0, 0, 0], [1, 0, 0, 0, 0]])
    text = stress.deck_text("h.spice", "n.spice", "x.sp", ["vin in 0 1"], devices, (1e-3, 2e-3, 1e-7))
    for node in ("in", "out", "well", "xdut.x1.g"):
        assert f"save v({node})" in text
    assert "save v(0)" not in text
    assert "let junction = junction + (@m.xdut.x1.xp.msky130_fd_pr__pfet_01v8_lvt[ibd] gt 0)" in text
    assert "tran 1e-07 0.002 0.001" in text
