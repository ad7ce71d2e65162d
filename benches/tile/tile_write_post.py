#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.files import read_real_wrdata  # noqa: E402
from measure.ngspice_log import transient_seconds  # noqa: E402
from measure.post import run  # noqa: E402
from measure.tile import write_report  # noqa: E402


def main(folder):
    time, (tone, clock, *outputs) = read_real_wrdata(folder / "tile_write_wave.txt", vectors=6)
    cpu_s = transient_seconds(folder / "run.log")
    print("\n".join(write_report(time, tone, outputs, clock, cpu_s)))


if __name__ == "__main__":
    run("tile_write_post", main)
