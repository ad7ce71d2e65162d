#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.compression import STATES, compression_report, read_states  # noqa: E402
from measure.ngspice_log import transient_seconds  # noqa: E402
from measure.post import run  # noqa: E402


def main(folder):
    records = read_states(folder)
    cpu_s = transient_seconds(folder / "run.log", runs=len(STATES))
    print("\n".join(compression_report(records, cpu_s)))


if __name__ == "__main__":
    run("compression_post", main)
