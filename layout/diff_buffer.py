import argparse
import sys

import klayout.db as db

from layout.kit import (INTERSTAGE_X, THERMAL_VOLTAGE, StrapBook, new_layout, pcell, print_straps,
                        resistor_ohms, schematic_devices, write_png, write_reports)

SCHEMATIC = "cells/diff_buffer.spice"
CELL = "diff_buffer"

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL5 = (67, 0)
MIM = (36, 0)
TOP_METAL1 = (126, 0)
TOP_METAL1_PIN = (126, 2)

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

# collector current of each input and cascode device at the typical operating point
COLLECTOR_AMPS = 4.5e-3
# the Gilbert cell's input pair seen from its emitters (4 ohm and 1/gm at 4.5 mA), the least that the
# output lines can drive, so they are held against it rather than against the shunts
NEXT_STAGE_OHMS = 9.7

# clearances and widths in um
GAP = 1.0
STACK_GAP = 0.5
RAIL = 3.0
TAIL_BAR = 4.0
SIDE = 1.6
TAP_GAP = 0.5
PLATE_GAP = 0.6
M1_SPACE = 0.25
MN_SPACE = 0.3
VIA_ARRAY_PITCH = 0.48
OUT_LINE = 2.0
OUT_STACK = 6.5
IN_LINE = 1.0
CASCODE_SHEET = 3.9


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


def ohms(kit_device):
    kit_name, params = kit_device
    return resistor_ohms(kit_name, params["w"], params["l"])


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cells = {}
        self.book = StrapBook(layout, top)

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

    def shapes(self, cell, spec):
        """Shapes of a kit cell on one layer from bottom to top, with x taken from the middle of the cell."""
        middle = cell.dbbox().center().x
        return sorted((shape.dbbox().moved(-middle, 0) for shape in cell.each_shape(self.layer(spec))
                       if not shape.is_text()), key=lambda pin: pin.bottom)

    def pins(self, cell, spec, count):
        found = self.shapes(cell, spec)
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

    def label(self, name, x, y, spec=METAL1_PIN, half=0.2, half_y=None):
        pin = self.layer(spec)
        half_y = half if half_y is None else half_y
        self.top.shapes(pin).insert(db.DBox(x - half, y - half_y, x + half, y + half_y))
        self.top.shapes(pin).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def via_columns(span, pitch=VIA_ARRAY_PITCH):
    columns = int((span + pitch - 0.29) / pitch)
    if columns < 1:
        fail(f"no room for a via in {span:.3f} um")
    return columns


class Side:
    """One half of the cell; u counts outward from the column's centre line, so one drawing serves both halves."""

    def __init__(self, drawing, sign, column):
        self.drawing, self.sign, self.centre = drawing, sign, sign * column
        self.suffix = "p" if sign < 0 else "n"

    def x(self, u):
        return self.centre + self.sign * u

    def strap(self, strap, layers, u1, y1, u2, y2, along):
        return self.drawing.book.rect(strap, layers, self.x(u1), y1, self.x(u2), y2, along)

    def stack(self, strap, bottom, top, u1, y1, u2, y2):
        return self.drawing.book.stack(strap, bottom, top, self.x((u1 + u2) / 2), (y1 + y2) / 2,
                                       abs(u2 - u1), abs(y2 - y1))


def draw(kit):
    layout, top = new_layout(CELL)
    drawing = Drawing(layout, top)
    book = drawing.book

    npn = drawing.device(*kit["xq1"])
    emitter_res = drawing.device(*kit["xre_p"])
    tail_res = drawing.device(*kit["xrt"])
    shunt = drawing.device(*kit["xrsh_p"])
    bypass = drawing.device(*kit["xcb"])
    tm1_stack = drawing.via_stack("Metal1", "TopMetal1", 4, 4, 2, 2)

    npn_outline = drawing.extent(npn)
    base, collector = drawing.pins(npn, METAL1_PIN, 2)
    emitter = drawing.pins(npn, METAL2_PIN, 1)[0]
    emitter_metal = drawing.extent(npn, METAL2)
    finger_reach = max(abs(shape.left) for shape in drawing.shapes(npn, METAL1)
                       if shape.bottom > base.top and shape.top < collector.bottom)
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
    column = snap(centre_half + GAP + npn_outline.width() / 2)
    fitted = snap(column + npn_outline.width() / 2 + TAP_GAP + SIDE)
    edge = snap(max(fitted, INTERSTAGE_X + OUT_LINE / 2))

    # rows from the vcc rail down, with the rail's top at y = 0
    shunt_y = snap(-RAIL - GAP - shunt_outline.top)
    cascode_y = snap(shunt_y + shunt_outline.bottom - GAP - npn_outline.top)
    input_y = snap(cascode_y + npn_outline.bottom - STACK_GAP - npn_outline.top)
    emitter_y = snap(input_y + npn_outline.bottom - GAP - emitter_outline.top)
    bar_top = emitter_y + emitter_low.top
    bar_bottom = bar_top - TAIL_BAR
    tail_y = snap(bar_bottom - tail_high.bottom)

    drawing.pair(shunt, -column, shunt_y)
    drawing.pair(npn, -column, cascode_y)
    drawing.pair(npn, -column, input_y)
    drawing.pair(emitter_res, -column, emitter_y)
    drawing.place(tail_res, 0, tail_y)

    # vcc rail
    drawing.box(METAL1, -edge, -RAIL, edge, 0)

    emitter_ohms = ohms(kit["xre_p"])
    gm_ohms = THERMAL_VOLTAGE / COLLECTOR_AMPS
    for sign in (-1, 1):
        side = Side(drawing, sign, column)
        p = side.suffix

        # output: shunt and a stack to TopMetal1 on the cascode collector, then up over the rail
        pad_bottom = cascode_y + collector.bottom
        pad_top = shunt_y + shunt_low.top
        shunt_lead = book.strap(f"shunt_{p}", f"out_{p}", ohms(kit["xrsh_p"]), "output shunt xrsh_" + p)
        side.strap(shunt_lead, ["Metal1"], shunt_low.left, pad_bottom, shunt_low.right, pad_top, "y")
        side.strap(None, ["Metal1"], shunt_high.left, shunt_y + shunt_high.bottom, shunt_high.right, -RAIL, "y")
        out = book.strap(f"out_{p}", f"out_{p}", NEXT_STAGE_OHMS, "the Gilbert cell's input")
        stack_bottom = cascode_y + collector.top + M1_SPACE
        stack_top = shunt_y + shunt_outline.bottom - 0.1
        side.strap(None, ["Metal1"], -OUT_STACK / 2, pad_bottom, OUT_STACK / 2, stack_top, "y")
        placed = side.stack(out, "Metal1", "TopMetal1", -OUT_STACK / 2, stack_bottom, OUT_STACK / 2, stack_top)
        line_x = side.x(INTERSTAGE_X - column)
        outer = sign * max(abs(line_x) + OUT_LINE / 2, abs(placed.center().x) + placed.width() / 2)
        inner = sign * (abs(placed.center().x) - placed.width() / 2)
        book.rect(out, ["TopMetal1"], inner, placed.bottom, outer, placed.top, "x")
        book.rect(out, ["TopMetal1"], line_x - OUT_LINE / 2, placed.bottom, line_x + OUT_LINE / 2, 0, "y")

        # cascode emitter down to the input collector, through a via field over the input's upper margin
        link = book.strap(f"cascode_{p}", f"col_{p}", gm_ohms, f"1/gm of the cascode xq{3 if sign < 0 else 4}")
        field_bottom = input_y + collector.bottom
        field_top = cascode_y + base.bottom - MN_SPACE
        field_inner = base.right - MN_SPACE
        field_outer = collector.right
        side.strap(None, ["Metal1"], -field_inner, field_bottom, field_outer, field_top, "y")
        via_low = max(field_bottom, input_y + emitter_metal.top + MN_SPACE)
        side.stack(link, "Metal1", "Metal2", -field_inner, via_low, field_outer, field_top)
        side.strap(link, ["Metal2"], emitter.left, (via_low + field_top) / 2, emitter.right,
                   cascode_y + emitter.center().y, "y")

        # cascode base out to the axis on a wide Metal1 sheet
        bar = cascode_y + base.center().y
        vcas = book.strap(f"vcas_{p}", "vcas", gm_ohms, f"1/gm of the cascode xq{3 if sign < 0 else 4}")
        side.strap(None, ["Metal1"], -base.right, cascode_y + base.bottom, -base.right + 0.2,
                   cascode_y + base.top, "x")
        sheet_top = min(cascode_y + collector.bottom - M1_SPACE, bar + CASCODE_SHEET / 2)
        book.rect(vcas, ["Metal1"], side.x(-base.right), sheet_top - CASCODE_SHEET, 0, sheet_top, "x")

        # input base: via field at the outer end of the base bar, Metal2 out to the side
        base_lead = book.strap(f"base_{p}", f"in_{p}", emitter_ohms + gm_ohms,
                               f"emitter resistor xre_{p} and 1/gm of the input device")
        pad_inner = finger_reach + M1_SPACE
        pad_outer = snap(fitted - SIDE - M1_SPACE - column)
        pad_low = input_y + base.bottom - 1.2
        pad_high = input_y + collector.bottom - M1_SPACE
        side.strap(None, ["Metal1"], pad_inner, pad_low, pad_outer, pad_high, "x")
        array_inner = emitter_metal.right + MN_SPACE
        field = side.stack(base_lead, "Metal1", "Metal2", array_inner, pad_low, pad_outer, pad_high)
        in_y = field.center().y
        side.strap(base_lead, ["Metal2"], edge - column, in_y - IN_LINE / 2, (array_inner + pad_outer) / 2,
                   in_y + IN_LINE / 2, "x")

        # input emitter down to its resistor
        lead = book.strap(f"emitter_{p}", f"emit_{p}", emitter_ohms, "emitter resistor xre_" + p)
        end_top = input_y + base.bottom - MN_SPACE
        side.strap(None, ["Metal1"], emitter_high.left, emitter_y + emitter_high.bottom, emitter_high.right,
                   end_top, "y")
        field = side.stack(lead, "Metal1", "Metal2", emitter_high.left, emitter_y + emitter_high.bottom,
                           emitter_high.right, end_top)
        side.strap(lead, ["Metal2"], emitter_high.left, field.center().y, emitter_high.right,
                   input_y + emitter.center().y, "y")

        # tail bar from the emitter resistor to the axis
        tail = book.strap(f"tail_{p}", "tail", emitter_ohms, "emitter resistor xre_" + p)
        book.rect(tail, ["Metal1"], side.x(0), bar_bottom, 0, bar_top, "x")
        side.strap(None, ["Metal1"], emitter_low.left, bar_bottom, emitter_low.right, bar_top, "y")

        drawing.label("out_" + p, line_x, -0.5, TOP_METAL1_PIN, OUT_LINE / 2, 0.5)
        drawing.label("in_" + p, sign * (edge - 0.3), in_y, METAL2_PIN)

    # vcas bar on the axis, with the bypass capacitor hung under it
    vcas_y = cascode_y + base.center().y
    drawing.place(tm1_stack, 0, vcas_y)
    cap_y = snap(vcas_y + stack_metal5.bottom - PLATE_GAP - cap_outline.top)
    drawing.place(bypass, 0, cap_y)
    drawing.box(TOP_METAL1, stack_outline.left, cap_y + cap_plate.top - 2.0, stack_outline.right, vcas_y)

    # gnd rail under the tail resistor and the capacitor
    rail_top = snap(min(tail_y + tail_outline.bottom, cap_y + cap_outline.bottom, bar_bottom) - GAP)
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

    # origin at the foot of the axis
    top.transform(db.DTrans(db.DVector(0, -rail_bottom)))
    return layout, top, drawing.book


def main():
    parser = argparse.ArgumentParser(description="Draw the differential buffer from the kit's PCells.")
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout, 600 px wide")
    parser.add_argument("--schematic", default=SCHEMATIC, help="where to read the device sizes")
    args = parser.parse_args()

    layout, top, book = draw(read_devices(args.schematic))
    layout.write(args.gds)
    records = write_reports(args.gds, layout, top, book)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um in {args.gds}")
    print_straps(records)
    if args.png:
        write_png(args.gds, args.png)


if __name__ == "__main__":
    main()
