#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.worst import pick_worst  # noqa: E402

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(folder):
    """Row values that signoff sim wrote, as {row: {where: value}}."""
    path = folder / "spec" / "values.csv"
    values = {}
    if not path.is_file():
        return values
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                value = math.nan
            values.setdefault(record["row"], {})[record["where"]] = value
    return values


def read_run(folder):
    """Figures printed by one run, and the reason it stopped if it did."""
    figures = {}
    bad = []
    if not folder.is_dir():
        return figures, "no run folder"

    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        return figures, "no run.log"

    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("Error"):
                bad.append(f"{log.name}: {line.strip()}")
                continue
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                bad.append(f"{name} = {text}")
                continue
            if not math.isfinite(value):
                bad.append(f"{name} = {text}")
            figures[name] = value

    if not figures:
        bad.append("no figures printed")
    return figures, "; ".join(bad)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def meets(spec, value):
    if value is None or not math.isfinite(value):
        return False
    if "min" in spec and value < spec["min"]:
        return False
    if "max" in spec and value > spec["max"]:
        return False
    return True


def sense(spec):
    return "min" if "min" in spec else "max"


def number(value):
    return "none" if value is None else f"{value:.5g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", type=Path)
    parser.add_argument("crossed", type=Path, help="out folder of the crossed run")
    parser.add_argument("locked", type=Path, help="out folder of the locked corners' run")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--design", default="unknown", help="commit of the design")
    arguments = parser.parse_args()

    config = tomllib.loads(arguments.config.read_text())
    corners = config["corner"]
    crossings = [corner["name"] for corner in corners]
    benches = [bench["name"] for bench in config["bench"]]
    specs = config["spec"]

    crossed_values = read_values(arguments.crossed)
    locked_values = read_values(arguments.locked)

    runs = {}
    for bench in benches:
        for crossing in crossings:
            runs[bench, crossing] = read_run(arguments.crossed / "spec" / bench / crossing)

    lines = ["# Crossed corners", "", f"Design: {arguments.design}.", ""]
    misses = []
    stops = []

    # crossings
    lines += ["## Crossings", "",
              "| Crossing | Process | res | cap | hbt | Supply (V) | Temperature (C) |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typ')} "
                     f"| {corner.get('cap', 'typ')} | {corner.get('hbt', 'typ')} "
                     f"| {corner['vdd']:g} | {corner['temp']:g} |")

    # rows, worst case
    lines += ["", "## Rows", "",
              "| Row | Figure | Limit | Worst crossing | Value | Status "
              "| Worst locked corner | Value | Status |",
              "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        values = crossed_values.get(spec["name"], {})
        present = {where: value for where, value in values.items() if math.isfinite(value)}
        missing = [crossing for crossing in crossings if crossing not in present]
        failed = [crossing for crossing in crossings
                  if crossing in present and not meets(spec, present[crossing])]
        worst, where = pick_worst(present, sense(spec)) if present else (None, "none")

        locked = {where: value for where, value in locked_values.get(spec["name"], {}).items()
                  if math.isfinite(value)}
        locked_worst, locked_where = pick_worst(locked, sense(spec)) if locked else (None, "not run")
        locked_failed = [where for where, value in locked.items() if not meets(spec, value)]
        locked_status = ("missed at " + ", ".join(sorted(locked_failed))) if locked_failed else "met"
        if not locked:
            locked_status = "no value"

        if missing:
            status = "no value at " + ", ".join(missing)
        elif failed:
            status = "missed at " + ", ".join(failed)
        else:
            status = "met"
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit_text(spec)} | {where} "
                     f"| {number(worst)} | {status} | {locked_where} | {number(locked_worst)} "
                     f"| {locked_status} |")

    # rows, every crossing
    lines += ["", "## Rows at every crossing", "",
              "| Figure | Crossing | Value | Limit | Status |", "|---|---|---|---|---|"]
    for spec in specs:
        values = crossed_values.get(spec["name"], {})
        for crossing in crossings:
            value = values.get(crossing)
            status = "met" if meets(spec, value) else "missed"
            if status == "missed":
                misses.append(f"{spec['figure']} at {crossing}: {number(value)} ({limit_text(spec)})")
            lines.append(f"| {spec['figure']} | {crossing} | {number(value)} "
                         f"| {limit_text(spec)} | {status} |")

    # runs
    lines += ["", "## Runs", "", "| Bench | " + " | ".join(crossings) + " |",
              "|---|" + "---|" * len(crossings)]
    for bench in benches:
        cells = []
        for crossing in crossings:
            figures, reason = runs[bench, crossing]
            if reason:
                cells.append("stopped")
                stops.append(f"{bench} at {crossing}: {reason}")
            else:
                cells.append(f"{len(figures)} figures")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")

    # block figures
    lines += ["", "## Block figures", "",
              "| Bench | Figure | Least | Where | Greatest | Where |", "|---|---|---|---|---|---|"]
    for bench in benches:
        names = []
        for crossing in crossings:
            for name in runs[bench, crossing][0]:
                if name not in names:
                    names.append(name)
        for name in names:
            present = {crossing: runs[bench, crossing][0][name] for crossing in crossings
                       if math.isfinite(runs[bench, crossing][0].get(name, math.nan))}
            if not present:
                lines.append(f"| {bench} | {name} | none |  | none |  |")
                continue
            least, least_where = pick_worst(present, "min")
            greatest, greatest_where = pick_worst(present, "max")
            lines.append(f"| {bench} | {name} | {number(least)} | {least_where} "
                         f"| {number(greatest)} | {greatest_where} |")

    # verdict
    lines += ["", "## Misses and stopped runs", ""]
    lines += [f"- missed: {miss}" for miss in misses]
    lines += [f"- stopped: {stop}" for stop in stops]
    if not misses and not stops:
        lines.append("Nothing missed and every run finished.")

    arguments.out.write_text("\n".join(lines) + "\n")
    return 1 if misses or stops else 0


if __name__ == "__main__":
    sys.exit(main())
