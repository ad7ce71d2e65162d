#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.post import run  # noqa: E402
from measure.netlist import leaf_instances, read_netlist  # noqa: E402
from measure.noise import read_noise_print  # noqa: E402
from measure.worst import pick_worst  # noqa: E402

STATES = 4


def contributions(path):
    """Output noise densities (V/sqrt(Hz)) by device from an ngspice 'print all' of the noise1 plot."""
    found = read_noise_print(path)
    for name in ("onoise_rsrc", "onoise_rload_p", "onoise_rload_n"):
        if name not in found:
            raise MeasureError(f"{path.name} has no {name}")
    if not math.isclose(found.get("frequency", 0.0), 110e9, rel_tol=1e-6):
        raise MeasureError(f"{path.name} is not at 110 GHz")
    return found


def main(folder):
    # kit resistors, by instance path
    netlist = read_netlist(folder / "run.sp") + "\n" + read_netlist(folder / "cells.spice")
    resistors = {path: cell for path, cell, _ in leaf_instances(netlist, ["rppd", "rsil"])}
    if not resistors:
        raise MeasureError("no rppd or rsil in the netlist")

    figures = []
    for state in range(STATES):
        noise = contributions(folder / f"noise_state{state}.txt")
        source = noise["onoise_rsrc"] ** 2
        load = noise["onoise_rload_p"] ** 2 + noise["onoise_rload_n"] ** 2
        total = noise["onoise_spectrum"] ** 2
        if source <= 0:
            raise MeasureError(f"state {state}: the source resistor gives no output noise")
        figures.append((state, 10 * math.log10((total - load) / source)))

        if state == 0:
            # the kit resistors must be noisy, or the figure reads low
            by_cell = {"rppd": 0.0, "rsil": 0.0}
            for path, cell in resistors.items():
                by_cell[cell] += noise.get(f"onoise_n.{path}.nr1", 0.0) ** 2
            for cell, power in by_cell.items():
                if power <= 0:
                    raise MeasureError(f"no {cell} resistor contributes noise")
                print(f"{cell}_noise_share_pct = {100 * power / (total - load):.4g}")

    nf_db, worst_state = pick_worst(figures, "max")
    for state, value in figures:
        print(f"nf_s{state}_db = {value:.4g}")
    print(f"nf_db = {nf_db:.4g}")
    print(f"nf_db set by state {worst_state}")


if __name__ == "__main__":
    run("noise_post", main)
