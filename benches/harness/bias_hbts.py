#!/usr/bin/env python3
"""Build the bias_sag bench's device list from the cells: a save list and an ngspice script that
prints the collector-emitter voltage and collector current of every npn13G2 in the bias cell over
the run's last 2 ns (generated, not committed).
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.netlist import leaf_instances  # noqa: E402

BIAS_PATH = ".xbias.xref."


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--saves", required=True, help="include file with the .save lines")
    parser.add_argument("--script", required=True, help="ngspice script that prints each device's vce and ic")
    parser.add_argument("netlists", nargs="+", help="the deck that instantiates the element, then every cell file")
    args = parser.parse_args()

    try:
        text = "\n".join(Path(name).read_text() for name in args.netlists)
        devices = [device for device in leaf_instances(text, ["npn13g2"]) if BIAS_PATH in device[0]]
    except (MeasureError, OSError) as error:
        sys.exit(f"bias_hbts: {error}")
    if not devices:
        sys.exit("bias_hbts: no npn13G2 in the bias cell")

    nets = sorted({net for _, _, pins in devices for net in (pins[0], pins[2]) if net != "0"})
    saves = [f".save v({net})" for net in nets]
    saves += [f".save @q.{path}.qnpn13g2[ic]" for path, _, _ in devices]
    Path(args.saves).write_text("\n".join(saves) + "\n")

    lines = ["*ng_script"]
    for path, _, pins in devices:
        name = path.rsplit(".", 1)[-1]
        lines += [
            f"let vce_now = {voltage(pins[0])} - {voltage(pins[2])}",
            "meas tran vce_avg avg vce_now from=38n to=40n",
            f"meas tran ic_avg avg @q.{path}.qnpn13g2[ic] from=38n to=40n",
            f"echo \"bias_hbt {name} vce = $&vce_avg ic = $&ic_avg\"",
        ]
    Path(args.script).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
