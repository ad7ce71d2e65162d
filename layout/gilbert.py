import argparse
import sys

import klayout.db as db

from layout import kit

SCHEMATIC = "cells/gilbert.spice"
GRID = 0.005
GAP = 1.0
RAIL = 3.0
SIDE = 1.6
LINE = 0.5
M1_SPACE = 0.25
MN_SPACE = 0.3
PLATE_SPACE = 0.6
# wide metal of one net keeps this far from a capacitor plate of another, to cut their coupling
SHEET_SPACE = 1.2

METALS = kit.METALS
PIN = kit.PIN

# collector currents at the typical operating point: each input device, and a quad device when on
INPUT_AMPS = 4.5e-3
QUAD_AMPS = 4.0e-3
# the driver's input, 100 ohm differential, so 50 ohm behind each output line
LOAD_OHMS = 50.0

# via fields and the lower out risers, in um
BASE_FIELD = 2.0
COLLECTOR_FIELD = 3.0
SINK_FIELD = 2.5
QUAD_FIELD_HEIGHT = 6.0
OUT_FIELD = 2.0
SNUB_FIELD = 3.0
RISER = 1.0
RISER_SPACE = 0.4

HALVES = (
    (-1, {"input_cap": "xcin_p", "divider_top": "xrbt_p", "divider_bottom": "xrbb_p", "input": "xq1",
          "emitter": "xre_p", "load": "xrl_p", "coupling": "xcc_p", "sink": "xq6", "degeneration": "xrs_a",
          "switch_cap": "xcsw_n", "port": "in_p", "suffix": "p", "node": "quad_a"}),
    (1, {"input_cap": "xcin_n", "divider_top": "xrbt_n", "divider_bottom": "xrbb_n", "input": "xq2",
         "emitter": "xre_n", "load": "xrl_n", "coupling": "xcc_n", "sink": "xq7", "degeneration": "xrs_b",
         "switch_cap": "xcsw_p", "port": "in_n", "suffix": "n", "node": "quad_b"}),
)

# switching quad: column side, row, output and switch line of each device
QUAD = {"xq8": (-1, "upper", "out_p", "sw_n"), "xq10": (1, "upper", "out_n", "sw_n"),
        "xq9": (-1, "lower", "out_n", "sw_p"), "xq11": (1, "lower", "out_p", "sw_p")}
OUT_LAYER = {"out_p": "Metal3", "out_n": "Metal4"}


def snap(value):
    return kit.snap(value, GRID)


def local_shapes(layout, cell, layer, datatype=0):
    found = []
    shapes = cell.begin_shapes_rec(layout.layer(layer, datatype))
    while not shapes.at_end():
        if not shapes.shape().is_text():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda box: (box.bottom, box.left))


class Device:
    """A placed kit cell, turned a quarter (turn) or flipped top to bottom (flip).

    x is the centre of the placed outline, and y is where the local height named by ref lands:
    bottom, top or centre of the outline, or origin for the cell's own y = 0 (an npn13G2's emitter row).
    """

    def __init__(self, sheet, cell, x, y, ref="centre", turn=False, flip=False):
        base = db.DTrans(db.DTrans.R90 if turn else db.DTrans.M0 if flip else db.DTrans.R0)
        outline = cell.dbbox().transformed(base)
        local = {"bottom": outline.bottom, "top": outline.top, "centre": outline.center().y, "origin": 0.0}[ref]
        self.trans = db.DTrans(db.DVector(snap(x - outline.center().x), snap(y - local))) * base
        self.cell, self.layout = cell, sheet.layout
        sheet.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = cell.dbbox().transformed(self.trans)

    def shapes(self, layer, datatype=0):
        return [box.transformed(self.trans) for box in local_shapes(self.layout, self.cell, layer, datatype)]

    # npn13G2 terminals, taken in the cell's own frame so that a flipped device keeps its names
    @property
    def base(self):
        return local_shapes(self.layout, self.cell, 8, PIN)[0].transformed(self.trans)

    @property
    def collector(self):
        return local_shapes(self.layout, self.cell, 8, PIN)[-1].transformed(self.trans)

    @property
    def emitter(self):
        return local_shapes(self.layout, self.cell, 10)[0].transformed(self.trans)

    # resistor ends, ordered by x for a turned resistor and by y otherwise
    @property
    def ends(self):
        return sorted(self.shapes(8, PIN), key=lambda box: (box.left, box.bottom))

    @property
    def plate(self):
        return self.shapes(67)[0]

    @property
    def top_plate(self):
        return self.shapes(126)[0]


class Sheet:
    def __init__(self):
        self.layout, self.top = kit.new_layout("gilbert")
        self.book = kit.StrapBook(self.layout, self.top)
        self.small = {}

    def rect(self, metal, x1, y1, x2, y2, datatype=0):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(METALS[metal], datatype)).insert(box)
        return box

    def hline(self, metal, x1, x2, y, width=LINE):
        return self.rect(metal, x1, y - width / 2, x2, y + width / 2)

    def vline(self, metal, x, y1, y2, width=LINE):
        return self.rect(metal, x - width / 2, y1, x + width / 2, y2)

    def stack(self, x, y, bottom, top):
        """A plain 2 x 2 via stack, for bias and supply lines."""
        if (bottom, top) not in self.small:
            self.small[bottom, top] = kit.pcell(self.layout, "via_stack", b_layer=bottom, t_layer=top,
                                                vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
        cell = self.small[bottom, top]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell.dbbox().moved(snap(x), snap(y))

    def strap(self, strap, layers, x1, y1, x2, y2, along):
        return self.book.rect(strap, layers, x1, y1, x2, y2, along)

    def field(self, strap, bottom, top, x1, y1, x2, y2):
        """The largest via stack from bottom to top that fits inside a box."""
        return self.book.stack(strap, bottom, top, (x1 + x2) / 2, (y1 + y2) / 2, abs(x2 - x1), abs(y2 - y1))

    def pin(self, metal, net, x, y, half=0.25, half_y=None):
        half_y = half if half_y is None else half_y
        self.rect(metal, x - half, y - half_y, x + half, y + half_y, PIN)
        text = db.DText(net, db.DTrans(snap(x), snap(y)))
        self.top.shapes(self.layout.layer(METALS[metal], PIN)).insert(text)


def kit_cells(layout, devices):
    cells = {}
    for name, (nets, model, params) in devices.items():
        # the netlist reader gives names in lower case
        if model == "npn13g2":
            cells[name] = kit.pcell(layout, "npn13G2", Nx=params["nx"])
        elif model in ("rsil", "rppd"):
            cells[name] = kit.pcell(layout, model, w=params["w"], l=params["l"])
        elif model == "cap_cmim":
            cells[name] = kit.pcell(layout, "cmim", w=params["w"], l=params["l"])
        else:
            raise SystemExit(f"layout: gilbert has {name} of model {model}, which this script does not draw")
    needed = {"xq5", "xrt", "xrsn", "xcsn", "xrsh_p", "xrsh_n"} | set(QUAD)
    needed |= {name for side, half in HALVES for key, name in half.items()
               if key not in ("port", "suffix", "node")}
    missing = sorted(needed - set(cells))
    if missing:
        raise SystemExit(f"layout: {SCHEMATIC} lacks {', '.join(missing)}")
    return cells


def resistance(devices, name):
    _, model, params = devices[name]
    return kit.resistor_ohms(model, params["w"], params["l"])


def draw(devices):
    sheet = Sheet()
    book = sheet.book
    layout = sheet.layout
    cell = kit_cells(layout, devices)
    width = {name: kit_cell.dbbox().width() for name, kit_cell in cell.items()}
    height = {name: kit_cell.dbbox().height() for name, kit_cell in cell.items()}
    centre_x = kit.INTERSTAGE_X

    emitter_ohms = resistance(devices, "xre_p")
    input_ohms = emitter_ohms + kit.THERMAL_VOLTAGE / INPUT_AMPS
    quad_ohms = kit.THERMAL_VOLTAGE / QUAD_AMPS
    input_text = "emitter resistor and 1/gm of the input device"
    quad_text = "1/gm of a quad device that is on"

    # the tail source and its resistor, turned across, fill the gap between the input capacitors
    if centre_x - width["xcin_p"] / 2 - GAP < max(width["xq5"], height["xrt"]) / 2:
        need = max(width["xq5"], height["xrt"]) / 2 + width["xcin_p"] / 2 + GAP
        raise SystemExit(f"layout: gilbert needs the interstage pins {need:.2f} um from the axis, "
                         f"but kit.INTERSTAGE_X is {centre_x}")

    # input capacitors on the bottom edge, input devices over them
    rail_top = RAIL
    input_caps = {side: Device(sheet, cell[half["input_cap"]], side * centre_x, rail_top + GAP, "bottom")
                  for side, half in HALVES}
    cin_top = input_caps[-1].box.top
    base_local = local_shapes(layout, cell["xq1"], 8, PIN)[0].bottom
    input_y = snap(cin_top + MN_SPACE + BASE_FIELD - base_local)
    inputs = {side: Device(sheet, cell[half["input"]], side * centre_x, input_y, "origin")
              for side, half in HALVES}

    # emitter resistors turned across, on the inner side of each input device
    emitters = {}
    for side, half in HALVES:
        inner = centre_x - width[half["input"]] / 2 - 0.5 - height[half["emitter"]] / 2
        emitters[side] = Device(sheet, cell[half["emitter"]], side * inner, input_y, "centre", turn=True)
    tail_bottom = snap(emitters[-1].box.bottom - 0.1)
    tail_top = snap(emitters[-1].box.top + 0.8)

    # tail source with its collector under the tail bar, its resistor turned across below it
    collector_local = local_shapes(layout, cell["xq5"], 8, PIN)[-1].top
    tail = Device(sheet, cell["xq5"], 0, tail_bottom + 0.2 - collector_local, "origin")
    tail_resistor = Device(sheet, cell["xrt"], 0, tail.box.bottom - GAP, "top", turn=True)
    if tail_resistor.box.bottom < rail_top + GAP:
        raise SystemExit("layout: gilbert's tail resistor does not fit under the tail source")

    # snubber resistor turned across above the tail bar
    snub_resistor = Device(sheet, cell["xrsn"], 0, tail_top + GAP, "bottom", turn=True)

    # coupling capacitors over the input devices, above the collector fields
    q1 = inputs[-1]
    cc_bottom = snap(q1.collector.top + M1_SPACE + COLLECTOR_FIELD + SHEET_SPACE)
    couplings = {side: Device(sheet, cell[half["coupling"]], side * centre_x, cc_bottom, "bottom")
                 for side, half in HALVES}
    cc_top = couplings[-1].box.top
    cc_inner = min(abs(couplings[-1].box.left), abs(couplings[-1].box.right))

    # switching quad between the coupling capacitors, above the snubber resistor
    quad_column = snap(width["xq8"] / 2 + GAP / 2)
    pitch = snap(height["xq8"] + GAP)
    npn_bottom = cell["xq8"].dbbox().bottom
    lower_y = snap(snub_resistor.box.top + 0.5 - npn_bottom)
    rows = {"lower": lower_y, "upper": lower_y + pitch}
    quad = {name: Device(sheet, cell[name], side * quad_column, rows[row], "origin")
            for name, (side, row, out, switch) in QUAD.items()}
    quad_top = max(device.box.top for device in quad.values())
    if quad_top > cc_top + 0.5:
        raise SystemExit("layout: gilbert's quad rises above its coupling capacitors")

    # sinks over the coupling capacitors, flipped so that their collectors face the plates
    sinks = {}
    for side, half in HALVES:
        collector_local = local_shapes(layout, cell[half["sink"]], 8, PIN)[-1].top
        sinks[side] = Device(sheet, cell[half["sink"]], side * centre_x,
                             snap(cc_top + 0.2 + SINK_FIELD + collector_local), "origin", flip=True)
    sink_top = sinks[-1].box.top
    sink_inner = min(abs(sinks[-1].box.left), abs(sinks[-1].box.right))

    # inputs: top plates down to the pins on the bottom edge
    for side, half in HALVES:
        plate = input_caps[side].top_plate
        strap = book.strap(f"in_{half['suffix']}", half["port"], input_ohms, input_text)
        sheet.strap(strap, ["TopMetal1"], side * centre_x - 1.0, 0, side * centre_x + 1.0, plate.bottom + 0.5, "y")
        sheet.pin("TopMetal1", half["port"], side * centre_x, 0.5, 1.0, 0.5)

    # emitter leads: Metal2 from the emitter row to a field on the resistor's outer end
    lead_edge = {}
    for side, half in HALVES:
        device, resistor = inputs[side], emitters[side]
        suffix = half["suffix"]
        end = resistor.ends[0] if side < 0 else resistor.ends[-1]
        far = resistor.ends[-1] if side < 0 else resistor.ends[0]
        bars = abs(device.base.center().x) - device.base.width() / 2
        near = end.left if side > 0 else end.right
        strap = book.strap(f"emitter_{suffix}", f"emit_{suffix}", emitter_ohms,
                           "emitter resistor " + half["emitter"])
        sheet.strap(None, ["Metal1"], side * (bars - M1_SPACE), end.bottom, near, end.top, "x")
        field = sheet.field(strap, "Metal1", "Metal2", side * (bars - M1_SPACE), end.bottom, near, end.top)
        strip = device.emitter
        strip_end = abs(strip.right if side < 0 else strip.left)
        sheet.strap(strap, ["Metal2"], side * (strip_end + 0.3), field.bottom, field.center().x, field.top, "x")
        lead_edge[side] = strip_end + 0.3

        # tail bar from the resistor's inner end to the axis
        strap = book.strap(f"tail_{suffix}", "tail", emitter_ohms, "emitter resistor " + half["emitter"])
        inner_edge = far.right if side < 0 else far.left
        sheet.strap(strap, ["Metal1"], inner_edge, tail_bottom, 0, tail_top, "x")

    # base and collector: fields on the outer part of each bar, clear of the emitter lead's Metal2
    collector_fields = {}
    for side, half in HALVES:
        device, coupling = inputs[side], couplings[side]
        suffix = half["suffix"]
        inner = side * (lead_edge[side] + MN_SPACE)
        outer = side * (abs(device.box.center().x) + device.box.width() / 2 - 0.2)

        bar = device.base
        bar_end = side * (max(abs(bar.left), abs(bar.right)) + 0.5)
        strap = book.strap(f"base_{suffix}", f"base_{suffix}", input_ohms, input_text)
        sheet.strap(None, ["Metal1"], inner, bar.bottom - BASE_FIELD, bar_end, bar.top, "y")
        field = sheet.field(strap, "Metal1", "Metal5", inner, bar.bottom - BASE_FIELD, bar_end, bar.bottom)
        plate = input_caps[side].plate
        sheet.strap(strap, ["Metal5"], field.left, plate.top - 0.5, field.right, field.center().y, "y")

        bar = device.collector
        strap = book.strap(f"coupling_{suffix}", f"col_{suffix}", quad_ohms, quad_text)
        low = bar.top + M1_SPACE
        high = low + COLLECTOR_FIELD
        sheet.strap(strap, ["Metal1"], inner, bar.center().y, outer, (low + high) / 2, "y")
        sheet.strap(None, ["Metal1"], inner, bar.bottom, outer, high, "y")
        field = sheet.field(strap, "Metal1", "TopMetal1", inner, low, outer, high)
        top_plate = coupling.top_plate
        sheet.strap(strap, ["TopMetal1"], field.left, field.center().y, field.right, top_plate.bottom + 0.5, "y")
        collector_fields[side] = field

    # quad emitter nodes: a field beside each device, reaching into its coupling capacitor's plate
    for name, (side, row, out, switch) in sorted(QUAD.items()):
        device = quad[name]
        node = HALVES[0][1]["node"] if side < 0 else HALVES[1][1]["node"]
        emitter = device.emitter
        strip_end = max(abs(emitter.left), abs(emitter.right))
        field_inner = strip_end + 1.375
        row_y = emitter.center().y
        low, high = row_y - QUAD_FIELD_HEIGHT / 2, row_y + QUAD_FIELD_HEIGHT / 2
        strap = book.strap(f"emitter_{name}", node, quad_ohms, quad_text)
        field = sheet.field(strap, "Metal2", "Metal5", side * field_inner, low, side * (cc_inner + 0.5), high)
        sheet.strap(strap, ["Metal5"], field.center().x, field.bottom, side * (cc_inner + 0.5), field.top, "x")
        sheet.strap(strap, ["Metal2"], side * (strip_end - 0.3), emitter.bottom, side * field_inner, emitter.top,
                    "x")
        sheet.strap(strap, ["Metal2"], side * field_inner, low, field.center().x, high, "x")

    # sink collectors: a field between each flipped sink's collector bar and the plate under it
    for side, half in HALVES:
        sink, plate = sinks[side], couplings[side].plate
        bar = sink.collector
        strap = book.strap(f"sink_{half['node'][-1]}", half["node"], quad_ohms, quad_text)
        inner = side * (abs(bar.center().x) - bar.width() / 2 - 0.5)
        outer = side * (abs(bar.center().x) + bar.width() / 2 + 0.5)
        sheet.strap(strap, ["Metal1"], inner, (plate.top + 0.2 + bar.bottom) / 2, outer, bar.center().y, "y")
        sheet.strap(None, ["Metal1"], inner, plate.top + 0.2, outer, bar.top, "y")
        field = sheet.field(strap, "Metal1", "Metal5", inner, plate.top + 0.2, outer, bar.bottom)
        sheet.strap(strap, ["Metal5"], field.left, plate.top - 0.5, field.right, field.center().y, "y")

    # outputs: fields on the upper collectors' outer halves and the lower collectors' inner halves; the
    # lower risers climb the gap between the columns, clear of the upper devices' emitter rows, and the
    # two out bars cross over the middle on Metal3 and Metal4
    bar_low = snap(quad_top + 0.3)
    bar_high = bar_low + RISER
    out_x = {}
    for name, (side, row, net, switch) in QUAD.items():
        device = quad[name]
        bar = device.collector
        centre = abs(device.box.center().x)
        layer = OUT_LAYER[net]
        if row == "upper":
            x1, x2 = side * (centre + 0.1), side * (centre + bar.width() / 2)
        else:
            x1, x2 = side * (centre - bar.width() / 2), side * (centre - 0.4)
        low, high = bar.top + M1_SPACE, bar.top + M1_SPACE + OUT_FIELD
        strap = book.strap(f"out_{name}", net, LOAD_OHMS, "half of the driver's input")
        sheet.strap(strap, ["Metal1"], x1, bar.center().y, x2, (low + high) / 2, "y")
        sheet.rect("Metal1", x1, bar.bottom, x2, high)
        field = sheet.field(strap, "Metal1", layer, x1, low, x2, high)
        sheet.rect(layer, field.left, field.bottom, field.right, field.top)
        if row == "upper":
            left, right = field.left, field.right
        else:
            strip = device.emitter
            inner = side * (min(abs(strip.left), abs(strip.right)) - RISER_SPACE)
            left, right = sorted((inner, inner - side * RISER))
            sheet.strap(strap, [layer], inner - side * RISER, field.bottom, field.center().x, field.top, "x")
        sheet.strap(strap, [layer], left, field.center().y, right, (bar_low + bar_high) / 2, "y")
        sheet.rect(layer, left, field.bottom, right, bar_high)
        out_x[name] = ((left + right) / 2, (right - left) / 2)
        device.out_strap = strap

    # output shunts turned across over the quad, out from the far ends of the out bars
    shunt_tops = []
    shunt_box = db.DBox()
    for net in ("out_p", "out_n"):
        layer = OUT_LAYER[net]
        members = [name for name in QUAD if QUAD[name][2] == net]
        end_x = max((out_x[name][0] for name in members), key=abs)
        side = 1 if end_x > 0 else -1
        edges = [out_x[name][0] - out_x[name][1] for name in members] + \
                [out_x[name][0] + out_x[name][1] for name in members]
        sheet.rect(layer, min(edges), bar_low, max(edges), bar_high)
        for name in members:
            quad[name].out_strap.wire([layer], abs(end_x - out_x[name][0]), bar_high - bar_low)
        sheet.pin(layer, net, end_x, (bar_low + bar_high) / 2, 0.3)
        shunt_name = "xrsh_" + net[-1]
        shunt = Device(sheet, cell[shunt_name], end_x + side * (height[shunt_name] / 2 - 0.8), bar_high + 0.6,
                       "bottom", turn=True)
        strap = book.strap(f"shunt_{net[-1]}", net, resistance(devices, shunt_name), "output shunt " + shunt_name)
        placed = sheet.field(strap, "Metal1", layer, end_x - 0.6, bar_low, end_x + 0.6, bar_high)
        near, far = (shunt.ends[0], shunt.ends[-1]) if side > 0 else (shunt.ends[-1], shunt.ends[0])
        sheet.strap(strap, ["Metal1"], near.left, placed.bottom, near.right, near.top, "y")
        sheet.rect("Metal1", near.left - 0.3 if side > 0 else near.left, placed.bottom,
                   near.right if side > 0 else near.right + 0.3, near.top)
        shunt_tops.append(far)
        shunt_box += shunt.box

    # snubber capacitor over the out bars; its resistor reaches it on a TopMetal1 riser up the axis
    snubber = Device(sheet, cell["xcsn"], 0, shunt_box.top + GAP, "bottom")
    left_end, right_end = snub_resistor.ends[0], snub_resistor.ends[-1]
    sheet.rect("Metal1", left_end.left - 0.6, tail_top - 0.2, left_end.right, left_end.top)
    strap = book.strap("snubber", "snub", resistance(devices, "xrsn"), "snubber resistor xrsn")
    field_left, field_right = right_end.right + 0.3, right_end.right + 0.3 + SNUB_FIELD
    sheet.rect("Metal1", right_end.left, right_end.bottom, field_right, right_end.top)
    placed = sheet.field(strap, "Metal1", "TopMetal1", field_left, right_end.bottom, field_right, right_end.top)
    riser = 0.85
    sheet.strap(strap, ["TopMetal1"], -riser, placed.bottom, placed.center().x, placed.top, "x")
    sheet.rect("TopMetal1", placed.center().x, placed.bottom, placed.right, placed.top)
    sheet.strap(strap, ["TopMetal1"], -riser, placed.center().y, riser, snubber.top_plate.bottom + 0.5, "y")

    # switch lines: each row's bases joined across the middle, led up beside the axis and over to
    # the far side of their switch capacitors
    link_drop = 2.0
    cap_x = sink_inner + SHEET_SPACE + width["xcsw_n"] / 2
    switch_caps = {side: Device(sheet, cell[half["switch_cap"]], side * cap_x, sink_top + GAP, "bottom")
                   for side, half in HALVES}
    riser_x = {"sw_n": -0.9, "sw_p": 0.9}
    for row, net, exit_side in (("upper", "sw_n", -1), ("lower", "sw_p", 1)):
        left = next(name for name, value in QUAD.items() if value[:2] == (-1, row))
        right = next(name for name, value in QUAD.items() if value[:2] == (1, row))
        bars = {-1: quad[left].base, 1: quad[right].base}
        low = bars[-1].bottom - link_drop
        sheet.rect("Metal1", bars[-1].right - 0.2, low, bars[1].left + 0.2, bars[-1].top)
        for side, name in ((-1, left), (1, right)):
            strap = book.strap(f"base_{name}", net, quad_ohms, quad_text)
            strap.wire(["Metal1"], abs(bars[side].right if side < 0 else bars[side].left), bars[-1].top - low)

        cap = switch_caps[exit_side]
        x = riser_x[net]
        turn_y = cap.plate.bottom + 1.2 + (0 if net == "sw_n" else 2.5)
        far = exit_side * (max(abs(cap.plate.left), abs(cap.plate.right)) + PLATE_SPACE + 1.05)
        # both lines climb on Metal1, so that each sees the out bars alike; the lower one hops the
        # upper row's link on Metal2
        start = low
        if net == "sw_p":
            link = quad["xq8"].base
            hop_low, hop_high = link.bottom - link_drop - 0.8, link.top + 0.8
            sheet.vline("Metal1", x, low, hop_low + 0.3, 0.8)
            sheet.stack(x, hop_low, "Metal1", "Metal2")
            sheet.vline("Metal2", x, hop_low, hop_high, 0.8)
            sheet.stack(x, hop_high, "Metal1", "Metal2")
            start = hop_high - 0.3
        sheet.vline("Metal1", x, start, turn_y + 0.3, 0.8)
        sheet.stack(x, turn_y, "Metal1", "Metal2")
        sheet.hline("Metal2", x, far, turn_y, 1.0)
        placed = sheet.field(None, "Metal2", "TopMetal1", far - 1.05, turn_y - 1.05, far + 1.05, turn_y + 1.05)
        inner = cap.top_plate.right - 0.5 if exit_side < 0 else cap.top_plate.left + 0.5
        sheet.rect("TopMetal1", inner, placed.bottom, placed.center().x, placed.top)
        sheet.pin("Metal2", net, far, turn_y, 0.3)

    # tail source: emitter to the tail resistor's far end, base out to the bias line
    tail_end, ground_end = tail_resistor.ends[-1], tail_resistor.ends[0]
    pad = sheet.rect("Metal1", tail_end.left, tail_end.bottom, tail_end.right + 1.0, tail_end.top)
    placed = sheet.field(None, "Metal1", "Metal2", tail_end.left, tail_end.bottom, tail_end.right + 1.0,
                         tail_end.top)
    strip = tail.emitter
    sheet.rect("Metal2", pad.left, placed.center().y, pad.right, strip.top)
    sheet.rect("Metal2", strip.right - 0.3, strip.bottom, pad.right, strip.top)
    sheet.rect("Metal1", ground_end.left - 1.0, 0, ground_end.right, ground_end.top)
    bias_y = tail.base.center().y - 1.2
    for side in (-1, 1):
        bar = tail.base
        x = side * (abs(bar.left) + 1.5)
        sheet.rect("Metal1", bar.left if side < 0 else bar.right, bar.bottom, x + side * 0.35, bar.top)
        sheet.rect("Metal1", x - 0.35, bias_y, x + 0.35, bar.top)
        sheet.stack(x, bias_y, "Metal1", "Metal3")
        sheet.vline("Metal3", x, rail_top / 2, bias_y, 1.0)
        column = side * (max(abs(couplings[side].box.left), abs(couplings[side].box.right)) + 0.5)
        sheet.hline("Metal3", x, column + side * 0.5, rail_top / 2, 1.0)

        # up the outside of the capacitors to the sink's base, over its outer end
        bar = sinks[side].base
        tap_x = side * (max(abs(bar.left), abs(bar.right)) + 0.2)
        tap_y = bar.top + 0.9
        sheet.rect("Metal1", tap_x - 0.35, bar.bottom, side * (max(abs(bar.left), abs(bar.right)) - 0.5),
                   tap_y + 0.31)
        sheet.stack(tap_x, tap_y, "Metal1", "Metal3")
        sheet.vline("Metal3", column, rail_top / 2 - 0.5, tap_y + 0.5, 1.0)
        sheet.hline("Metal3", tap_x, column, tap_y, 1.0)
        if side < 0:
            sheet.pin("Metal3", "vb", column, input_y, 0.4)

    # outer columns on each side: load, divider, sink degeneration, then the gnd strip
    vcc_ends = list(shunt_tops)
    column_start = max(abs(couplings[-1].box.left), abs(couplings[-1].box.right)) + 1.3
    for side, half in HALVES:
        suffix = half["suffix"]
        field = collector_fields[side]
        load_x = column_start + width[half["load"]] / 2
        divider_x = load_x + width[half["load"]] / 2 + GAP + max(width[half["divider_top"]],
                                                                  width[half["divider_bottom"]]) / 2
        sink_res_x = divider_x + width[half["divider_top"]] / 2 + GAP + width[half["degeneration"]] / 2
        edge = sink_res_x + width[half["degeneration"]] / 2 + GAP + SIDE

        # load from the collector field's TopMetal1 out to the load's foot
        stack_y = field.center().y
        load = Device(sheet, cell[half["load"]], side * load_x, stack_y + 1.05 + MN_SPACE, "bottom")
        strap = book.strap(f"load_{suffix}", f"col_{suffix}", resistance(devices, half["load"]),
                           "load resistor " + half["load"])
        sheet.strap(strap, ["TopMetal1"], field.center().x, field.bottom, side * load_x, field.top - 0.4, "x")
        placed = sheet.field(strap, "Metal1", "TopMetal1", side * load_x - 1.05, stack_y - 1.05,
                             side * load_x + 1.05, stack_y + 1.05)
        foot = load.ends[0]
        sheet.strap(strap, ["Metal1"], foot.left, placed.center().y, foot.right, foot.top, "y")
        vcc_ends.append(load.ends[-1])

        # divider: lower resistor up from the rail, upper one over it, the midpoint back to the base field
        lower = Device(sheet, cell[half["divider_bottom"]], side * divider_x, rail_top + GAP, "bottom")
        upper = Device(sheet, cell[half["divider_top"]], side * divider_x, lower.box.top + GAP, "bottom")
        low_end, high_end = lower.ends[-1], upper.ends[0]
        sheet.rect("Metal1", low_end.left, low_end.bottom, low_end.right, high_end.top)
        sheet.rect("Metal1", lower.ends[0].left, 0, lower.ends[0].right, lower.ends[0].top)
        vcc_ends.append(upper.ends[-1])
        mid_y = (low_end.top + high_end.bottom) / 2
        sheet.stack(side * divider_x, mid_y, "Metal1", "Metal2")
        base_y = inputs[side].base.bottom - BASE_FIELD / 2
        sheet.vline("Metal2", side * divider_x, base_y - LINE / 2, mid_y)
        bar = inputs[side].base
        sheet.hline("Metal2", side * (max(abs(bar.left), abs(bar.right)) - 0.5), side * divider_x, base_y)

        # sink degeneration: emitter out on Metal2 to the resistor's head, foot to the gnd strip
        strip = sinks[side].emitter
        degeneration = Device(sheet, cell[half["degeneration"]], side * sink_res_x, strip.top + 1.5, "top")
        head = degeneration.ends[-1]
        sheet.rect("Metal1", head.left, head.bottom - 1.2, head.right, head.top)
        placed = sheet.field(None, "Metal1", "Metal2", head.left, head.bottom - 1.2, head.right, head.top)
        start = strip.left if side < 0 else strip.right
        sheet.rect("Metal2", start - side * 0.3, strip.bottom, side * (sink_res_x + 0.5), strip.top)
        sheet.rect("Metal2", placed.left, min(placed.bottom, strip.bottom), placed.right, max(placed.top, strip.top))
        foot = degeneration.ends[0]
        sheet.rect("Metal1", foot.left, foot.bottom, side * edge, foot.top)

    # rails: gnd across the bottom and the top with strips down the sides, vcc under the top one
    edge = snap(edge)
    supply_low = snap(max(max(end.top for end in vcc_ends), max(cap.box.top for cap in switch_caps.values()),
                          snubber.box.top) + GAP)
    supply_high = supply_low + RAIL
    ground_low = supply_high + GAP
    ground_high = ground_low + RAIL
    inner_edge = edge - SIDE - 0.5
    sheet.rect("Metal1", -edge, 0, edge, rail_top)
    sheet.rect("Metal1", -inner_edge, supply_low, inner_edge, supply_high)
    sheet.rect("Metal1", -edge, ground_low, edge, ground_high)
    for side in (-1, 1):
        sheet.rect("Metal1", side * edge, 0, side * (edge - SIDE), ground_high)
    for end in vcc_ends:
        sheet.rect("Metal1", end.left, end.bottom, end.right, supply_low + 0.5)

    # grounded plates of the switch and snubber capacitors up over the vcc rail to the top gnd rail
    for cap in list(switch_caps.values()) + [snubber]:
        plate = cap.plate
        x = plate.center().x
        sheet.rect("Metal5", x - 1.5, plate.top - 0.5, x + 1.5, ground_high - 0.2)
        sheet.field(None, "Metal1", "Metal5", x - 1.5, ground_low + 0.2, x + 1.5, ground_high - 0.2)

    # substrate ties under the rails and strips
    for y in (rail_top / 2, (ground_low + ground_high) / 2):
        tie = kit.pcell(layout, "ptap1", w=f"{snap(2 * edge - 4.0):.3f}u", l="1u")
        Device(sheet, tie, 0, y)
    side_tie = kit.pcell(layout, "ptap1", w="1u", l=f"{snap(ground_low - rail_top - 2.0):.3f}u")
    for side in (-1, 1):
        Device(sheet, side_tie, side * (edge - SIDE / 2), (rail_top + ground_low) / 2)
    sheet.pin("Metal1", "gnd", -edge + SIDE / 2, rail_top / 2, 0.3)
    sheet.pin("Metal1", "vcc", 0, (supply_low + supply_high) / 2, 0.3)
    return sheet


def main():
    parser = argparse.ArgumentParser(description="Draw the Gilbert cell from the kit's PCells.")
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--schematic", default=SCHEMATIC, help="device sizes, by default the cell's own")
    args = parser.parse_args()
    sheet = draw(kit.schematic_devices(args.schematic, "gilbert"))
    sheet.layout.write(args.gds)
    records = kit.write_reports(args.gds, sheet.layout, sheet.top, sheet.book)
    box = sheet.top.dbbox()
    print(f"gilbert: {box.width():.2f} x {box.height():.2f} um in {args.gds}")
    kit.print_straps(records)
    if args.png:
        kit.write_png(args.gds, args.png)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"layout: gilbert: {error}")
