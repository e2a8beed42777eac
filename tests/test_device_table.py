import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import device_table  # noqa: E402

KEYS = [f"{d}_{s}" for d, _ in device_table.DEVICES for s in ("on", "off")] + ["n050_dt"]


def log(scale):
    lines = ["Circuit: * lvt device table", "No. of Data Rows : 1"]
    lines += [f"{key}_na_sq = {scale * (index + 1):.6g}" for index, key in enumerate(KEYS)]
    return "\n".join(lines)


def test_parse_reads_every_figure():
    figures = device_table.parse(log(1.0))
    assert figures["n015_on"] == 1.0
    assert figures["n050_dt"] == float(len(KEYS))


def test_render_keeps_corners_apart():
    results = {"tt": device_table.parse(log(1.0)), "slow": device_table.parse(log(0.01)),
               "fast": device_table.parse(log(20.0))}
    text = device_table.render(results)
    row = next(line for line in text.splitlines() if line.startswith("nfet_01v8_lvt, L 0.15") and " 0.30 " in line)
    assert row.split()[-3:] == ["1", "0.01", "20"]


def test_missing_figure_fails():
    results = {c: device_table.parse(log(1.0)) for c, _ in device_table.CORNERS}
    del results["slow"]["p035_off"]
    with pytest.raises(device_table.TableError):
        device_table.render(results)


def test_garbled_figure_fails():
    with pytest.raises(device_table.TableError):
        device_table.parse("n015_on_na_sq = 1.2.3")
