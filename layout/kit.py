import json
import math
import os
import re
import sys

import klayout.db as db

from measure.netlist import read_subcircuits

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech", "klayout")
LAYER_TABLE = os.path.join(KIT, "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
CUTS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125}
PIN = 2

# distance of the interstage pins from the axis, the buffer's outputs on its top edge and the Gilbert
# cell's inputs on its bottom edge, so that the two cells stack with straight joins
INTERSTAGE_X = 21.5

# thermal voltage at 27 C, for 1/gm of a device at its collector current
THERMAL_VOLTAGE = 0.02585


def load_pcells():
    """Register the kit's SG13_dev PCell library in this Python."""
    if not os.path.isdir(KLAYOUT_TECH):
        raise SystemExit(f"layout: no kit at {KLAYOUT_TECH}; set PDK_ROOT")
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        path = os.path.join(KLAYOUT_TECH, folder)
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("layout: the kit's SG13_dev library did not load")


def new_layout(top):
    load_pcells()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(top)


def pcell(layout, name, **params):
    """A kit device as a cell of layout.

    Sizes are given as strings, such as w='4u', and counts as whole numbers,
    because via_stack compares its counts with integers and draws nothing
    from strings.
    """
    values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise SystemExit(f"layout: SG13_dev has no PCell {name}")
    if cell.bbox().empty():
        raise SystemExit(f"layout: the kit's {name} drew nothing for {values}")
    return cell


def write_png(gds, path, width=600):
    """A picture of a GDS with the kit's layer colours."""
    import klayout.lay as lay

    properties = os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        raise SystemExit(f"layout: no layer properties at {properties}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(path, width, max(1, round(width * box.height() / box.width())))


def schematic_devices(path, subcircuit):
    """Instances of a subcircuit as name -> (nets, model, parameters), read from its SPICE file."""
    with open(path) as handle:
        subcircuits, _ = read_subcircuits(handle.read())
    if subcircuit not in subcircuits:
        raise SystemExit(f"layout: {path} has no subcircuit {subcircuit}")
    devices = {}
    for words in subcircuits[subcircuit][1]:
        if not words[0].startswith("x"):
            raise SystemExit(f"layout: {subcircuit} holds {words[0]}, which is no kit device")
        joined = " ".join(words[1:]).replace(" = ", "=")
        plain = [word for word in joined.split() if "=" not in word]
        params = dict(word.split("=", 1) for word in joined.split() if "=" in word)
        devices[words[0]] = (plain[:-1], plain[-1], params)
    return devices


def rsil_ohms(w, l):
    """Typical resistance of an unbent rsil from its drawn size in um, as the kit's model gives it."""
    return 7.0 * l / (w + 0.01) + 2 * 4.5 / w


def rppd_ohms(w, l):
    """Typical resistance of an unbent rppd from its drawn size in um, as the kit's model gives it."""
    return 260.0 * l / (w + 0.006) + 2 * 35.0 / w


def resistor_ohms(model, w, l):
    """Typical resistance of an unbent rsil or rppd from its schematic size, such as '4u'."""
    size = microns(w), microns(l)
    return rsil_ohms(*size) if model == "rsil" else rppd_ohms(*size)


def microns(value):
    """A schematic size such as '4u' or '4e-6' in um."""
    text = str(value).strip().lower()
    if text.endswith("u"):
        return float(text[:-1])
    return float(text) * 1e6


def layer_table(path=LAYER_TABLE):
    """Sheet resistance of each metal and resistance of one cut of each via, in ohm, from the kit's typical table."""
    if not os.path.isfile(path):
        raise SystemExit(f"layout: no layer table at {path}; set PDK_ROOT")
    sheets, cuts = {}, {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
            if not found:
                continue
            kind, name, body = found.groups()
            fields = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", body))
            if kind == "CONDUCTOR" and "RPSQ" in fields:
                sheets[name] = float(fields["RPSQ"])
            elif kind == "VIA" and "RPV" in fields:
                cuts[name] = float(fields["RPV"])
    missing = sorted((set(METALS) - set(sheets)) | (set(CUTS) - set(cuts)))
    if missing:
        raise SystemExit(f"layout: {path} gives no resistance for {', '.join(missing)}")
    return sheets, cuts


class Strap:
    """Wires and via cuts in series on one signal path, and the resistance that path is in series with."""

    def __init__(self, book, name, net, series_ohms, series):
        self.book = book
        self.name, self.net = name, net
        self.series_ohms, self.series = series_ohms, series
        self.pieces = []

    def wire(self, layers, length, width):
        sheets = self.book.sheets
        ohms = length / width / sum(1 / sheets[layer] for layer in layers)
        self.pieces.append({"layers": list(layers), "length_um": round(length, 3), "width_um": round(width, 3),
                            "ohms": ohms})

    def cuts(self, counts):
        for cut, count in counts.items():
            self.pieces.append({"cut": cut, "count": count, "ohms": self.book.cut_ohms[cut] / count})

    @property
    def ohms(self):
        return sum(piece["ohms"] for piece in self.pieces)

    def record(self):
        wires = [piece for piece in self.pieces if "layers" in piece]
        layers = []
        for piece in wires:
            name = "+".join(piece["layers"])
            if name not in layers:
                layers.append(name)
        return {
            "name": self.name, "net": self.net,
            "layers": ", ".join(layers),
            "length_um": round(sum(piece["length_um"] for piece in wires), 2),
            "width_um": round(min(piece["width_um"] for piece in wires), 2) if wires else None,
            "ohms": round(self.ohms, 4),
            "series_ohms": round(self.series_ohms, 3), "series": self.series,
            "ratio": round(self.ohms / self.series_ohms, 4),
            "pieces": [{key: round(value, 4) if key == "ohms" else value for key, value in piece.items()}
                       for piece in self.pieces],
        }


class StrapBook:
    """Draws the RF straps of a cell and keeps their resistance from the shapes drawn."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.sheets, self.cut_ohms = layer_table()
        self.straps = []
        self.stacks = {}

    def strap(self, name, net, series_ohms, series):
        if any(strap.name == name for strap in self.straps):
            raise SystemExit(f"layout: two straps named {name}")
        strap = Strap(self, name, net, series_ohms, series)
        self.straps.append(strap)
        return strap

    def rect(self, strap, layers, left, bottom, right, top, along):
        """A box on each of layers, counted on strap with the current along x or y."""
        box = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        if box.width() <= 0 or box.height() <= 0:
            raise SystemExit(f"layout: strap {strap.name if strap else ''} has an empty box {box}")
        for layer in layers:
            self.top.shapes(self.layout.layer(METALS[layer], 0)).insert(box)
        if strap is not None:
            length, width = (box.width(), box.height()) if along == "x" else (box.height(), box.width())
            strap.wire(layers, length, width)
        return box

    def stack(self, strap, bottom, top, x, y, width, height):
        """The largest via_stack from bottom to top that fits width x height, centred on x, y."""
        cell = self.fitted_stack(bottom, top, width, height)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        if strap is not None:
            strap.cuts(cut_counts(self.layout, cell))
        return cell.dbbox().moved(snap(x), snap(y))

    def fitted_stack(self, bottom, top, width, height):
        key = (bottom, top, round(width, 3), round(height, 3))
        if key in self.stacks:
            return self.stacks[key]
        metals = list(METALS)
        lower, upper = metals.index(bottom), metals.index(top)
        top_cut = upper == len(metals) - 1
        columns, rows = via_count(width), via_count(height)
        if columns > 3 and rows > 3:
            columns = via_count(width, 0.29)
        top_columns = max(1, int((width - 0.42) / 0.84)) if top_cut else 1
        top_rows = max(1, int((height - 0.42) / 0.84)) if top_cut else 1
        if columns < 1 or rows < 1 or lower >= upper:
            raise SystemExit(f"layout: no via stack from {bottom} to {top} fits {width:.2f} x {height:.2f} um")
        cell = pcell(self.layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                     vt1_columns=top_columns, vt1_rows=top_rows)
        box = cell.dbbox()
        if box.width() > width + 1e-6 or box.height() > height + 1e-6:
            raise SystemExit(f"layout: the via stack for {width:.2f} x {height:.2f} um came out {box}")
        self.stacks[key] = cell
        return cell

    def write(self, path, cell):
        records = [strap.record() for strap in self.straps]
        report = {"cell": cell, "layer_table": os.path.basename(LAYER_TABLE),
                  "sheet_ohms": {name: self.sheets[name] for name in METALS},
                  "cut_ohms": {name: self.cut_ohms[name] for name in CUTS},
                  "straps": records}
        with open(path, "w") as handle:
            json.dump(report, handle, indent=1)
            handle.write("\n")
        return records


def snap(value, grid=0.005):
    return round(value / grid) * grid


def via_count(span, space=0.22, size=0.19, enclosure=0.05):
    """Cuts that fit in a row of span um, with the endcap enclosure at both ends."""
    return int(math.floor((span - 2 * enclosure + space) / (size + space) + 1e-9))


def cut_counts(layout, cell):
    counts = {}
    for name, number in CUTS.items():
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        found = 0
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            found += 1
            shapes.next()
        if found:
            counts[name] = found
    return counts


def port_report(layout, top):
    """Every labelled pin of the top cell: name, layer, and its box and centre in um."""
    names = {number: name for name, number in METALS.items()}
    ports = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN or info.layer not in names:
            continue
        shapes = top.shapes(index)
        boxes = [shape.dbbox() for shape in shapes.each() if not shape.is_text()]
        for shape in shapes.each():
            if not shape.is_text():
                continue
            where = db.DPoint(shape.dtext.x, shape.dtext.y)
            holding = [box for box in boxes if box.contains(where)]
            if len(holding) != 1:
                raise SystemExit(f"layout: label {shape.dtext.string} sits in {len(holding)} pin boxes")
            box = holding[0]
            ports.append({"name": shape.dtext.string, "layer": names[info.layer],
                          "centre": [round(box.center().x, 3), round(box.center().y, 3)],
                          "box": [round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)]})
    return sorted(ports, key=lambda port: port["name"])


def write_reports(gds, layout, top, book):
    """Port positions and strap resistances next to the GDS, as CELL.ports.json and CELL.straps.json."""
    stem = gds[:-4] if gds.endswith(".gds") else gds
    box = top.dbbox()
    ports = {"cell": top.name, "unit": "um",
             "boundary": [round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)],
             "ports": port_report(layout, top)}
    with open(stem + ".ports.json", "w") as handle:
        json.dump(ports, handle, indent=1)
        handle.write("\n")
    return book.write(stem + ".straps.json", top.name)


def print_straps(records):
    for record in records:
        print(f"  {record['name']:<16} {record['layers']:<42} {record['length_um']:7.2f} um "
              f"{record['ohms']:6.3f} ohm of {record['series_ohms']:7.2f} ({record['ratio']:.3f})")
