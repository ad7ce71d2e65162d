#!/usr/bin/env python3
"""Build the vce bench's device list from the cells: a save list and an ngspice script that finds
the largest collector-emitter voltage of every npn13G2, over the run and in each case (generated,
not committed).
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.netlist import leaf_instances  # noqa: E402
from measure.vce import CASES, DC_WINDOWS  # noqa: E402


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def masked_worst(devices, mask, worst, device, label=""):
    """ngspice lines that raise the vector worst to the largest VCE of the devices over the time points
    where the vector mask is 1, and name the device that sets it in the variable device."""
    lines = [f"if vecmax({mask}) > 0"]
    for path, _, pins in devices:
        lines += [
            f"  let vce_this = vecmax(({voltage(pins[0])} - {voltage(pins[2])}) * {mask} - 10 * (1 - {mask}))",
            f"  if vce_this > {worst}",
            f"    let {worst} = vce_this",
            f"    set {device} = {path}{label}",
            "  end",
        ]
    return lines + ["end"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--saves", required=True, help="include file with the .save lines")
    parser.add_argument("--script", required=True, help="ngspice script that prints vce_max_v")
    parser.add_argument("--dc", action="store_true",
                        help="also print vce_dc_max_v, the largest VCE over the windows with no tone")
    parser.add_argument("--dc-group", action="append", default=[], metavar="NAME=PREFIX",
                        help="with --dc, also print vce_dc_NAME_v over the devices whose path starts with PREFIX")
    parser.add_argument("netlists", nargs="+", help="the deck that instantiates the design, then every cell file")
    args = parser.parse_args()

    try:
        text = "\n".join(Path(name).read_text() for name in args.netlists)
        devices = leaf_instances(text, ["npn13g2"])
    except (MeasureError, OSError) as error:
        sys.exit(f"hbt_saves: {error}")
    if not devices:
        sys.exit("hbt_saves: no npn13G2 found")

    nets = sorted({net for _, _, pins in devices for net in (pins[0], pins[2]) if net != "0"})
    Path(args.saves).write_text("".join(f".save v({net})\n" for net in nets))

    # whole run
    lines = ["*ng_script", "let vce_worst = -1", "set vce_device = none"]
    for path, _, pins in devices:
        lines += [
            f"let vce_this = vecmax({voltage(pins[0])} - {voltage(pins[2])})",
            "if vce_this > 1.3",
            f"  echo \"above 1.3 V: {path} $&vce_this\"",
            "end",
            "if vce_this > vce_worst",
            "  let vce_worst = vce_this",
            f"  set vce_device = {path}",
            "end",
        ]
    lines += [
        f"echo \"hbt_count = {len(devices)}\"",
        "echo \"vce_max_v = $&vce_worst\"",
        "echo \"vce_max_v set by $vce_device\"",
    ]

    # each case, over the time points inside its window; a window with no points prints -1
    for name, start, stop in CASES:
        lines += [
            f"let case_mask = (time ge {start:g}e-9) * (time le {stop:g}e-9)",
            "let case_worst = -1",
            "set case_device = none",
        ]
        lines += masked_worst(devices, "case_mask", "case_worst", "case_device")
        lines += [
            f"echo \"vce_{name}_v = $&case_worst\"",
            f"echo \"vce_{name}_v set by $case_device\"",
        ]
    # dc: every device over the windows with no tone, each window held to have points, and
    # each group of devices on its own
    groups = []
    for entry in args.dc_group:
        name, _, prefix = entry.partition("=")
        if not name or not prefix:
            sys.exit(f"hbt_saves: --dc-group {entry!r} is not NAME=PREFIX")
        members = [device for device in devices if device[0].startswith(prefix)]
        if not members:
            sys.exit(f"hbt_saves: no npn13G2 under {prefix}")
        groups.append((f"vce_dc_{name}_v", members))
    if groups and not args.dc:
        sys.exit("hbt_saves: --dc-group needs --dc")
    if args.dc:
        for figure, members in [("vce_dc_max_v", devices)] + groups:
            lines += ["let dc_worst = -1", "set dc_device = none"]
            for name, start, stop in DC_WINDOWS:
                lines += [
                    f"let dc_mask = (time ge {start:g}e-9) * (time le {stop:g}e-9)",
                    "if vecmax(dc_mask) eq 0",
                    f"  echo \"vce_dc_window_empty: {name}\"",
                    "end",
                ]
                lines += masked_worst(members, "dc_mask", "dc_worst", "dc_device", f" in {name}")
            lines += [f"echo \"{figure} = $&dc_worst\"", f"echo \"{figure} set by $dc_device\""]
    Path(args.script).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
