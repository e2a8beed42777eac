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
