"""Floorplan of the driver amplifier's inductors, and the length of each one's lead.

Each half of the driver is a row of stages along the signal path, one site a lumped inductor in
the order that the half's netlist gives them (the input's shunt inductor, each stage's collector
load, the output's). The devices of a site sit in a strip DEVICE_STRIP_UM tall, with the node that
the inductor tunes on the strip's outer edge; the bypass and coupling capacitors sit on the
strip's inner side, towards the other half, which is the mirror image. Each inductor is a square
TopMetal2 spiral beside the strip's outer edge, CLEARANCE_UM from it, sized by the current-sheet
expression of the element's placement. Neighbouring spirals keep CLEARANCE_UM between them, which
sets the pitch of the sites; a spiral is centred on its site, and its lead runs from the node
straight out across the clearance to the nearer of the spiral's two terminals, which sit either
side of the middle of its near side. The lead's length is written to build/layout/driver_leads.json
and must equal the lead_* parameter of the netlist (tests/test_layout.py).
"""
import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.placement import (CLEARANCE_UM, LOAD_LAYER, TRACE_UM, TURN_SPACE_UM, PlacementError,  # noqa: E402
                              footprint_size, spice_value, subcircuit_defaults)
from measure import MeasureError  # noqa: E402
from measure.netlist import read_netlist, read_subcircuits  # noqa: E402

DRIVER = Path(__file__).resolve().parents[1] / "cells" / "driver.spice"
HALF = "driver_half"

# a stage's strip: an npn13G2 stack of three with its base and emitter straps, about 12 um across
DEVICE_STRIP_UM = 12.0

# one turn up to this outer side, two beyond, so no spiral grows past the pitch of its neighbours
ONE_TURN_MAX_UM = 45.0

# the two ends of a one-turn loop leave the middle of its near side one trace and one turn space apart
TERMINAL_OFFSET_UM = (TRACE_UM + TURN_SPACE_UM) / 2

# the netlist's lead model: 0.5 pH and 0.1 fF a micrometre on top metal
LEAD_HENRY_PER_UM = 0.5e-12
LEAD_FARAD_PER_UM = 0.1e-15


@dataclass(frozen=True)
class Site:
    inductor: str
    parameter: str
    lead_parameter: str
    node: str
    inductance: float
    turns: int
    outer: float
    centre: float
    length: float

    def record(self):
        return {"inductor": self.inductor, "parameter": self.parameter, "lead_parameter": self.lead_parameter,
                "node": self.node, "inductance_ph": round(self.inductance * 1e12, 3), "turns": self.turns,
                "outer_um": round(self.outer, 3), "centre_um": round(self.centre, 3),
                "lead_um": round(self.length, 3)}


def _braced(value, what):
    found = re.fullmatch(r"\{\s*([a-z_][a-z0-9_]*)\s*\}", value)
    if not found:
        raise PlacementError(f"{what} is {value!r}, not a parameter in braces")
    return found.group(1)


def inductor_sites(text):
    """(inductor instance, inductance parameter, lead parameter, node) of each inductor of a half, in netlist order.

    Each inductor `xl_k a lk inductor l={l_k}` must have its lead `l_lead_k node lk {0.5p*lead_k}`
    and the lead's capacitance `c_lead_k node gnd {0.1f*lead_k}`.
    """
    try:
        subcircuits, _ = read_subcircuits(text)
    except MeasureError as error:
        raise PlacementError(f"the netlist is garbled: {error}") from error
    if HALF not in subcircuits:
        raise PlacementError(f"the netlist has no subcircuit {HALF}")
    _, lines = subcircuits[HALF]
    leads = {}
    capacitors = {}
    for words in lines:
        joined = re.sub(r"\s*([=*])\s*", r"\1", " ".join(words)).split()
        name = joined[0]
        if name.startswith("l_lead"):
            if len(joined) != 4:
                raise PlacementError(f"lead {name} is not 'name node end value'")
            found = re.fullmatch(r"\{0\.5p\*([a-z_][a-z0-9_]*)\}", joined[3])
            if not found:
                raise PlacementError(f"lead {name} is {joined[3]!r}, not {{0.5p*parameter}}")
            if joined[2] in leads:
                raise PlacementError(f"two leads end on {joined[2]}")
            leads[joined[2]] = (name, joined[1], found.group(1))
        elif name.startswith("c_lead"):
            found = re.fullmatch(r"\{0\.1f\*([a-z_][a-z0-9_]*)\}", joined[-1])
            if not found or len(joined) != 4:
                raise PlacementError(f"lead capacitance {name} is not 'name node gnd {{0.1f*parameter}}'")
            capacitors[found.group(1)] = joined[1]

    sites = []
    for words in lines:
        joined = re.sub(r"\s*=\s*", "=", " ".join(words)).split()
        plain = [word for word in joined if "=" not in word]
        if not joined[0].startswith("x") or plain[-1] != "inductor":
            continue
        values = dict(word.split("=", 1) for word in joined if "=" in word)
        if "l" not in values:
            raise PlacementError(f"inductor {joined[0]} gives no l")
        parameter = _braced(values["l"], f"the inductance of {joined[0]}")
        ends = [node for node in plain[1:-1] if node in leads]
        if len(ends) != 1:
            raise PlacementError(f"inductor {joined[0]} has {len(ends)} ends with a lead, not one")
        lead, node, lead_parameter = leads.pop(ends[0])
        if capacitors.get(lead_parameter) != node:
            raise PlacementError(f"lead {lead} has no capacitance {{0.1f*{lead_parameter}}} on {node}")
        sites.append((joined[0], parameter, lead_parameter, node))
    if leads:
        raise PlacementError(f"lead {next(iter(leads.values()))[0]} reaches no inductor")
    if not sites:
        raise PlacementError(f"{HALF} has no inductor")
    return sites


def floorplan(text):
    """Each inductor's site, footprint and lead in one half of the driver, in signal order."""
    defaults = subcircuit_defaults(text, HALF)
    placed = []
    for inductor, parameter, lead_parameter, node in inductor_sites(text):
        if parameter not in defaults:
            raise PlacementError(f"{HALF} gives no default {parameter}")
        inductance = defaults[parameter]
        turns = 1
        outer = footprint_size(inductance, turns)
        if outer > ONE_TURN_MAX_UM:
            turns = 2
            outer = footprint_size(inductance, turns)
        placed.append((inductor, parameter, lead_parameter, node, inductance, turns, outer))

    # sites along the row: each spiral centred on its own site, neighbours CLEARANCE_UM apart
    sites = []
    centre = 0.0
    for index, (inductor, parameter, lead_parameter, node, inductance, turns, outer) in enumerate(placed):
        if index:
            centre += (placed[index - 1][6] + outer) / 2 + CLEARANCE_UM
        length = CLEARANCE_UM + TERMINAL_OFFSET_UM
        sites.append(Site(inductor, parameter, lead_parameter, node, inductance, turns, outer, centre, length))
    return sites


def lead_report(netlist=DRIVER):
    try:
        text = read_netlist(netlist)
    except MeasureError as error:
        raise PlacementError(str(error)) from error
    sites = floorplan(text)
    return sites, {"unit": "um", "layer": LOAD_LAYER, "trace_um": TRACE_UM, "turn_space_um": TURN_SPACE_UM,
                   "clearance_um": CLEARANCE_UM, "device_strip_um": DEVICE_STRIP_UM,
                   "row_um": round(sites[-1].centre + sites[-1].outer / 2 + sites[0].outer / 2, 3),
                   "sites": [site.record() for site in sites]}


def main():
    parser = argparse.ArgumentParser(description="Place the driver's inductors beside its stages and write "
                                                 "driver_leads.json with each lead's length.")
    parser.add_argument("folder", nargs="?", default="build/layout", help="where to write driver_leads.json")
    parser.add_argument("--netlist", default=DRIVER, help="the driver's netlist")
    args = parser.parse_args()
    try:
        sites, report = lead_report(args.netlist)
    except PlacementError as error:
        sys.exit(f"driver_floorplan: {error}")
    for site in sites:
        print(f"{site.inductor}: {site.inductance * 1e12:.1f} pH in {site.turns} turn{'s' if site.turns > 1 else ''} "
              f"of {site.outer:.2f} um at {site.centre:.2f} um, lead {site.length:.2f} um from {site.node}")
    print(f"row {report['row_um']:.1f} um a half")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "driver_leads.json").write_text(json.dumps(report, indent=2) + "\n")


if __name__ == "__main__":
    main()
