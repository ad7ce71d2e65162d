import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# only the two Metal1 rails (vcc on the buffer, gnd on the Gilbert cell, both 3 um wide) and the
# TopMetal1 lines that the route joins reach the facing edges, so the wide-line Metal1 space (M1.e) sets the gap
SPACING_UM = 0.22

# buffer output to Gilbert cell input, each side
PAIRS = {"p": ("out_p", "in_p"), "n": ("out_n", "in_n")}
EDGE_TOLERANCE_UM = 0.005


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


def main():
    parser = argparse.ArgumentParser(description="Place the Gilbert cell on the buffer, print the interstage lengths.")
    parser.add_argument("folder", nargs="?", default="build/layout", help="where the port reports are")
    args = parser.parse_args()
    try:
        placement = interstage(args.folder)
    except PlacementError as error:
        sys.exit(f"placement: {error}")
    print(f"gilbert offset {placement.offset[0]:.3f}, {placement.offset[1]:.3f} um, "
          f"{placement.spacing} um above the buffer")
    for side, length in placement.lengths.items():
        print(f"interstage {side}: {length:.3f} um")


if __name__ == "__main__":
    main()
