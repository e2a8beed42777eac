"""Copies the results table of a signoff run into README.md, between its markers.

usage: results_table.py RUN_NAME [TABLE]   (TABLE defaults to build/signoff/cspump/spec/table.md)
"""

import sys

BEGIN = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"


class TableError(Exception):
    pass


def rows(text):
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |") or set(lines[1]) - set("|- "):
        raise TableError("no results table with a Row column")
    return lines


def splice(readme, run, lines):
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise TableError("README.md needs exactly one pair of result markers")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    body = [BEGIN, "", f"Figures from {run}.", "", *lines, "", END]
    return head + "\n".join(body) + tail


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__.strip())
    table = argv[2] if len(argv) == 3 else "build/signoff/cspump/spec/table.md"
    try:
        with open(table) as handle:
            lines = rows(handle.read())
        with open("README.md") as handle:
            readme = handle.read()
        readme = splice(readme, argv[1], lines)
    except (OSError, TableError) as error:
        sys.exit(f"results_table.py: {error}")
    with open("README.md", "w") as handle:
        handle.write(readme)


if __name__ == "__main__":
    main(sys.argv)
