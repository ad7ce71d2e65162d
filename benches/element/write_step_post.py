#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.post import run  # noqa: E402
from measure.demod import relative_phase  # noqa: E402
from measure.files import read_real_wrdata  # noqa: E402
from measure.sparams import wrap_degrees  # noqa: E402
from measure.worst import pick_worst  # noqa: E402

CARRIER_HZ = 110e9
# state 0 before the select input moves at 5 ns, then 1 ns and 3 ns after it
WINDOWS_NS = (4.0, 6.0, 8.0)


def phases(path):
    time, (tone, output) = read_real_wrdata(path, vectors=2)
    return {at: relative_phase(time, output, tone, CARRIER_HZ, at * 1e-9) for at in WINDOWS_NS}, time.size


def main(folder):
    free, free_points = phases(folder / "step_free.txt")
    fixed, fixed_points = phases(folder / "step_fixed.txt")

    # the write bench reads phase differences, a state step and a settling change, so those
    # are compared; the absolute phase carries the integration's dispersion in both runs
    before, early, late = WINDOWS_NS
    compared = {
        "state step": (free[early] - free[before], fixed[early] - fixed[before]),
        "settling": (free[late] - free[early], fixed[late] - fixed[early]),
    }
    difference, where = pick_worst(
        [(name, abs(float(wrap_degrees(a - b)))) for name, (a, b) in compared.items()], "max")
    offset = max(abs(float(wrap_degrees(free[at] - fixed[at]))) for at in WINDOWS_NS)
    print(f"step_check_deg = {difference:.4g}")
    print(f"absolute_offset_deg = {offset:.4g}")
    print(f"free_points = {free_points}")
    print(f"fixed_points = {fixed_points}")
    print(f"step_check_deg set by the {where}")


if __name__ == "__main__":
    run("write_step_post", main)
