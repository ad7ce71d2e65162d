import argparse
import sys

import klayout.db as db

from layout import kit

SCHEMATIC = "cells/gilbert.spice"
GRID = 0.005
GAP = 1.0
RAIL = 3.0
LINE = 0.5
CORRIDOR = 2.6

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
PIN = 2

HALVES = (
    (-1, {"input_cap": "xcin_p", "divider_top": "xrbt_p", "divider_bottom": "xrbb_p", "input": "xq1",
          "emitter": "xre_p", "load": "xrl_p", "coupling": "xcc_p", "sink": "xq6", "degeneration": "xrs_a",
          "port": "in_p"}),
    (1, {"input_cap": "xcin_n", "divider_top": "xrbt_n", "divider_bottom": "xrbb_n", "input": "xq2",
         "emitter": "xre_n", "load": "xrl_n", "coupling": "xcc_n", "sink": "xq7", "degeneration": "xrs_b",
         "port": "in_n"}),
)


def snap(value):
    return round(value / GRID) * GRID


class Device:
    """A placed kit cell; ref names the local height that lands on y (bottom, center, top, collector)."""

    def __init__(self, sheet, cell, x, y, ref="center"):
        box = cell.dbbox()
        if ref == "collector":
            local = max(shape.dbbox().top for shape in cell.each_shape(sheet.layout.layer(8, PIN)))
        else:
            local = {"bottom": box.bottom, "center": box.center().y, "top": box.top}[ref]
        self.cell, self.layout = cell, sheet.layout
        self.dx, self.dy = snap(x - box.center().x), snap(y - local)
        sheet.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(self.dx, self.dy)))
        self.box = box.moved(self.dx, self.dy)

    def shapes(self, layer, datatype=0):
        found = []
        shapes = self.cell.begin_shapes_rec(self.layout.layer(layer, datatype))
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.append(shapes.shape().dbbox().transformed(shapes.dtrans()).moved(self.dx, self.dy))
            shapes.next()
        return sorted(found, key=lambda box: box.bottom)

    # npn13G2 terminals, emitters on Metal2
    @property
    def base(self):
        return self.shapes(8, PIN)[0]

    @property
    def collector(self):
        return self.shapes(8, PIN)[-1]

    @property
    def emitter(self):
        return self.shapes(10)[0]

    # resistors and capacitors
    @property
    def ends(self):
        return self.shapes(8, PIN)

    @property
    def plate(self):
        return self.shapes(67)[0]

    @property
    def top_plate(self):
        return self.shapes(126)[0]


class Sheet:
    def __init__(self):
        self.layout, self.top = kit.new_layout("gilbert")
        self.stacks = {}

    def rect(self, metal, x1, y1, x2, y2, datatype=0):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(METALS[metal], datatype)).insert(box)

    def hline(self, metal, x1, x2, y, width=LINE):
        self.rect(metal, x1, y - width / 2, x2, y + width / 2)

    def vline(self, metal, x, y1, y2, width=LINE):
        self.rect(metal, x - width / 2, y1, x + width / 2, y2)

    def stack(self, x, y, bottom, top):
        if (bottom, top) not in self.stacks:
            self.stacks[bottom, top] = kit.pcell(self.layout, "via_stack", b_layer=bottom, t_layer=top,
                                                 vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
        self.top.insert(db.DCellInstArray(self.stacks[bottom, top].cell_index(), db.DTrans(snap(x), snap(y))))

    def pin(self, metal, net, x, y, half=0.25):
        self.rect(metal, x - half, y - half, x + half, y + half, PIN)
        text = db.DText(net, db.DTrans(snap(x), snap(y)))
        self.top.shapes(self.layout.layer(METALS[metal], PIN)).insert(text)

    def tab(self, end, up, top="Metal2"):
        """Metal1 past a resistor end, away from its body, and a via stack on it."""
        y = end.top + 0.4 if up else end.bottom - 0.4
        self.rect("Metal1", end.left, end.top if up else end.bottom, end.right, y + (0.3 if up else -0.3))
        self.stack(end.center().x, y, "Metal1", top)
        return y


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
    needed = {"xq5", "xq8", "xq9", "xq10", "xq11", "xrt", "xrsn", "xcsn", "xrsh_p", "xrsh_n", "xcsw_p", "xcsw_n"}
    needed |= {name for side, half in HALVES for key, name in half.items() if key != "port"}
    missing = sorted(needed - set(cells))
    if missing:
        raise SystemExit(f"layout: {SCHEMATIC} lacks {', '.join(missing)}")
    return cells


def draw(devices):
    sheet = Sheet()
    cell = kit_cells(sheet.layout, devices)
    width = {name: kit_cell.dbbox().width() for name, kit_cell in cell.items()}

    # switching quad, out_p devices on a diagonal
    column = snap(width["xq8"] / 2 + GAP / 2)
    pitch = snap(cell["xq8"].dbbox().height() + GAP)
    quad = {"xq8": Device(sheet, cell["xq8"], -column, pitch), "xq10": Device(sheet, cell["xq10"], column, pitch),
            "xq9": Device(sheet, cell["xq9"], -column, 0), "xq11": Device(sheet, cell["xq11"], column, 0)}
    out_layer = {"out_p": "Metal3", "out_n": "Metal4"}
    out_nets = {"xq8": "out_p", "xq10": "out_n", "xq9": "out_n", "xq11": "out_p"}
    out_top = quad["xq8"].box.top + 0.75
    risers = {}
    straps = {}
    ground_ends = []
    supply_ends = []
    for name, transistor in quad.items():
        side = 1 if transistor.box.center().x > 0 else -1
        axis = transistor.collector.center().x
        upper = name in ("xq8", "xq10")
        x = axis - side * 0.5 if upper else axis + side * 1.5
        y = transistor.collector.top + 0.85
        net = out_nets[name]
        sheet.rect("Metal1", x - 0.35, transistor.collector.bottom, x + 0.35, y + 0.31)
        sheet.stack(x, y, "Metal1", out_layer[net])
        sheet.vline(out_layer[net], x, y, out_top)
        risers.setdefault(net, []).append(x)

        # emitters of a column share one strap
        emitter = transistor.emitter
        edge = emitter.right if side > 0 else emitter.left
        straps[side] = edge + side * 0.85
        sheet.rect("Metal2", edge, emitter.bottom, straps[side] + side * 0.25, emitter.top)

    # out lines cross on two metals, so each is the mirror of the other
    for net, positions in risers.items():
        sheet.hline(out_layer[net], min(positions) - 0.25, max(positions) + 0.25, out_top)
    out_ends = {"out_p": max(risers["out_p"]), "out_n": min(risers["out_n"])}
    for net, x in out_ends.items():
        sheet.stack(x, out_top, "Metal1", out_layer[net])
        shunt = Device(sheet, cell["xrsh_" + net[-1]], x, out_top + 0.55, "bottom")
        sheet.rect("Metal1", x - 0.35, out_top, x + 0.35, shunt.ends[0].top)
        sheet.pin(out_layer[net], net, x, out_top)
        supply_ends.append(shunt.ends[-1])

    # tail, its snubber and its source, on the axis
    lower_bottom = quad["xq9"].box.bottom
    snubber = Device(sheet, cell["xcsn"], 0, lower_bottom - GAP, "top")
    snub_y = snubber.plate.bottom - 1.0
    sheet.stack(0, snub_y, "Metal1", "TopMetal1")
    sheet.rect("TopMetal1", -0.82, snub_y - 0.82, 0.82, snubber.top_plate.bottom + 0.5)
    snub_resistor = Device(sheet, cell["xrsn"], 0, snub_y - 0.5, "top")
    sheet.rect("Metal1", -0.5, snub_resistor.ends[-1].bottom, 0.5, snub_y)
    tail = Device(sheet, cell["xq5"], 0, snub_resistor.box.bottom - GAP, "top")
    sheet.rect("Metal1", -1.0, tail.collector.bottom, 1.0, snub_resistor.ends[0].top)
    tail_resistor = Device(sheet, cell["xrt"], 0, tail.box.bottom - GAP, "top")
    tab_y = sheet.tab(tail_resistor.ends[-1], True)
    sheet.vline("Metal2", 0, tab_y, tail.emitter.center().y, 1.0)
    ground_ends.append(tail_resistor.ends[0])

    # switch lines, one per row, led out on opposite sides
    half_width = max(width["xq5"], width["xcsn"], width["xrt"], width["xrsn"], 2 * quad["xq10"].box.right) / 2
    inner_width = max(width["xq6"], width["xcsw_n"], width["xrs_a"])
    inner_x = half_width + CORRIDOR + inner_width / 2
    switch = {}
    for net, row, side in (("sw_n", "xq8", -1), ("sw_p", "xq9", 1)):
        bar = quad[row].base
        cap = Device(sheet, cell["xcsw_" + net[-1]], side * inner_x, bar.center().y)
        edge = cap.plate.right if side < 0 else cap.plate.left
        x = edge - side * 1.0
        sheet.stack(x, bar.center().y, "Metal1", "TopMetal1")
        inner = cap.top_plate.right if side < 0 else cap.top_plate.left
        sheet.rect("TopMetal1", inner + side * 0.5, bar.center().y - 0.82, x - side * 0.82, bar.center().y + 0.82)
        far = quad["xq10" if side < 0 else "xq9"].base
        sheet.rect("Metal1", x, bar.bottom, far.right if side < 0 else far.left, bar.top)
        sheet.pin("Metal1", net, x - side * 1.0, bar.center().y, 0.1)
        switch[net] = cap

    # switch capacitors to the snubber's grounded plate
    for cap in switch.values():
        side = 1 if cap.box.center().x > 0 else -1
        edge = cap.plate.left if side > 0 else cap.plate.right
        low = snubber.plate.top - 1.5
        sheet.rect("Metal5", edge, low, edge + side * 1.0, max(cap.plate.bottom + 0.5, snubber.plate.top))
        sheet.rect("Metal5", edge + side * 1.0, low, side * (snubber.plate.right - 0.5), snubber.plate.top)

    # grounded plate of the snubber down the corridors
    spine_x = half_width + 1.8
    for side in (-1, 1):
        sheet.rect("Metal5", side * (snubber.plate.right - 0.5), snubber.plate.bottom, side * (spine_x + 0.5),
                   snubber.plate.bottom + 1.2)
        sheet.stack(side * spine_x, snubber.plate.bottom + 0.6, "Metal4", "Metal5")

    sink_top = min(cap.plate.bottom for cap in switch.values()) - GAP
    bias_x = half_width + 0.8
    tail_x = tail.collector.right - 1.3
    left_edge = 0
    for side, half in HALVES:
        # sink, its degeneration and the bias line
        sink = Device(sheet, cell[half["sink"]], side * inner_x, sink_top, "top")
        sink_resistor = Device(sheet, cell[half["degeneration"]], side * inner_x, sink.box.bottom - GAP, "top")
        tab_y = sheet.tab(sink_resistor.ends[-1], True)
        sheet.vline("Metal2", side * inner_x, tab_y, sink.emitter.center().y, 1.0)
        ground_ends.append(sink_resistor.ends[0])
        bar = sink.base
        sheet.rect("Metal1", side * (bias_x - 0.35), bar.bottom, bar.left if side > 0 else bar.right, bar.top)
        sheet.stack(side * bias_x, bar.center().y, "Metal1", "Metal2")
        bias = tail.base
        sheet.rect("Metal1", bias.right if side > 0 else bias.left, bias.bottom, side * (bias_x + 0.35), bias.top)
        sheet.stack(side * bias_x, bias.center().y, "Metal1", "Metal2")
        sheet.vline("Metal2", side * bias_x, bias.center().y, bar.center().y)
        if side < 0:
            sheet.pin("Metal2", "vb", side * bias_x, (bias.center().y + bar.center().y) / 2)

        # sink collector to its quad column and coupling capacitor
        bar = sink.collector
        sheet.rect("Metal1", straps[side], bar.bottom, bar.left if side > 0 else bar.right, bar.top)
        sheet.stack(straps[side], bar.center().y, "Metal1", "Metal2")
        sheet.vline("Metal2", straps[side], bar.center().y, quad["xq10" if side > 0 else "xq8"].emitter.top)
        outer_width = max(width[half[key]] for key in ("coupling", "input", "input_cap", "emitter"))
        outer_x = inner_x + inner_width / 2 + 2.0 + outer_width / 2
        joint = inner_x + inner_width / 2 + 1.0
        sheet.rect("Metal1", bar.right if side > 0 else bar.left, bar.bottom, side * (joint + 0.35), bar.top)
        sheet.stack(side * joint, bar.center().y, "Metal1", "Metal5")
        coupling = Device(sheet, cell[half["coupling"]], side * outer_x, bar.center().y)
        plate = coupling.plate
        sheet.rect("Metal5", side * (joint - 0.35), bar.center().y - 0.5,
                   plate.left + 0.5 if side > 0 else plate.right - 0.5, bar.center().y + 0.5)

        # input device under its coupling capacitor, collector up through TopMetal1
        joint_y = plate.bottom - 1.0
        transistor = Device(sheet, cell[half["input"]], side * outer_x, joint_y - 0.85, "collector")
        bar = transistor.collector
        sheet.rect("Metal1", side * outer_x - 0.35, bar.bottom, side * outer_x + 0.35, joint_y + 0.31)
        sheet.stack(side * outer_x, joint_y, "Metal1", "TopMetal1")
        sheet.rect("TopMetal1", side * outer_x - 0.82, joint_y - 0.82,
                   side * outer_x + 0.82, coupling.top_plate.bottom + 0.5)

        # load beside the coupling capacitor
        load_x = side * (outer_x + outer_width / 2 + 1.0 + width[half["load"]] / 2)
        load = Device(sheet, cell[half["load"]], load_x, bar.top + 0.6, "bottom")
        sheet.rect("Metal1", bar.left if side > 0 else bar.right, bar.bottom, load_x, bar.top)
        end = load.ends[0]
        sheet.rect("Metal1", end.left, bar.bottom, end.right, end.top)
        supply_ends.append(load.ends[-1])

        # emitter resistor and the tail line
        emitter_resistor = Device(sheet, cell[half["emitter"]], side * outer_x, transistor.box.bottom - GAP, "top")
        tab_y = sheet.tab(emitter_resistor.ends[-1], True)
        sheet.vline("Metal2", side * outer_x, tab_y, transistor.emitter.center().y, 1.0)
        tail_y = sheet.tab(emitter_resistor.ends[0], False, "Metal3")
        sheet.hline("Metal3", side * outer_x, side * tail_x, tail_y)
        joint_tail = tail.collector.top + 0.85
        sheet.rect("Metal1", side * tail_x - 0.35, tail.collector.bottom, side * tail_x + 0.35, joint_tail + 0.31)
        sheet.stack(side * tail_x, joint_tail, "Metal1", "Metal3")
        sheet.vline("Metal3", side * tail_x, min(tail_y, joint_tail) - 0.25, max(tail_y, joint_tail) + 0.25)

        # input capacitor and divider
        input_cap = Device(sheet, cell[half["input_cap"]], side * outer_x, tail_y - 0.31 - GAP, "top")
        plate = input_cap.plate
        base_x = plate.right - 0.35 if side > 0 else plate.left + 0.35
        base_y = plate.top + 0.8
        sheet.rect("Metal5", base_x - 0.35, plate.top - 0.5, base_x + 0.35, base_y + 0.31)
        sheet.stack(base_x, base_y, "Metal1", "Metal5")
        bar = transistor.base
        sheet.rect("Metal1", base_x - 0.35, base_y, base_x + 0.35, bar.top)
        divider_width = max(width[half["divider_top"]], width[half["divider_bottom"]])
        divider_x = side * (abs(load_x) + width[half["load"]] / 2 + 1.0 + divider_width / 2)
        sheet.rect("Metal1", bar.left if side > 0 else bar.right, bar.bottom, divider_x, bar.top)
        upper = Device(sheet, cell[half["divider_top"]], divider_x, bar.top + 0.5, "bottom")
        lower = Device(sheet, cell[half["divider_bottom"]], divider_x, bar.bottom - 0.5, "top")
        sheet.rect("Metal1", upper.ends[0].left, lower.ends[-1].bottom, upper.ends[0].right, upper.ends[0].top)
        supply_ends.append(upper.ends[-1])
        ground_ends.append(lower.ends[0])
        edge = side * (abs(divider_x) + divider_width / 2 + GAP)
        top_plate = input_cap.top_plate
        inner = top_plate.right - 0.5 if side < 0 else top_plate.left + 0.5
        sheet.rect("TopMetal1", inner, top_plate.center().y - 1.0, edge, top_plate.center().y + 1.0)
        sheet.pin("TopMetal1", half["port"], edge - side * 1.0, top_plate.center().y)
        left_edge = min(left_edge, edge)

    # rails and substrate ties
    bbox = sheet.top.dbbox()
    rail_low = snap(bbox.bottom - GAP)
    rail_high = snap(bbox.top + GAP)
    sheet.rect("Metal1", left_edge, rail_low - RAIL, -left_edge, rail_low)
    sheet.rect("Metal1", left_edge, rail_high, -left_edge, rail_high + RAIL)
    for end in ground_ends:
        sheet.rect("Metal1", end.left, rail_low - 0.5, end.right, end.top)
    for end in supply_ends:
        sheet.rect("Metal1", end.left, end.bottom, end.right, rail_high + 0.5)
    for side in (-1, 1):
        sheet.stack(side * spine_x, rail_low - RAIL / 2, "Metal1", "Metal4")
        sheet.vline("Metal4", side * spine_x, rail_low - RAIL / 2, snubber.plate.bottom + 0.6, 1.0)
    tie = kit.pcell(sheet.layout, "ptap1", w=f"{snap(-2 * left_edge - 4.0):.3f}u", l="1u")
    Device(sheet, tie, 0, rail_low - RAIL / 2)
    sheet.pin("Metal1", "gnd", left_edge + 1.5, rail_low - RAIL / 2)
    sheet.pin("Metal1", "vcc", left_edge + 1.5, rail_high + RAIL / 2)
    return sheet


def main():
    parser = argparse.ArgumentParser(description="Draw the Gilbert cell from the kit's PCells.")
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--schematic", default=SCHEMATIC, help="device sizes, by default the cell's own")
    args = parser.parse_args()
    sheet = draw(kit.schematic_devices(args.schematic, "gilbert"))
    sheet.layout.write(args.gds)
    if args.png:
        kit.write_png(args.gds, args.png)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"layout: gilbert: {error}")
