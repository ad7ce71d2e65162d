#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.post import run  # noqa: E402
from measure.netlist import leaf_instances, read_netlist  # noqa: E402


def main(folder):
    # the device list was built from the cells before the run, so check it against what ran
    simulated = read_netlist(folder / "run.sp")
    cells = folder / "cells.spice"
    if cells.is_file():
        simulated += "\n" + cells.read_text(errors="replace")
    devices = leaf_instances(simulated, ["npn13g2"])
    log = (folder / "run.log").read_text(errors="replace")
    match = re.search(r"^hbt_count\s*=\s*(\d+)", log, re.MULTILINE)
    if not match:
        raise MeasureError("run.log has no hbt_count")
    if int(match.group(1)) != len(devices):
        raise MeasureError(f"the vce script covers {match.group(1)} HBTs, the netlist has {len(devices)}")
    if not re.search(r"^vce_max_v\s*=\s*[0-9.eE+-]+", log, re.MULTILINE):
        raise MeasureError("run.log has no vce_max_v")
    print(f"hbt_checked = {len(devices)}")


if __name__ == "__main__":
    run("vce_post", main)
