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


def split_run_name(name):
    """(corner, parameters, sample) of a run folder's name, such as ss_hot_iref_scale_0.85_temp_85_vdd_2.625.

    A row's own supply and temperature (temp_85_vdd_2.625) are left out of the parameters, so such a
    run stands with its corner, while any other parameter (iref_scale=0.85) names a row of its own.
    """
    name, _, sample = name.partition("_sample_")
    corner = max((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")),
                 key=len, default=None)
    if corner is None:
        raise RunTimeError(f"{name}: no corner of {', '.join(CORNERS)}")
    words = name[len(corner):].strip("_").split("_")
    parameters = []
    index = 0
    while index < len(words) and words[0]:
        value = index
        while value < len(words) and not words[value][:1].isdigit():
            value += 1
        if value >= len(words):
            raise RunTimeError(f"{name}: parameter {'_'.join(words[index:])} has no value")
        key = "_".join(words[index:value])
        if key not in ("temp", "vdd"):
            parameters.append(f"{key}={words[value]}")
        index = value + 1
    return corner, " ".join(parameters), sample


def bench_times(spec):
    """Bench -> {corner: seconds}, with the mismatch samples of a corner as a list.

    Runs at other parameters than the corner's own, such as the reference current 15% low,
    stand under a bench name that carries them (vce iref_scale=0.85).
    """
    if not spec.is_dir():
        raise RunTimeError(f"{spec}: no such folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunTimeError(f"{bench}: no runs")
        for run in runs:
            corner, parameters, sample = split_run_name(run.name)
            found = times.setdefault(f"{bench.name} {parameters}".strip(), {})
            seconds = run_seconds(run)
            if sample:
                found.setdefault(f"{corner} samples", []).append(seconds)
            else:
                found[corner] = seconds
    if not times:
        raise RunTimeError(f"{spec}: no benches")
    return times


def total_seconds(times):
    """Sum of every run's time, mismatch samples included."""
    total = 0.0
    for found in times.values():
        for value in found.values():
            total += sum(value) if isinstance(value, list) else value
    return total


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
        times = bench_times(args.run / "spec")
        print(table(times))
        print(f"\nEvery run together: {total_seconds(times):.0f} s")
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
