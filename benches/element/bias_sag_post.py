#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.bias import sag_figures  # noqa: E402
from measure.post import run  # noqa: E402
from measure.vce import read_run  # noqa: E402


def main(folder):
    netlist, log = read_run(folder)
    figures = sag_figures(netlist, log)
    for stage, shift in figures["shifts"].items():
        print(f"shift_{stage}_pct = {shift:.4g}")
    print(f"stage_shift_max_pct = {figures['stage_shift_max_pct']:.4g}")
    print(f"stage_shift_max_pct set by {figures['stage_shift_stage']}")
    print(f"bias_vce_min_v = {figures['bias_vce_min_v']:.4g}")
    print(f"bias_vce_min_v set by {figures['bias_vce_device']}")


if __name__ == "__main__":
    run("bias_sag_post", main)
