import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.netlist import logical_lines, read_netlist  # noqa: E402

# only the two Metal1 rails (vcc on the buffer, gnd on the Gilbert cell, both 3 um wide) and the
# TopMetal1 lines that the route joins reach the facing edges, so the wide-line Metal1 space (M1.e) sets the gap
SPACING_UM = 0.22

# buffer output to Gilbert cell input, each side
PAIRS = {"p": ("out_p", "in_p"), "n": ("out_n", "in_n")}
EDGE_TOLERANCE_UM = 0.005

ELEMENT = Path(__file__).resolve().parents[1] / "cells" / "element.spice"

# load inductors on each cell's outputs, by kind: cell, element parameter and turns
LOADS = {"diff": ("buffer", "l_diff", 1), "gilbert": ("gilbert", "l_gilbert", 2)}
LOAD_PORTS = {"p": "out_p", "n": "out_n"}
BALUN_PORTS = ("in_p", "in_n")

# square spirals and their leads on TopMetal2, which neither cell uses
# a 5 um line is the widest that keeps the 2 um turn space (TM2.b), as TM2.bR asks 5 um beside wider ones
LOAD_LAYER = "TopMetal2"
TRACE_UM = 5.0
TURN_SPACE_UM = 2.0

# clearance of a footprint from the cells, the balun leads and the other footprints and leads
CLEARANCE_UM = 5.0

# current-sheet expression for a square spiral, with its fitted coefficients c1 to c4
MU0 = 4e-7 * math.pi
SQUARE = (1.27, 2.07, 0.18, 0.13)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PlacementError(ValueError):
    """Raised when a port report is missing or garbled, or a port is not where the placement needs it."""


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    centre: tuple
    box: tuple


@dataclass(frozen=True)
class Report:
    cell: str
    boundary: tuple
    ports: dict

    def port(self, name):
        if name not in self.ports:
            raise PlacementError(f"{self.cell} reports no port {name}")
        return self.ports[name]


@dataclass(frozen=True)
class Placement:
    offset: tuple
    spacing: float
    lengths: dict


@dataclass(frozen=True)
class Lead:
    name: str
    cell: str
    port: str
    inductance: float
    turns: int
    outer: float
    footprint: tuple
    terminal: tuple
    path: tuple
    length: float

    def record(self):
        return {"name": self.name, "cell": self.cell, "port": self.port,
                "inductance_ph": round(self.inductance * 1e12, 3), "turns": self.turns,
                "outer_um": round(self.outer, 3), "footprint": [round(value, 3) for value in self.footprint],
                "terminal": [round(value, 3) for value in self.terminal],
                "path": [[round(value, 3) for value in point] for point in self.path],
                "length_um": round(self.length, 3)}


def _numbers(value, count, what):
    if not isinstance(value, (list, tuple)) or len(value) != count:
        raise PlacementError(f"{what} is not a list of {count} numbers")
    if not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
               for item in value):
        raise PlacementError(f"{what} holds something other than finite numbers")
    return tuple(float(item) for item in value)


def parse_report(data, source="report"):
    """A port report as written next to a cell's GDS, checked for every field the placement reads."""
    if not isinstance(data, dict):
        raise PlacementError(f"{source} is not a JSON object")
    for key in ("cell", "unit", "boundary", "ports"):
        if key not in data:
            raise PlacementError(f"{source} has no {key}")
    if data["unit"] != "um":
        raise PlacementError(f"{source} gives its places in {data['unit']!r}, not um")
    left, bottom, right, top = _numbers(data["boundary"], 4, f"{source} boundary")
    if right <= left or top <= bottom:
        raise PlacementError(f"{source} has an empty boundary")
    if not isinstance(data["ports"], list) or not data["ports"]:
        raise PlacementError(f"{source} lists no ports")
    ports = {}
    for entry in data["ports"]:
        if not isinstance(entry, dict) or not all(key in entry for key in ("name", "layer", "centre", "box")):
            raise PlacementError(f"{source} has a port entry without name, layer, centre and box")
        name = entry["name"]
        if name in ports:
            raise PlacementError(f"{source} lists port {name} twice")
        centre = _numbers(entry["centre"], 2, f"{source} port {name} centre")
        box = _numbers(entry["box"], 4, f"{source} port {name} box")
        if not (box[0] <= centre[0] <= box[2] and box[1] <= centre[1] <= box[3]):
            raise PlacementError(f"{source} port {name} has its centre outside its box")
        if box[0] < left - EDGE_TOLERANCE_UM or box[2] > right + EDGE_TOLERANCE_UM \
                or box[1] < bottom - EDGE_TOLERANCE_UM or box[3] > top + EDGE_TOLERANCE_UM:
            raise PlacementError(f"{source} port {name} lies outside the cell's boundary")
        ports[name] = Port(name, str(entry["layer"]), centre, box)
    return Report(str(data["cell"]), (left, bottom, right, top), ports)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"no port report at {path}; build the layout first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlacementError(f"{path} is not JSON: {error}") from error
    return parse_report(data, str(path))


def place(buffer, gilbert, spacing=SPACING_UM):
    """Stack the Gilbert cell on the buffer, spacing um above its top edge, pins of each side aligned.

    Returns the Gilbert cell's offset and the Manhattan route length of each side, pin centre to pin centre.
    """
    if spacing < 0:
        raise PlacementError("the spacing between the cells can't be negative")
    top = buffer.boundary[3]
    bottom = gilbert.boundary[1]
    shifts = []
    for side, (output, pin) in PAIRS.items():
        out_port, in_port = buffer.port(output), gilbert.port(pin)
        if abs(out_port.box[3] - top) > EDGE_TOLERANCE_UM:
            raise PlacementError(f"{buffer.cell} port {output} is not on its top edge")
        if abs(in_port.box[1] - bottom) > EDGE_TOLERANCE_UM:
            raise PlacementError(f"{gilbert.cell} port {pin} is not on its bottom edge")
        if out_port.layer != in_port.layer:
            raise PlacementError(f"{output} is on {out_port.layer} but {pin} is on {in_port.layer}")
        shifts.append(out_port.centre[0] - in_port.centre[0])
    offset = (sum(shifts) / len(shifts), top + spacing - bottom)
    lengths = {}
    for side, (output, pin) in PAIRS.items():
        out_centre, in_centre = buffer.port(output).centre, gilbert.port(pin).centre
        lengths[side] = abs(in_centre[0] + offset[0] - out_centre[0]) + abs(in_centre[1] + offset[1] - out_centre[1])
    return Placement(offset, spacing, lengths)


def interstage(folder="build/layout", spacing=SPACING_UM):
    folder = Path(folder)
    return place(read_report(folder / "diff_buffer.ports.json"), read_report(folder / "gilbert.ports.json"),
                 spacing)


def spice_value(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise PlacementError(f"{text!r} is no SPICE value")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def subcircuit_defaults(text, name):
    """Default parameters of one subcircuit's definition, in SI units."""
    try:
        lines = logical_lines(text.lower())
    except MeasureError as error:
        raise PlacementError(f"the netlist is garbled: {error}") from error
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            return {key: spice_value(value) for key, value in (word.split("=", 1) for word in words[2:] if "=" in word)}
    raise PlacementError(f"the netlist has no subcircuit {name}")


def element_loads(path=ELEMENT):
    """Inductance of each load, from the element's defaults."""
    try:
        text = read_netlist(path)
    except MeasureError as error:
        raise PlacementError(str(error)) from error
    defaults = subcircuit_defaults(text, "element")
    loads = {}
    for kind, (_, parameter, _) in LOADS.items():
        if parameter not in defaults:
            raise PlacementError(f"the element in {path} gives no default {parameter}")
        loads[kind] = defaults[parameter]
    return loads


def spiral_inductance(outer, turns, width=TRACE_UM, space=TURN_SPACE_UM):
    """Inductance in H of a square spiral of the given outer side in um, by the current-sheet expression."""
    inner = outer - 2 * turns * width - 2 * (turns - 1) * space
    if inner < 0:
        raise PlacementError(f"{turns} turns of {width} um don't fit in {outer:.2f} um")
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    c1, c2, c3, c4 = SQUARE
    return MU0 * turns ** 2 * average * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def footprint_size(inductance, turns, width=TRACE_UM, space=TURN_SPACE_UM):
    """Outer side in um of the square spiral that gives the inductance in H."""
    if not isinstance(inductance, (int, float)) or not math.isfinite(inductance) or inductance <= 0:
        raise PlacementError(f"a load inductance of {inductance!r} can't be drawn")
    if not isinstance(turns, int) or turns < 1 or width <= 0 or space <= 0:
        raise PlacementError(f"no spiral of {turns!r} turns, {width} um wide and {space} um apart")
    low = 2 * turns * width + 2 * (turns - 1) * space
    if spiral_inductance(low, turns, width, space) > inductance:
        raise PlacementError(f"{inductance * 1e12:.1f} pH is less than any {turns}-turn spiral of {width} um gives")
    high = 2 * low
    while spiral_inductance(high, turns, width, space) < inductance:
        high *= 2

    # the inductance rises with the outer side, so bisection to a thousandth of a um
    while high - low > 1e-3:
        middle = (low + high) / 2
        if spiral_inductance(middle, turns, width, space) < inductance:
            low = middle
        else:
            high = middle
    return high


def _overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def _grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _segment_boxes(path, width):
    boxes = []
    for (x0, y0), (x1, y1) in zip(path, path[1:]):
        boxes.append(_grown((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), width / 2))
    return boxes


def _balun_bands(buffer, clearance):
    """Strips kept free for the balun's leads, from the buffer's inputs out past its nearer side edge."""
    left, _, right, _ = buffer.boundary
    bands = []
    for name in BALUN_PORTS:
        port = buffer.port(name)
        if port.centre[0] < (left + right) / 2:
            bands.append((-math.inf, port.box[1] - clearance, port.box[0], port.box[3] + clearance))
        else:
            bands.append((port.box[2], port.box[1] - clearance, math.inf, port.box[3] + clearance))
    return bands


def place_leads(buffer, gilbert, loads, placement=None, clearance=CLEARANCE_UM,
                width=TRACE_UM, space=TURN_SPACE_UM):
    """A footprint and a lead for every load, beside the stacked cells and mirrored about each pair's axis.

    Each footprint is sized from its inductance in H (loads, by kind), stands clearance um outside
    both cells, and has its near terminal at the middle of the side facing them, level with its port
    unless a balun lead is in the way. The lead runs from the port's centre, first vertically, then across.
    """
    if placement is None:
        placement = place(buffer, gilbert)
    if clearance < width / 2:
        raise PlacementError("the clearance must be at least half the trace width")
    dx, dy = placement.offset
    cells = {"buffer": (buffer, 0.0, 0.0), "gilbert": (gilbert, dx, dy)}
    outlines = [buffer.boundary, (gilbert.boundary[0] + dx, gilbert.boundary[1] + dy,
                                  gilbert.boundary[2] + dx, gilbert.boundary[3] + dy)]
    bands = _balun_bands(buffer, clearance)

    leads = []
    for kind, (cell_name, parameter, turns) in LOADS.items():
        if kind not in loads:
            raise PlacementError(f"no inductance for the {kind} loads ({parameter})")
        cell, shift_x, shift_y = cells[cell_name]
        outer = footprint_size(loads[kind], turns, width, space)
        centres = {side: (cell.port(name).centre[0] + shift_x, cell.port(name).centre[1] + shift_y)
                   for side, name in LOAD_PORTS.items()}
        if abs(centres["p"][1] - centres["n"][1]) > EDGE_TOLERANCE_UM:
            raise PlacementError(f"{cell.cell} ports {LOAD_PORTS['p']} and {LOAD_PORTS['n']} are not level")
        if abs(centres["p"][0] - centres["n"][0]) <= EDGE_TOLERANCE_UM:
            raise PlacementError(f"{cell.cell} ports {LOAD_PORTS['p']} and {LOAD_PORTS['n']} are on one axis")
        axis = (centres["p"][0] + centres["n"][0]) / 2
        reach = max(max(axis - outline[0], outline[2] - axis) for outline in outlines) + clearance
        port_y = centres["p"][1]

        # level with the port, or moved clear of the balun leads
        bottom = port_y - outer / 2
        for band in bands:
            if bottom < band[3] and band[1] < bottom + outer:
                bottom = band[3] if bottom + outer / 2 >= (band[1] + band[3]) / 2 else band[1] - outer

        for side, (port_x, _) in centres.items():
            sign = 1 if port_x > axis else -1
            inner = axis + sign * reach
            box = (min(inner, inner + sign * outer), bottom, max(inner, inner + sign * outer), bottom + outer)
            terminal = (inner, bottom + outer / 2)
            points = [(port_x, port_y), (port_x, terminal[1]), terminal]
            path = tuple(point for index, point in enumerate(points) if index == 0 or point != points[index - 1])
            length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(path, path[1:]))
            leads.append(Lead(f"{kind}_{side}", cell.cell, LOAD_PORTS[side], loads[kind], turns, outer, box,
                              terminal, path, length))

    _check_clear(leads, outlines, bands, clearance, width)
    return leads


def _check_clear(leads, outlines, bands, clearance, width):
    for lead in leads:
        for outline in outlines:
            if _overlap(_grown(lead.footprint, clearance), outline):
                raise PlacementError(f"the {lead.name} footprint is not clear of a cell")
        for band in bands:
            if _overlap(lead.footprint, band):
                raise PlacementError(f"the {lead.name} footprint lies on a balun lead")
            if any(_overlap(box, band) for box in _segment_boxes(lead.path, width)):
                raise PlacementError(f"the {lead.name} lead crosses a balun lead")
    for index, lead in enumerate(leads):
        for other in leads[index + 1:]:
            if _overlap(_grown(lead.footprint, clearance), other.footprint):
                raise PlacementError(f"the {lead.name} and {other.name} footprints overlap")
            if any(_overlap(box, other.footprint) for box in _segment_boxes(lead.path, width + 2 * clearance)) \
                    or any(_overlap(box, lead.footprint) for box in _segment_boxes(other.path, width + 2 * clearance)):
                raise PlacementError(f"the {lead.name} and {other.name} leads cross a footprint")
            if any(_overlap(mine, theirs) for mine in _segment_boxes(lead.path, width + clearance)
                   for theirs in _segment_boxes(other.path, width + clearance)):
                raise PlacementError(f"the {lead.name} and {other.name} leads touch")


def lead_report(folder="build/layout", netlist=ELEMENT):
    folder = Path(folder)
    buffer = read_report(folder / "diff_buffer.ports.json")
    gilbert = read_report(folder / "gilbert.ports.json")
    placement = place(buffer, gilbert)
    leads = place_leads(buffer, gilbert, element_loads(netlist), placement)
    report = {"unit": "um", "layer": LOAD_LAYER, "trace_um": TRACE_UM, "turn_space_um": TURN_SPACE_UM,
              "clearance_um": CLEARANCE_UM, "gilbert_offset": list(placement.offset),
              "leads": [lead.record() for lead in leads]}
    return placement, leads, report


def main():
    parser = argparse.ArgumentParser(
        description="Place the Gilbert cell on the buffer and the load inductors beside them, "
                    "print the interstage and lead lengths and write leads.json next to the port reports.")
    parser.add_argument("folder", nargs="?", default="build/layout", help="where the port reports are")
    parser.add_argument("--netlist", default=ELEMENT, help="element netlist with the load inductances")
    args = parser.parse_args()
    try:
        placement, leads, report = lead_report(args.folder, args.netlist)
    except PlacementError as error:
        sys.exit(f"placement: {error}")
    print(f"gilbert offset {placement.offset[0]:.3f}, {placement.offset[1]:.3f} um, "
          f"{placement.spacing} um above the buffer")
    for side, length in placement.lengths.items():
        print(f"interstage {side}: {length:.3f} um")
    for lead in leads:
        left, bottom, right, top = lead.footprint
        print(f"lead {lead.name}: {lead.length:.3f} um from {lead.cell} {lead.port}, "
              f"{lead.inductance * 1e12:.1f} pH in {lead.turns} turn{'s' if lead.turns > 1 else ''} "
              f"of {lead.outer:.2f} um at {left:.2f}, {bottom:.2f} to {right:.2f}, {top:.2f}")
    path = Path(args.folder) / "leads.json"
    path.write_text(json.dumps(report, indent=2) + "\n")


if __name__ == "__main__":
    main()
