#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.ngspice_log import transient_points, transient_seconds  # noqa: E402
from measure.post import run  # noqa: E402
from measure.vce import case_peaks, checked_hbt_count, read_run  # noqa: E402


def main(folder):
    netlist, log = read_run(folder)
    count = checked_hbt_count(netlist, log)
    peaks = case_peaks(log)
    cpu_s = transient_seconds(folder / "run.log")
    print(f"hbt_checked = {count}")
    print(f"cases_checked = {len(peaks)}")
    print(f"cpu_s = {cpu_s:.4g}")
    print(f"tran_points = {transient_points(folder / 'run.log')}")


if __name__ == "__main__":
    run("vce_post", main)
