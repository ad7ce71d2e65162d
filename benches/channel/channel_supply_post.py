#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.bias import CHANNEL, sag_figures  # noqa: E402
from measure.ngspice_log import transient_seconds  # noqa: E402
from measure.post import run  # noqa: E402
from measure.vce import read_run  # noqa: E402


def main(folder):
    netlist, log = read_run(folder)
    figures = sag_figures(netlist, log, folder / "channel_supply_nominal.txt", folder / "channel_supply_sag.txt",
                          CHANNEL)
    for stage, shift in figures["shifts"].items():
        print(f"shift_{stage.replace('.', '_')}_pct = {shift:.4g}")
    print(f"stage_shift_max_pct = {figures['stage_shift_max_pct']:.4g}")
    print(f"stage_shift_max_pct set by {figures['stage_shift_stage']}")
    print(f"vcc_die_sag_v = {figures['vcc_die_sag_v']:.5g}")
    for pin, headroom in figures["headrooms"].items():
        print(f"headroom_{pin}_sag_v = {headroom:.4g}")
    print(f"iref_headroom_sag_v = {figures['iref_headroom_sag_v']:.4g}")
    print(f"iref_headroom_sag_v set by {figures['iref_headroom_pin']}")
    print(f"bias_vce_min_v = {figures['bias_vce_min_v']:.4g}")
    print(f"bias_vce_min_v set by {figures['bias_vce_device']}")
    vce, device = figures["stage_vce_min"]
    print(f"driver_vce_min_v = {vce:.4g}")
    print(f"driver_vce_min_v set by {device}")
    print(f"cpu_s = {transient_seconds(folder / 'run.log', runs=2):.4g}")


if __name__ == "__main__":
    run("channel_supply_post", main)
