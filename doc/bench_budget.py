#!/usr/bin/env python3
"""Print each channel and tile transient's cost against an element bench at the same corner in the same run.

The plan budgets every transient of the channel (channel_power, channel_vce) at three times the
element's vce bench at the same corner, and the tile's write at five times the element's write,
by accepted time points and by CPU time, because machines of this kind differ by more than two
times in speed. Both come from the ngspice logs, which report them with rusage (Transient
timepoints, Transient analysis time). The element's vce run is the one at nominal iref. Exits 1
when a log can't be read; a ratio over budget is printed as such.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.run_times import RunTimeError, split_run_name  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.ngspice_log import TRANSIENT_POINTS, TRANSIENT_TIME  # noqa: E402

# (bench, the element's bench it is held to, budget)
BUDGETS = (("channel_power", "vce", 3.0), ("channel_vce", "vce", 3.0), ("tile_write", "write", 5.0))
NOMINAL = ("", "iref_scale=1", "iref_scale=1.0")


def cost(log):
    """(accepted time points, CPU seconds) of every transient of one run's log, summed."""
    if not log.is_file():
        raise MeasureError(f"{log}: file not found")
    text = log.read_text(errors="replace")
    points = [int(value) for value in TRANSIENT_POINTS.findall(text)]
    times = [float(value) for value in TRANSIENT_TIME.findall(text)]
    if not points or len(points) != len(times):
        raise MeasureError(f"{log}: {len(points)} time point counts and {len(times)} analysis times")
    return sum(points), sum(times)


def runs(spec, bench):
    """(corner, parameters, log) of every run of a bench in a sign-off run's spec folder."""
    folder = spec / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    found = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, parameters, sample = split_run_name(run.name)
        if not sample:
            found.append((corner, parameters, run / "run.log"))
    if not found:
        raise MeasureError(f"{folder}: no runs")
    return found


def budget_rows(element_spec, channel_spec):
    """Rows of (bench, corner, parameters, points, cpu, element bench, element points, element cpu,
    point ratio, cpu ratio, budget)."""
    rows = []
    for bench, base_bench, budget in BUDGETS:
        element = {}
        for corner, parameters, log in runs(element_spec, base_bench):
            if parameters in NOMINAL:
                element[corner] = cost(log)
        for corner, parameters, log in runs(channel_spec, bench):
            if corner not in element:
                raise MeasureError(f"the element's {base_bench} bench has no nominal run at {corner}")
            points, cpu = cost(log)
            base_points, base_cpu = element[corner]
            rows.append((bench, corner, parameters, points, cpu, base_bench, base_points, base_cpu,
                         points / base_points, cpu / base_cpu, budget))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("element", type=Path, help="the element's sign-off run, such as build/signoff/orastep")
    parser.add_argument("channel", type=Path, help="the channel's sign-off run, such as build/signoff/orastep_tile")
    args = parser.parse_args()
    try:
        rows = budget_rows(args.element / "spec", args.channel / "spec")
    except (MeasureError, RunTimeError, OSError, ValueError) as error:
        print(f"bench_budget: {error}", file=sys.stderr)
        sys.exit(1)
    print("| Bench | Corner | Parameters | Time points | CPU (s) | Element bench | Its points | Its CPU (s) "
          "| Points ratio | CPU ratio | Budget |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    over = 0
    for (bench, corner, parameters, points, cpu, base_bench, base_points, base_cpu,
         point_ratio, cpu_ratio, budget) in rows:
        mark = "" if max(point_ratio, cpu_ratio) <= budget else " over"
        over += bool(mark)
        print(f"| {bench} | {corner} | {parameters} | {points} | {cpu:.1f} | {base_bench} | {base_points} "
              f"| {base_cpu:.1f} | {point_ratio:.2f} | {cpu_ratio:.2f}{mark} | {budget:g} |")
    print(f"\n{over} of {len(rows)} channel and tile transient runs over their budgets")


if __name__ == "__main__":
    main()
