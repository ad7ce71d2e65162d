import argparse
import sys

import klayout.db as db

from layout.kit import new_layout, pcell, schematic_devices, write_png

SCHEMATIC = "cells/diff_buffer.spice"
CELL = "diff_buffer"

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL5 = (67, 0)
MIM = (36, 0)
TOP_METAL1 = (126, 0)

# nets each device must have, in the schematic's order
TOPOLOGY = {
    "xq1": (["col_p", "in_p", "emit_p", "gnd"], "npn13g2"),
    "xq2": (["col_n", "in_n", "emit_n", "gnd"], "npn13g2"),
    "xq3": (["out_p", "vcas", "col_p", "gnd"], "npn13g2"),
    "xq4": (["out_n", "vcas", "col_n", "gnd"], "npn13g2"),
    "xre_p": (["emit_p", "tail", "gnd"], "rsil"),
    "xre_n": (["emit_n", "tail", "gnd"], "rsil"),
    "xrt": (["tail", "gnd", "gnd"], "rsil"),
    "xcb": (["vcas", "gnd"], "cap_cmim"),
    "xrsh_p": (["vcc", "out_p", "gnd"], "rppd"),
    "xrsh_n": (["vcc", "out_n", "gnd"], "rppd"),
}
MIRRORED = [("xq1", "xq2"), ("xq3", "xq4"), ("xre_p", "xre_n"), ("xrsh_p", "xrsh_n")]
PCELLS = {"npn13g2": "npn13G2", "rsil": "rsil", "rppd": "rppd", "cap_cmim": "cmim"}
KIT_NAMES = {"nx": "Nx", "ny": "Ny", "le": "le", "we": "we", "w": "w", "l": "l"}

# clearances and widths in um
GAP = 1.0
STACK_GAP = 0.5
RAIL = 3.0
TAIL_BAR = 1.5
LINE = 0.5
STUB = 1.0
SIDE = 1.6
TAP_GAP = 0.5
PLATE_GAP = 0.6
PLATE_OVERLAP = 2.0
VIA_PITCH = 0.41
VIA_ARRAY_PITCH = 0.48


def fail(message):
    sys.exit(f"layout/diff_buffer.py: {message}")


def snap(value):
    return round(value * 200) / 200


def read_devices(path):
    devices = schematic_devices(path, CELL)
    if set(devices) != set(TOPOLOGY):
        fail(f"{path} holds {sorted(devices)}, but this layout draws {sorted(TOPOLOGY)}")
    kit = {}
    for name, (nets, model) in TOPOLOGY.items():
        drawn_nets, drawn_model, params = devices[name]
        if drawn_nets != nets or drawn_model != model:
            fail(f"{name} is {drawn_model} on {' '.join(drawn_nets)} in {path}, "
                 f"but this layout wires {model} on {' '.join(nets)}")
        unknown = set(params) - set(KIT_NAMES)
        if unknown:
            fail(f"{name} has parameters {sorted(unknown)} that this layout can't draw")
        kit[name] = (PCELLS[model], {KIT_NAMES[key]: value for key, value in params.items()})
    for left, right in MIRRORED:
        if kit[left] != kit[right]:
            fail(f"{left} and {right} differ in size, but the layout mirrors one onto the other")
    if kit["xq1"] != kit["xq3"]:
        fail("the input and cascode transistors differ in size, but the layout stacks equal ones")
    return kit


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        self.top.shapes(self.layer(spec)).insert(db.DBox(left, bottom, right, top))

    def mirrored(self, spec, left, bottom, right, top):
        self.box(spec, left, bottom, right, top)
        self.box(spec, -right, bottom, -left, top)

    def device(self, kit_name, params):
        key = (kit_name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = pcell(self.layout, kit_name, **params)
        return self.cells[key]

    def via_stack(self, bottom, top, columns, rows, top_columns=1, top_rows=1):
        return self.device("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns,
                                         "vn_rows": rows, "vt1_columns": top_columns, "vt1_rows": top_rows})

    def extent(self, cell, spec=None):
        """A cell's box, or one layer's, with x taken from the middle of the cell."""
        whole = cell.dbbox()
        box = whole if spec is None else cell.dbbox_per_layer(self.layer(spec))
        if box.empty():
            fail(f"the kit's {cell.name} has nothing on layer {spec}")
        return box.moved(-whole.center().x, 0)

    def pins(self, cell, spec, count):
        """Pin boxes of a kit cell from bottom to top, with x taken from the middle of the cell."""
        middle = cell.dbbox().center().x
        found = sorted((shape.dbbox().moved(-middle, 0) for shape in cell.each_shape(self.layer(spec))
                        if not shape.is_text()), key=lambda pin: pin.bottom)
        if len(found) != count:
            fail(f"the kit's {cell.name} has {len(found)} pins on {spec}, where {count} were expected")
        return found

    def place(self, cell, centre_x, origin_y, mirror=False):
        middle = cell.dbbox().center().x
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(centre_x + middle, origin_y))
        else:
            trans = db.DTrans(db.DVector(centre_x - middle, origin_y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pair(self, cell, centre_x, origin_y):
        self.place(cell, centre_x, origin_y)
        self.place(cell, -centre_x, origin_y, mirror=True)

    def label(self, name, x, y, spec=METAL1_PIN, half=0.2):
        pin = self.layer(spec)
        self.top.shapes(pin).insert(db.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(pin).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def via_columns(span, pitch=VIA_PITCH):
    columns = int((span + pitch - 0.29) / pitch)
    if columns < 1:
        fail(f"no room for a via in {span:.3f} um")
    return columns


def draw(kit):
    layout, top = new_layout(CELL)
    drawing = Drawing(layout, top)

    npn = drawing.device(*kit["xq1"])
    emitter_res = drawing.device(*kit["xre_p"])
    tail_res = drawing.device(*kit["xrt"])
    shunt = drawing.device(*kit["xrsh_p"])
    bypass = drawing.device(*kit["xcb"])
    tm1_stack = drawing.via_stack("Metal1", "TopMetal1", 4, 4, 2, 2)

    npn_outline = drawing.extent(npn)
    base, collector = drawing.pins(npn, METAL1_PIN, 2)
    emitter = drawing.pins(npn, METAL2_PIN, 1)[0].center().y
    emitter_outline = drawing.extent(emitter_res)
    emitter_low, emitter_high = drawing.pins(emitter_res, METAL1_PIN, 2)
    tail_outline = drawing.extent(tail_res)
    tail_low, tail_high = drawing.pins(tail_res, METAL1_PIN, 2)
    shunt_outline = drawing.extent(shunt)
    shunt_low, shunt_high = drawing.pins(shunt, METAL1_PIN, 2)
    cap_outline = drawing.extent(bypass)
    cap_mim = drawing.extent(bypass, MIM)
    cap_plate = drawing.extent(bypass, TOP_METAL1)
    stack_outline = drawing.extent(tm1_stack)
    stack_metal5 = drawing.extent(tm1_stack, METAL5)

    # columns: p side on the left, n side mirrored on the right, capacitor and tail resistor between
    centre_half = max(cap_outline.width(), tail_outline.width(), stack_outline.width()) / 2
    column = -snap(centre_half + GAP + npn_outline.width() / 2)
    edge = snap(-column + npn_outline.width() / 2 + TAP_GAP + SIDE)

    # rows from the vcc rail down, with the rail's top at y = 0
    shunt_y = snap(-RAIL - GAP - shunt_outline.top)
    cascode_y = snap(shunt_y + shunt_outline.bottom - GAP - npn_outline.top)
    input_y = snap(cascode_y + npn_outline.bottom - STACK_GAP - npn_outline.top)
    emitter_y = snap(input_y + npn_outline.bottom - GAP - emitter_outline.top)
    bar_top = emitter_y + emitter_low.top
    bar_bottom = bar_top - TAIL_BAR
    tail_y = snap(bar_bottom - tail_high.bottom)

    drawing.pair(shunt, column, shunt_y)
    drawing.pair(npn, column, cascode_y)
    drawing.pair(npn, column, input_y)
    drawing.pair(emitter_res, column, emitter_y)
    drawing.place(tail_res, 0, tail_y)

    # vcc rail and shunts
    drawing.box(METAL1, -edge, -RAIL, edge, 0)
    drawing.mirrored(METAL1, column + shunt_high.left, shunt_y + shunt_high.bottom,
                     column + shunt_high.right, -RAIL)
    drawing.mirrored(METAL1, column + shunt_low.left, cascode_y + collector.bottom,
                     column + shunt_low.right, shunt_y + shunt_low.top)

    # outputs leave at the sides on metal2
    exit_vias = drawing.via_stack("Metal1", "Metal2", 2, 1)
    exit_pad = drawing.extent(exit_vias).right
    out_y = cascode_y + collector.bottom + LINE / 2
    out_end = column + collector.left
    drawing.mirrored(METAL1, out_end - STUB, out_y - LINE / 2, out_end, out_y + LINE / 2)
    drawing.pair(exit_vias, out_end - STUB / 2, out_y)
    drawing.mirrored(METAL2, -edge, out_y - LINE / 2, out_end - STUB / 2 + exit_pad, out_y + LINE / 2)

    # cascode emitter down to the input collector
    drawing.mirrored(METAL2, column + collector.left, input_y + collector.bottom,
                     column + collector.right, cascode_y + emitter)
    collector_vias = drawing.via_stack("Metal1", "Metal2", via_columns(collector.width() - 0.1), 1)
    drawing.pair(collector_vias, column, input_y + collector.center().y)

    # inputs leave at the sides on metal2
    in_y = input_y + base.top - LINE / 2
    in_end = column + base.left
    drawing.mirrored(METAL1, in_end - STUB, in_y - LINE / 2, in_end, in_y + LINE / 2)
    drawing.pair(exit_vias, in_end - STUB / 2, in_y)
    drawing.mirrored(METAL2, -edge, in_y - LINE / 2, in_end - STUB / 2 + exit_pad, in_y + LINE / 2)

    # input emitter down to its resistor
    drawing.mirrored(METAL2, column + emitter_high.left + 0.03, emitter_y + emitter_high.bottom,
                     column + emitter_high.right - 0.03, input_y + emitter)
    emitter_vias = drawing.via_stack("Metal1", "Metal2", via_columns(emitter_high.width() - 0.1), 1)
    drawing.pair(emitter_vias, column, emitter_y + emitter_high.center().y)

    # tail bar across both emitter resistors and the tail resistor
    drawing.box(METAL1, column + emitter_low.left, bar_bottom, -column - emitter_low.left, bar_top)

    # vcas bar between the cascode bases, with the bypass capacitor hung under it
    vcas_y = cascode_y + base.top - LINE / 2
    drawing.box(METAL1, column + base.right, vcas_y - LINE / 2, -column - base.right, vcas_y + LINE / 2)
    drawing.place(tm1_stack, 0, vcas_y)
    cap_y = snap(vcas_y + stack_metal5.bottom - PLATE_GAP - cap_outline.top)
    drawing.place(bypass, 0, cap_y)
    drawing.box(TOP_METAL1, stack_outline.left, cap_y + cap_plate.top - PLATE_OVERLAP,
                stack_outline.right, vcas_y)

    # gnd rail under the tail resistor and the capacitor
    rail_top = snap(min(tail_y + tail_outline.bottom, cap_y + cap_outline.bottom) - GAP)
    rail_bottom = rail_top - RAIL
    drawing.box(METAL1, -edge, rail_bottom, edge, rail_top)
    drawing.box(METAL1, tail_low.left, rail_top, tail_low.right, tail_y + tail_low.top)
    rail_tap = drawing.device("ptap1", {"w": f"{2 * edge - 2:.2f}u", "l": "1u"})
    drawing.place(rail_tap, 0, rail_bottom + RAIL / 2 - 0.5)

    # gnd strips up both sides, tying the substrate beside the transistors
    tap_bottom = input_y + npn_outline.bottom
    tap_top = cascode_y + npn_outline.top
    side_tap = drawing.device("ptap1", {"w": "1u", "l": f"{tap_top - tap_bottom:.2f}u"})
    drawing.pair(side_tap, -edge + SIDE / 2, tap_bottom)
    drawing.mirrored(METAL1, -edge, rail_top, -edge + SIDE, tap_top)

    # the capacitor's bottom plate reaches the rail on metal5, over the tail resistor
    sheet = min(cap_mim.width(), tail_low.width()) / 2
    drawing.box(METAL5, -sheet, rail_bottom, sheet, cap_y + cap_mim.bottom)
    rail_stack = drawing.via_stack("Metal1", "Metal5", via_columns(2 * sheet - 0.4, VIA_ARRAY_PITCH), 4)
    drawing.place(rail_stack, 0, rail_bottom + RAIL / 2)

    # ports
    drawing.label("vcc", 0, -RAIL / 2)
    drawing.label("gnd", 0, rail_bottom + 0.5)
    drawing.label("vcas", 0, vcas_y)
    drawing.label("out_p", -edge + 0.3, out_y, METAL2_PIN)
    drawing.label("out_n", edge - 0.3, out_y, METAL2_PIN)
    drawing.label("in_p", -edge + 0.3, in_y, METAL2_PIN)
    drawing.label("in_n", edge - 0.3, in_y, METAL2_PIN)

    # origin at the foot of the axis
    top.transform(db.DTrans(db.DVector(0, -rail_bottom)))
    return layout, top


def main():
    parser = argparse.ArgumentParser(description="Draw the differential buffer from the kit's PCells.")
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout, 600 px wide")
    parser.add_argument("--schematic", default=SCHEMATIC, help="where to read the device sizes")
    args = parser.parse_args()

    layout, top = draw(read_devices(args.schematic))
    layout.write(args.gds)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um in {args.gds}")
    if args.png:
        write_png(args.gds, args.png)


if __name__ == "__main__":
    main()
