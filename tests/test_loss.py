import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loss  # noqa: E402
import waves  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "loss.py")

CELL = """.subckt pair a b c vss
* body on gate
xn1 top g s g sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1 top g out g sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ switch
* body on source
xn2 a b vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 top ph sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xg1 c a vss gate
.ends

.subckt gate out in vss
xn out in mid vss sky130_fd_pr__nfet_01v8_lvt l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""

WIRING = """* wiring
.include clock.sp
xpump vin_pump 0 ph1 ph2 pair
.ic v(xpump.s1)={0.4*vhold}
"""

CLOCK = """vmring vin vin_ring 0
xring vin_ring 0 pwr_off stop vck ck pair
"""


def test_devices_and_blocks_from_the_netlists():
    devices = loss.mos_devices(CELL, "pair")
    assert [d["name"] for d in devices] == ["xn1", "xp1", "xn2", "xg1.xn"]
    assert [d["type"] for d in devices] == ["n", "p", "n", "n"]
    assert devices[0]["gate"] == devices[0]["body"] == "g"
    assert devices[0]["drain"] == "top" and devices[2]["source"] == "vss"
    nested = devices[3]
    assert (nested["drain"], nested["gate"], nested["source"], nested["body"]) == ("c", "a", "xg1.mid", "vss")
    wiring = loss.inline_includes(WIRING, lambda path: {"clock.sp": CLOCK}[path])
    assert loss.block_instances(wiring) == [("xring", "pair"), ("xpump", "pair")]


def test_a_multiplied_device_is_one_probe_and_a_garbled_m_or_a_missing_cell_is_refused():
    one = loss.mos_devices(".subckt one d\nxn1 d g s g sky130_fd_pr__nfet_01v8_lvt l=1 w=1 m=6\n.ends\n", "one")
    assert [d["name"] for d in one] == ["xn1"]
    for garbled in ("m=two", "m=0", "m=1.5"):
        with pytest.raises(loss.LossError):
            loss.mos_devices(f".subckt one d\nxn1 d g s g sky130_fd_pr__nfet_01v8_lvt l=1 w=1 {garbled}\n.ends\n", "one")
    with pytest.raises(loss.LossError):
        loss.mos_devices(CELL, "pairs")
    with pytest.raises(loss.LossError):
        loss.mos_devices(CELL.replace("xg1 c a vss gate", "xg1 c a gate"), "pair")


def test_probe_lists_sum_forward_junctions_and_switch_directions():
    blocks = [("xring", "pair"), ("xpump", "pair")]
    saves, sums = loss.probe_lists(blocks, "xpump", lambda cell: CELL)
    text = "\n".join(saves + sums)
    ibs = "@m.xring.xn2.msky130_fd_pr__nfet_01v8_lvt[ibs]"
    assert f"let body_xring_n = body_xring_n + ({ibs} gt 0) * {ibs} + " in text
    nested = "@m.xpump.xg1.xn.msky130_fd_pr__nfet_01v8_lvt[ibd]"
    assert f"({nested} gt 0) * {nested}" in text
    assert "@m.xring.xn1.msky130_fd_pr__nfet_01v8_lvt[id]" not in text
    assert "@m.xpump.xn2.msky130_fd_pr__nfet_01v8_lvt[id]" not in text
    for device in ("xn1.msky130_fd_pr__nfet_01v8_lvt", "xp1.msky130_fd_pr__pfet_01v8_lvt"):
        current, across = f"@m.xpump.{device}[id]", f"@m.xpump.{device}[vds]"
        assert f"save {current} {across}" in saves
        assert f"let forward = forward + ({across} lt 0) * abs({current})" in sums
        assert f"let reverse = reverse + ({across} gt 0) * abs({current})" in sums
    assert sums[-1] == ("set loss_vectors = ( body_xring_n body_xring_p body_xpump_n body_xpump_p "
                        "forward reverse )")


def test_probe_lists_need_the_pump():
    with pytest.raises(loss.LossError):
        loss.probe_lists(loss.block_instances(WIRING), "xpumps", lambda cell: CELL)


def run_waves(stopped=False):
    t = np.linspace(0, 100e-6, 100001)
    ck = np.where((t % 2e-6) < 1e-6, 0.3, 0.0)
    ones = np.ones_like(t)
    backflow = np.where((t % 2e-6) < 0.5e-6, -40e-9, 20e-9)
    return {
        "time": t, "vin": 0.33 * ones, "vck": 0.32 * ones, "vb": 0.6 * ones, "s1": 0.65 * ones,
        "vstore": 1.25 * ones, "ck": ck, "warm": np.where((t % 2e-6) < 1.5e-6, 1.25, 0.0),
        "iin": 500e-9 * ones, "ipump": 180e-9 * ones, "iring": 320e-9 * ones, "iboost": 60e-9 * ones,
        "ilogic": 20e-9 * ones, "ipre": 30e-9 * ones, "idrv": 250e-9 * ones,
        "iringstore": 1.5e-9 * ones, "iout": backflow, "idet": 3e-9 * ones,
        "kn": 0.02 * ones, "kp": 0.05 * ones, "bn": 4.0 * ones, "bp": 0.5 * ones,
        "body_xring_n": 2e-9 * ones, "body_xring_p": 1e-9 * ones, "body_xpump_n": 10e-9 * ones,
        "forward": 80e-9 * ones, "reverse": np.where(ck > 0, 16e-9, 0.0),
    }


def test_figures_of_a_known_run():
    result = loss.figures(run_waves(), stopped=False)
    assert result["window_us"] == pytest.approx(40, abs=0.01)
    assert result["pump_in_na"] == pytest.approx(180)
    assert result["clock_in_na"] == pytest.approx(320)
    assert result["ring_na"] == pytest.approx(80)
    assert result["logic_na"] == pytest.approx(20)
    assert result["predrivers_na"] == pytest.approx(30)
    assert result["drivers_na"] == pytest.approx(250)
    assert result["boost_na"] == pytest.approx(60)
    assert result["boost_input_na"] == pytest.approx(120)
    assert result["boost_share_pct"] == pytest.approx(24)
    assert result["ring_store_na"] == pytest.approx(1.5)
    assert result["detector_na"] == pytest.approx(3)
    assert result["warm_pct"] == pytest.approx(75, abs=0.01)
    assert result["vb_mv"] == pytest.approx(600) and result["s1_mv"] == pytest.approx(650)
    assert result["out_na"] == pytest.approx(5, abs=0.05)
    assert result["backflow_na"] == pytest.approx(10, abs=0.05)
    assert result["reverse_na"] == pytest.approx(8, abs=0.05)
    assert result["reversion_pct"] == pytest.approx(10, abs=0.1)
    assert result["body_xring_na"] == pytest.approx(3)
    assert result["body_xpump_na"] == pytest.approx(10)
    assert result["bipolar_na"] == pytest.approx(0.02 * 12 + 0.05 * 1)
    assert result["bipolar_max_na"] == pytest.approx(4 * 12 + 0.5 * 1)
    assert result["vin_mv"] == pytest.approx(330)
    assert result["drivers_excess_na"] == pytest.approx(170, abs=0.2)
    assert result["efficiency_pct"] == pytest.approx(100 * 1.25 * 5 / (0.33 * 500), abs=0.05)


def test_branches_that_miss_the_input_current_fail():
    for name, value in (("ipump", 200e-9), ("iring", 300e-9)):
        w = run_waves()
        w[name] = value * np.ones_like(w["time"])
        with pytest.raises(waves.WaveError):
            loss.figures(w, stopped=False)


def test_stopped_run_takes_the_last_quarter():
    w = run_waves()
    w["iin"] = np.where(w["time"] < 50e-6, 1e-6, np.where(w["time"] < 75e-6, 600e-9, 500e-9))
    w["ipump"] = w["iin"] - w["iring"]
    result = loss.figures(w, stopped=True)
    assert result["window_us"] == pytest.approx(25)
    assert result["iin_na"] == pytest.approx(500, rel=1e-3)
    assert result["iin_drift_pct"] == pytest.approx(-20, rel=1e-2)
    assert "forward_na" not in result and "reversion_pct" not in result
    assert "boost_share_pct" not in result and result["boost_input_na"] == pytest.approx(120)


def test_a_run_without_junction_vectors_fails():
    w = run_waves()
    for name in [name for name in w if name.startswith("body_")]:
        del w[name]
    with pytest.raises(waves.WaveError):
        loss.figures(w, stopped=False)


def test_table_orders_conditions_and_marks_gaps(tmp_path):
    for process, temp, vdd, ring in (("ff", 70, 0.30, 912.4), ("tt", 27, 0.35, 20.04)):
        folder = tmp_path / f"{process}{temp}{vdd}"
        folder.mkdir()
        figures = {"iin_na": ring + 1, "ring_na": ring, "body_xpump_na": 2.0}
        if process == "ff":
            figures["reversion_pct"] = 12.5
        record = {"condition": {"process": process, "temp": temp, "vdd": vdd, "stopped": 0},
                  "figures": figures}
        (folder / "loss.json").write_text(json.dumps(record))
    lines = loss.table(loss.collect(str(tmp_path)), stopped=0).splitlines()
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    assert re.split(r"\s{2,}", lines[1])[-2:] == ["tt 27 C 0.35 V", "ff 70 C 0.30 V"]
    rows = {line[:lines[0].index(" ")].strip(): line.split()[-2:] for line in lines[3:-1]}
    assert rows["ring7, net of what it passes to clkgen"] == ["20", "912"]
    assert rows["reversion, share of forward (%)"] == ["n/a", "12.5"]
    assert rows["forward-biased junctions, xpump"] == ["2", "2"]
    assert "final drivers (clkgen vck)" not in rows
    with pytest.raises(loss.LossError):
        loss.table(loss.collect(str(tmp_path)), stopped=1)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(loss.LossError):
        loss.collect(str(tmp_path))
    bad = tmp_path / "w.txt"
    bad.write_text("time vin\n0 0.3\n1e-6 x\n")
    env = dict(os.environ, SIGNOFF_STOPPED="0", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="0.35")
    run = subprocess.run([sys.executable, SCRIPT, "run", str(bad)], capture_output=True, text=True, env=env)
    assert run.returncode != 0 and run.stdout == ""
    short = tmp_path / "s.txt"
    short.write_text("time vin\n0 0.3\n1e-6 0.3\n")
    run = subprocess.run([sys.executable, SCRIPT, "run", str(short)], capture_output=True, text=True, env=env)
    assert run.returncode != 0 and run.stdout == ""
