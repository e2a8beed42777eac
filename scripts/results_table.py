"""Copies the results table of a signoff run into README.md, between its markers, with a
column that says whether each row's figure simulates the extracted pump core.

usage: results_table.py RUN_NAME [TABLE]   (TABLE defaults to build/signoff/cspump/spec/table.md)
"""

import os
import sys
import tomllib

BEGIN = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"
CONFIGS = ("signoff/cspump.limits.toml", "signoff/cspump.toml")
CORE = "ccvd_pump"
TOP = "cspump"


class TableError(Exception):
    pass


def rows(text):
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |") or set(lines[1]) - set("|- "):
        raise TableError("no results table with a Row column")
    return lines


def deck_mentions(path, names, root, seen=None):
    """True when the deck or any file it includes instantiates one of names."""
    seen = seen if seen is not None else set()
    if path in seen:
        return False
    seen.add(path)
    try:
        with open(os.path.join(root, path)) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("x") and words[-1] in names:
            return True
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            if deck_mentions(words[1].strip("'\""), names, root, seen):
                return True
    return False


def sources(configs, root):
    """For each row's description, where its figure comes from."""
    specs, benches = [], {}
    for path in configs:
        try:
            with open(os.path.join(root, path), "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        specs += config.get("spec", [])
        benches.update({bench["name"]: bench for bench in config.get("bench", [])})
    found = {}
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            found[spec["about"]] = "not built"
            continue
        entry = benches[bench]
        if "deck" in entry:
            core = deck_mentions(entry["deck"], {CORE, TOP}, root)
        else:
            cells = entry.get("cell", [])
            core = CORE in ([cells] if isinstance(cells, str) else cells)
        found[spec["about"]] = "extracted core" if core else "schematic"
    return found


def with_sources(lines, found):
    header = lines[0].rstrip().rstrip("|") + "| Netlist |"
    rule = lines[1].rstrip().rstrip("|") + "|---|"
    body = []
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in found:
            raise TableError(f"row not in the configurations: {about}")
        body.append(line.rstrip().rstrip("|") + f"| {found[about]} |")
    return [header, rule, *body]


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
            lines = with_sources(rows(handle.read()), sources(CONFIGS, "."))
        with open("README.md") as handle:
            readme = handle.read()
        readme = splice(readme, argv[1], lines)
    except (OSError, TableError) as error:
        sys.exit(f"results_table.py: {error}")
    with open("README.md", "w") as handle:
        handle.write(readme)


if __name__ == "__main__":
    main(sys.argv)
