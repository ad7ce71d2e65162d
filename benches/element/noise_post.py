#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.element import STATES  # noqa: E402
from measure.netlist import read_netlist  # noqa: E402
from measure.noise import kit_resistors, noise_report, read_state_noise  # noqa: E402
from measure.post import run  # noqa: E402


def main(folder):
    netlist = read_netlist(folder / "run.sp") + "\n" + read_netlist(folder / "cells.spice")
    states = [read_state_noise(folder / f"noise_state{state}.txt") for state in STATES]
    print("\n".join(noise_report(kit_resistors(netlist), states)))


if __name__ == "__main__":
    run("noise_post", main)
