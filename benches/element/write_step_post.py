#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.files import read_real_wrdata  # noqa: E402
from measure.ngspice_log import transient_seconds  # noqa: E402
from measure.post import run  # noqa: E402
from measure.write import step_check_report  # noqa: E402


def main(folder):
    free = read_real_wrdata(folder / "step_free.txt", vectors=2)
    fixed = read_real_wrdata(folder / "step_fixed.txt", vectors=2)
    cpu_s = transient_seconds(folder / "run.log", runs=2)
    print("\n".join(step_check_report(free, fixed, cpu_s)))


if __name__ == "__main__":
    run("write_step_post", main)
