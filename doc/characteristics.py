#!/usr/bin/env python3
"""Print the datasheet's table of electrical characteristics from one sign-off run.

The rows, limits, worst values and corners are signoff's own spec/table.md of
that run; this script only adds the source of each figure, from the bench that
the configuration names for its row.
"""
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "orastep.toml"

ELEMENT = "schematic, core extracted"
SOURCES = {
    "sparams": ELEMENT,
    "write": ELEMENT + ", logic in Verilator",
    "write_step": ELEMENT + ", logic in Verilator",
    "vce": ELEMENT,
    "power": ELEMENT,
    "bias_sag": ELEMENT,
    "noise": ELEMENT,
    "compression": ELEMENT,
    "quad_selector": "schematic",
    "model": "model, against the " + ELEMENT,
    "logic": "RTL, Verilator",
    "reset": "RTL, Icarus",
    "flow": "routed netlist, OpenROAD",
}
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")


class TableError(ValueError):
    pass


def rows_by_about(config=CONFIG):
    """Each row's about text -> its bench, from the configuration and the file that it includes."""
    found = {}
    paths = [config]
    data = tomllib.loads(config.read_text())
    if "include" in data:
        paths.append(ROOT / data["include"])
    for path in paths:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["about"]] = row["figure"].split(".", 1)[0]
    return found


def read_table(path):
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.replace("\\|", "\x00").strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: {len(cells)} cells in {line!r}")
        rows.append({name: cell.replace("\x00", "\\|") for name, cell in zip(header, cells)})
    return rows


def characteristics(table_path, config=CONFIG):
    benches = rows_by_about(config)
    lines = ["| Characteristic | Limit | Worst | Unit | Corner | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in read_table(table_path):
        about = row["Row"].replace("\\|", "|")
        if about not in benches:
            raise TableError(f"row {about!r} is not in {config.name}")
        bench = benches[about]
        if bench not in SOURCES:
            raise TableError(f"no source is known for bench {bench}")
        cells = [row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], SOURCES[bench], row["Status"]]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="output folder of signoff run, such as build/signoff/orastep")
    args = parser.parse_args()
    try:
        print(characteristics(args.run / "spec" / "table.md"))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
