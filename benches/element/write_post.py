#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.ngspice_log import transient_seconds  # noqa: E402
from measure.post import run  # noqa: E402
from measure.write import read_wave, write_report  # noqa: E402


def main(folder):
    time, traces = read_wave(folder)
    cpu_s = transient_seconds(folder / "run.log")
    print("\n".join(write_report(time, traces, cpu_s)))


if __name__ == "__main__":
    run("write_post", main)
