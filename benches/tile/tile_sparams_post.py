#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.placement import PlacementError, spice_value  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.netlist import read_netlist, read_subcircuits  # noqa: E402
from measure.post import run  # noqa: E402
from measure.tile import STATES, ac_file, read_pattern, sparams_report  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def input_wire():
    """Series inductance of the element's input wire, from the element's netlist."""
    subcircuits, _ = read_subcircuits(read_netlist(ROOT / "cells" / "element.spice"))
    if "element_split" not in subcircuits:
        raise MeasureError("cells/element.spice has no element_split")
    for words in subcircuits["element_split"][1]:
        if words[0] == "l_wire_in":
            try:
                return spice_value(words[3])
            except PlacementError as error:
                raise MeasureError(str(error)) from None
    raise MeasureError("element_split has no l_wire_in")


def main(folder):
    inductance = input_wire()
    patterns = {(victim, aggressor): read_pattern(folder / ac_file(victim, aggressor), inductance)
                for victim in STATES for aggressor in STATES}
    print("\n".join(sparams_report(patterns)))


if __name__ == "__main__":
    run("tile_sparams_post", main)
