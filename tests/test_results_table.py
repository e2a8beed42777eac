import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled vstore | at least 1.27 | 1.30 | V | tt vdd=0.3 | 1.30 | 1.30 | met on the schematic |
"""


def readme(body="old"):
    return f"# title\n\n{results_table.BEGIN}\n{body}\n{results_table.END}\n\n## next\n"


def test_splice_replaces_only_the_marked_part():
    text = results_table.splice(readme(), "run A", results_table.rows(TABLE))
    assert "old" not in text
    assert "Figures from run A." in text
    assert text.startswith("# title") and text.endswith("## next\n")
    assert "| Settled vstore | at least 1.27 |" in text


def test_a_table_without_rows_fails():
    with pytest.raises(results_table.TableError):
        results_table.rows("no table here\n")
    with pytest.raises(results_table.TableError):
        results_table.rows("| Name | x |\n|---|---|\n| a | 1 |\n")


def test_missing_markers_fail():
    with pytest.raises(results_table.TableError):
        results_table.splice("# title\n", "run", results_table.rows(TABLE))
    with pytest.raises(results_table.TableError):
        results_table.splice(readme() + readme(), "run", results_table.rows(TABLE))


def write_project(root):
    (root / "signoff").mkdir()
    (root / "benches").mkdir()
    (root / "cells").mkdir()
    (root / "signoff" / "cspump.limits.toml").write_text(
        '[[spec]]\nname = "a"\nfigure = "whole.v"\nabout = "Settled vstore"\n'
        '[[spec]]\nname = "b"\nfigure = "det.v"\nabout = "Trip"\n'
        '[[spec]]\nname = "c"\nfigure = "model.v"\nabout = "Model"\n')
    (root / "signoff" / "cspump.toml").write_text(
        '[[bench]]\nname = "whole"\ndeck = "benches/whole.sp"\n'
        '[[bench]]\nname = "det"\ndeck = "benches/det.sp"\n')
    (root / "benches" / "whole.sp").write_text("* whole\n.include benches/harness.sp\n")
    (root / "benches" / "harness.sp").write_text("* harness\nxdut in 0 out cspump\n")
    (root / "benches" / "det.sp").write_text("* det\n* xnot a cspump\nxdut a b vdet\n")


def test_sources_follow_includes_to_the_core(tmp_path):
    write_project(tmp_path)
    found = results_table.sources(results_table.CONFIGS, str(tmp_path))
    assert found == {"Settled vstore": "extracted core", "Trip": "schematic", "Model": "not built"}


def test_source_column_added_and_unknown_row_fails(tmp_path):
    lines = results_table.with_sources(results_table.rows(TABLE), {"Settled vstore": "extracted core"})
    assert lines[0].endswith("| Status | Netlist |")
    assert lines[2].endswith("| met on the schematic | extracted core |")
    with pytest.raises(results_table.TableError, match="Settled vstore"):
        results_table.with_sources(results_table.rows(TABLE), {"Trip": "schematic"})


def test_missing_deck_fails(tmp_path):
    write_project(tmp_path)
    (tmp_path / "benches" / "harness.sp").unlink()
    with pytest.raises(results_table.TableError, match="harness.sp"):
        results_table.sources(results_table.CONFIGS, str(tmp_path))
