#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.post import run  # noqa: E402
from measure.files import read_sp_wrdata, round_trip_touchstone  # noqa: E402
from measure.sparams import sparams_figures  # noqa: E402

STATES = 4


def main(folder):
    # figures come from the Touchstone files as read back
    networks = []
    for state in range(STATES):
        frequency, s = read_sp_wrdata(folder / f"sp_state{state}.txt")
        networks.append(round_trip_touchstone(folder / f"state{state}.s3p", frequency, s))

    figures, labels = sparams_figures(networks)

    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"{name} set by {where}" for name, where in labels.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    run("sparams_post", main)
