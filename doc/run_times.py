#!/usr/bin/env python3
"""Print the time of every bench run of one sign-off run as a Markdown table.

A run's time is taken from its folder: from the first file that signoff writes
there (the deck or the netlist) to the last file written in it, so it holds the
simulation and the post script. ngspice runs on one thread, so this wall time
stands for the run's CPU time wherever the run had a core to itself.
"""
import argparse
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
STARTS = ("cells.spice", "run.sp", "header.spice")


class RunTimeError(ValueError):
    pass


def run_seconds(folder):
    starts = [(folder / name).stat().st_mtime for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise RunTimeError(f"{folder}: none of {', '.join(STARTS)} is there")
    files = [path for path in folder.rglob("*") if path.is_file()]
    return max(path.stat().st_mtime for path in files) - min(starts)


def bench_times(spec):
    """Bench -> {corner: seconds}, with the mismatch samples of a corner as a list."""
    if not spec.is_dir():
        raise RunTimeError(f"{spec}: no such folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        found = {}
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            # a row with an operating point of its own runs as CORNER_temp_85_vdd_2.625
            corner, _, sample = run.name.partition("_sample_")
            corner = corner.split("_temp_")[0].split("_vdd_")[0]
            seconds = run_seconds(run)
            if sample:
                found.setdefault(f"{corner} samples", []).append(seconds)
            else:
                found[corner] = seconds
        if not found:
            raise RunTimeError(f"{bench}: no runs")
        times[bench.name] = found
    if not times:
        raise RunTimeError(f"{spec}: no benches")
    return times


def seconds(value):
    return f"{value:.1f}" if value < 10 else f"{value:.0f}"


def table(times):
    lines = [
        "| Bench | " + " | ".join(CORNERS) + " | Mismatch sample (median) |",
        "|---|" + "---|" * (len(CORNERS) + 1),
    ]
    for bench, found in times.items():
        cells = [seconds(found[corner]) if corner in found else "" for corner in CORNERS]
        samples = [value for key, value in found.items() if key.endswith(" samples") for value in value]
        cells.append(f"{seconds(statistics.median(samples))} ({len(samples)} runs)" if samples else "")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="output folder of signoff run, such as build/signoff/orastep")
    args = parser.parse_args()
    try:
        print(table(bench_times(args.run / "spec")))
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
