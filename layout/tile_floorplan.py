"""Floorplan of the tile: four channels round the splitter, the pads on the periphery and the supply grid.

Places are in um from the tile's centre, x to the right and y up. The grid's figures are written to
build/layout/tile_grid.json and must equal the values of tile_grid in cells/tile.spice
(tests/test_tile_floorplan.py).
"""
import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.feed_line import LayerError  # noqa: E402
from layout.feed_line import read_stack as layer_stack  # noqa: E402
from layout.placement import PlacementError, spice_value  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.netlist import read_subcircuits  # noqa: E402

TILE = Path(__file__).resolve().parents[1] / "cells" / "tile.spice"
GRID = "tile_grid"
LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" \
    / "sg13g2_typ.itf"

# half-wave pitch at 110 ghz; the tile is two pitches square
PITCH_UM = 1360.0
HALF_TILE_UM = PITCH_UM

# channel 0 top left, 1 top right, 2 bottom left, 3 bottom right
QUADRANTS = ((-1, 1), (1, 1), (-1, -1), (1, -1))

# footprint allowance of a channel, the element on the side towards the splitter and the driver
# on the side towards the tile's top or bottom edge, where its antenna pads are
CHANNEL_WIDTH_UM = 560.0
CHANNEL_HEIGHT_UM = 720.0

# splitter allowance, its four outputs leaving its left and right sides
SPLITTER_UM = 250.0
SPLITTER_OUTPUT_Y_UM = 60.0

FEED_UM = 1000.0

# rf_in keeps this much of the inner edge between it and the channel's corner
RF_IN_CORNER_UM = 40.0

# the kit's 80 um bond pad, centred 70 um in from the tile's edge to leave room for the seal ring
PAD_UM = 80.0
PAD_PITCH_UM = 100.0
PAD_INSET_UM = 70.0
ANTENNA_PAD_OFFSET_UM = 50.0

BOND_OHM = 0.2
BOND_HENRY = 0.5e-9

# supply and current of a channel at each corner, ss_hot taking the larger of the slow corners' figures;
# the grid is sized for the worst with margin
CORNERS = {"tt": (2.5, 0.119), "ss_hot": (2.375, 0.100), "ff_hot": (2.625, 0.126)}
SIZING_A = 0.125
BUDGET_V = 0.075

# the bias cells sit behind more wiring inside each channel, so the channel's pin is held to 2.32 V
CHANNEL_WIRING_V = 0.020

# vcc on TopMetal2 straight over a TopMetal1 ground strap, each the span of its own pads
VCC_LAYER = "TopMetal2"
GND_LAYER = "TopMetal1"

# vddd carries microamps, on Metal3 under the straps, the banks and the antenna lines
VDDD_LAYER = "Metal3"
VDDD_WIDTH_UM = 10.0
VDDD_TRUNK_X_UM = 1150.0
VDDD_TRUNK_Y_UM = 1150.0
VDDD_PIN_INSET_UM = 60.0

# hub decoupling: a bank of cap_cmim units beside each pad group, towards the side's middle.
# the kit's cmim cell stops at 8 pF, so a bank is an array of 70 um units
BANK_UNIT_UM = 70.0
BANK_UNIT_PITCH_UM = 80.0
BANK_COLUMNS = 2
BANK_ROWS = 5
BANK_GAP_UM = 20.0
MIM_FARAD_PER_UM2 = 1.5e-15

LIGHT = 299792458.0


class FloorplanError(PlacementError):
    """Raised when the floorplan cannot be drawn as asked, or the grid's netlist cannot be read."""


@dataclass(frozen=True)
class Stack:
    sheet: dict
    strap_gap_um: float


@dataclass(frozen=True)
class Channel:
    index: int
    centre: tuple
    box: tuple
    rf_in: tuple
    feed: tuple
    antenna_pads: tuple
    vcc_pin: tuple
    vddd_pin: tuple
    vcc_pads: tuple
    gnd_pads: tuple
    bank: tuple
    strap_um: float
    vcc_width_um: float
    gnd_width_um: float
    vddd_path: tuple

    @property
    def feed_um(self):
        return path_length(self.feed)

    @property
    def vddd_um(self):
        return path_length(self.vddd_path)


def path_length(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def read_stack(path=LAYER_TABLE):
    """Sheet resistances and the TopMetal1 to TopMetal2 gap from the kit's typical layer table."""
    try:
        layers = layer_stack(path)
    except LayerError as error:
        raise FloorplanError(str(error)) from error
    sheet = {}
    thickness = {}
    for kind, name, fields in layers:
        thickness.setdefault(name, fields["THICKNESS"])
        if kind == "CONDUCTOR" and "RPSQ" in fields:
            sheet[name] = fields["RPSQ"]
    for layer in (VCC_LAYER, GND_LAYER, VDDD_LAYER):
        if layer not in sheet:
            raise FloorplanError(f"the layer table gives no sheet resistance for {layer}")
    if "oxTopMetal1" not in thickness or GND_LAYER not in thickness:
        raise FloorplanError("the layer table gives no oxTopMetal1 or TopMetal1 thickness")

    # TopMetal1 is buried in oxTopMetal1, whose top carries TopMetal2
    return Stack(sheet, thickness["oxTopMetal1"] - thickness[GND_LAYER])


def strap_inductance(length_um, width_um, gap_um):
    """Loop inductance of a strap over a wider plane, from the microstrip's impedance in air."""
    ratio = width_um / gap_um
    if ratio < 1:
        raise FloorplanError(f"a strap of {width_um} um over {gap_um} um is narrower than its gap")
    impedance = 120 * math.pi / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))
    return impedance / LIGHT * length_um * 1e-6


def pad_group(centre_y, count, side_x):
    """Centres of a channel's pads on a side edge: its vcc pads in the middle, its gnd pads split outside."""
    total = 2 * count
    ys = [centre_y + (index - (total - 1) / 2) * PAD_PITCH_UM for index in range(total)]
    outer = (count + 1) // 2
    inner = count // 2
    ground = ys[:inner] + ys[total - outer:] if centre_y >= 0 else ys[:outer] + ys[total - inner:]
    supply = [y for y in ys if y not in ground]
    return tuple((side_x, y) for y in supply), tuple((side_x, y) for y in ground)


def span(pads):
    ys = [y for _, y in pads]
    return max(ys) - min(ys) + PAD_UM


def place_channel(index, pads_per_channel, splitter_um=SPLITTER_UM):
    sx, sy = QUADRANTS[index]
    cx, cy = sx * PITCH_UM / 2, sy * PITCH_UM / 2
    box = (cx - CHANNEL_WIDTH_UM / 2, cy - CHANNEL_HEIGHT_UM / 2, cx + CHANNEL_WIDTH_UM / 2, cy + CHANNEL_HEIGHT_UM / 2)
    inner_y = sy * (PITCH_UM / 2 - CHANNEL_HEIGHT_UM / 2)
    outer_y = sy * (PITCH_UM / 2 + CHANNEL_HEIGHT_UM / 2)
    side_x = sx * (PITCH_UM / 2 + CHANNEL_WIDTH_UM / 2)
    pad_row = HALF_TILE_UM - PAD_INSET_UM
    if max(abs(side_x), abs(outer_y)) >= pad_row - PAD_UM / 2:
        raise FloorplanError(f"channel {index} reaches the pads")
    if splitter_um / 2 >= abs(cx) - CHANNEL_WIDTH_UM / 2:
        raise FloorplanError(f"the splitter reaches channel {index}")

    # feed: out of the splitter's side, along x, then along y to the inner edge
    output = (sx * splitter_um / 2, sy * SPLITTER_OUTPUT_Y_UM)
    run = FEED_UM - abs(inner_y - output[1])
    rf_in = (output[0] + sx * run, inner_y)
    near, far = sorted((abs(box[0]), abs(box[2])))
    if run <= 0 or not near + RF_IN_CORNER_UM <= abs(rf_in[0]) <= far - RF_IN_CORNER_UM:
        raise FloorplanError(f"a {FEED_UM:.0f} um feed puts channel {index}'s rf_in at x = {rf_in[0]:.1f} um, "
                             f"off its inner edge from {sx * near:.1f} to {sx * far:.1f} um")
    feed = (output, (rf_in[0], output[1]), rf_in)

    antenna_pads = tuple((cx + offset, sy * pad_row) for offset in (-ANTENNA_PAD_OFFSET_UM, ANTENNA_PAD_OFFSET_UM))

    # supply: a pad group on the side edge level with the channel's middle, the straps straight in
    pad_x = sx * pad_row
    vcc_pads, gnd_pads = pad_group(cy, pads_per_channel, pad_x)
    vcc_pin = (side_x, sum(y for _, y in vcc_pads) / len(vcc_pads))
    strap_um = abs(pad_x - side_x)
    group_inner = min(abs(y) for _, y in vcc_pads + gnd_pads) - PAD_UM / 2

    # bank between the pad group and the side's middle, clear of the channel and the pads
    width = BANK_COLUMNS * BANK_UNIT_PITCH_UM
    height = BANK_ROWS * BANK_UNIT_PITCH_UM
    near_x = abs(side_x) + BANK_GAP_UM
    top = group_inner - BANK_GAP_UM
    if top - height < BANK_GAP_UM / 2 or near_x + width > pad_row - PAD_UM / 2:
        raise FloorplanError(f"channel {index}'s decoupling bank does not fit beside its pads")
    xs = sorted((sx * near_x, sx * (near_x + width)))
    ys = sorted((sy * (top - height), sy * top))
    bank = (xs[0], ys[0], xs[1], ys[1])

    # vddd: from its pad on the top edge, along the band above the upper channels and down the side band
    vddd_pad = (0.0, pad_row)
    vddd_pin = (side_x, sy * (abs(outer_y) - VDDD_PIN_INSET_UM))
    vddd_path = (vddd_pad, (0.0, VDDD_TRUNK_Y_UM), (sx * VDDD_TRUNK_X_UM, VDDD_TRUNK_Y_UM),
                 (sx * VDDD_TRUNK_X_UM, vddd_pin[1]), vddd_pin)
    if not near_x + width < VDDD_TRUNK_X_UM < pad_row - PAD_UM / 2 \
            or not abs(outer_y) < VDDD_TRUNK_Y_UM < pad_row - PAD_UM / 2:
        raise FloorplanError("the vddd trunk does not run between the channels and the pads")

    return Channel(index, (cx, cy), box, rf_in, feed, antenna_pads, vcc_pin, vddd_pin, vcc_pads, gnd_pads, bank,
                   strap_um, span(vcc_pads), span(vcc_pads + gnd_pads), vddd_path)


@dataclass(frozen=True)
class Branch:
    r_vcc: float
    l_vcc: float
    r_gnd: float
    r_vddd: float


@dataclass(frozen=True)
class Grid:
    pads_per_channel: int
    channels: tuple
    branches: tuple
    bond_vcc: tuple
    bond_gnd: tuple
    bond_vddd: tuple
    bank_units: int
    bank_unit_um: float

    @property
    def bond(self):
        """Both nets' bonds lumped in the vcc path, resistance and inductance."""
        return self.bond_vcc[0] + self.bond_gnd[0], self.bond_vcc[1] + self.bond_gnd[1]

    def drop(self, channel_current):
        """Largest DC drop from the vcc pin to a channel's vcc less its gnd, all four drawing channel_current."""
        bond = self.bond[0] * 4 * channel_current
        return max(bond + (branch.r_vcc + branch.r_gnd) * channel_current for branch in self.branches)


def build(pads_per_channel, stack, splitter_um=SPLITTER_UM):
    channels = tuple(place_channel(index, pads_per_channel, splitter_um) for index in range(4))
    branches = []
    for channel in channels:
        r_vcc = stack.sheet[VCC_LAYER] * channel.strap_um / channel.vcc_width_um
        r_gnd = stack.sheet[GND_LAYER] * channel.strap_um / channel.gnd_width_um
        l_vcc = strap_inductance(channel.strap_um, channel.vcc_width_um, stack.strap_gap_um)
        r_vddd = stack.sheet[VDDD_LAYER] * channel.vddd_um / VDDD_WIDTH_UM
        branches.append(Branch(r_vcc, l_vcc, r_gnd, r_vddd))
    wires = 4 * pads_per_channel
    bond_net = (BOND_OHM / wires, BOND_HENRY / wires)
    return Grid(pads_per_channel, channels, tuple(branches), bond_net, bond_net, (BOND_OHM, BOND_HENRY),
                BANK_COLUMNS * BANK_ROWS, BANK_UNIT_UM)


def floorplan(stack=None, splitter_um=SPLITTER_UM, most_pads=4):
    """The grid with the fewest pads a channel whose drop at the sizing current holds its pin to 2.32 V."""
    stack = stack or read_stack()
    target = BUDGET_V - CHANNEL_WIRING_V
    for count in range(1, most_pads + 1):
        grid = build(count, stack, splitter_um)
        if grid.drop(SIZING_A) <= target:
            return grid
    raise FloorplanError(f"{most_pads} vcc and gnd pads a channel still drop more than {target * 1e3:.0f} mV "
                         f"at {SIZING_A * 1e3:.0f} mA a channel")


def grid_values(text):
    """tile_grid's ports, its wiring as name -> (nodes, value) and its devices as name -> (nodes, cell, parameters)."""
    try:
        subcircuits, _ = read_subcircuits(text)
    except MeasureError as error:
        raise FloorplanError(f"the netlist is garbled: {error}") from error
    if GRID not in subcircuits:
        raise FloorplanError(f"the netlist has no subcircuit {GRID}")
    ports, lines = subcircuits[GRID]
    elements = {}
    instances = {}
    for words in lines:
        name = words[0]
        if name[0] in "rlc":
            if len(words) != 4:
                raise FloorplanError(f"{name} is not 'name node node value'")
            try:
                value = spice_value(words[3])
            except PlacementError as error:
                raise FloorplanError(f"{name}: {error}") from error
            elements[name] = ((words[1], words[2]), value)
        elif name[0] == "x":
            joined = re.sub(r"\s*=\s*", "=", " ".join(words[1:])).split()
            plain = [word for word in joined if "=" not in word]
            values = dict(word.split("=", 1) for word in joined if "=" in word)
            instances[name] = (tuple(plain[:-1]), plain[-1], values)
        else:
            raise FloorplanError(f"{GRID} holds {name}, which is neither wiring nor a kit device")
    return ports, elements, instances


def expected_elements(grid):
    """The wiring that tile_grid must hold, by element name: (nodes, value)."""
    bond_r, bond_l = grid.bond
    expected = {"r_bond": (("vcc_pin", "bond"), bond_r), "l_bond": (("bond", "vcc_die"), bond_l),
                "r_bond_vddd": (("vddd_pin", "bond_vddd"), grid.bond_vddd[0]),
                "l_bond_vddd": (("bond_vddd", "vddd_die"), grid.bond_vddd[1])}
    for channel, branch in zip(grid.channels, grid.branches):
        c = channel.index
        expected[f"l_vcc{c}"] = (("vcc_die", f"strap{c}"), branch.l_vcc)
        # ngspice ties every node named gnd to node 0, so the ground strap's resistance is carried
        # in the vcc branch, as the gnd bonds are carried in the vcc bond
        expected[f"r_vcc{c}"] = ((f"strap{c}", f"vcc{c}"), branch.r_vcc + branch.r_gnd)
        expected[f"r_vddd{c}"] = (("vddd_die", f"vddd{c}"), branch.r_vddd)
    return expected


def report(grid):
    bond_r, bond_l = grid.bond
    corners = {}
    for corner, (supply, current) in CORNERS.items():
        drop = grid.drop(current)
        corners[corner] = {"supply_v": supply, "channel_ma": round(current * 1e3, 1), "drop_mv": round(drop * 1e3, 2),
                           "vcc_channel_v": round(supply - drop, 4)}
    channels = []
    for channel, branch in zip(grid.channels, grid.branches):
        channels.append({
            "channel": channel.index, "centre": list(channel.centre), "box": [round(v, 3) for v in channel.box],
            "rf_in": [round(v, 3) for v in channel.rf_in], "feed_um": round(channel.feed_um, 3),
            "feed_path": [[round(v, 3) for v in point] for point in channel.feed],
            "antenna_pads": [[round(v, 3) for v in point] for point in channel.antenna_pads],
            "vcc_pin": list(channel.vcc_pin), "vddd_pin": [round(v, 3) for v in channel.vddd_pin],
            "vcc_pads": [list(pad) for pad in channel.vcc_pads], "gnd_pads": [list(pad) for pad in channel.gnd_pads],
            "bank": [round(v, 3) for v in channel.bank],
            "strap_um": round(channel.strap_um, 3), "vcc_width_um": round(channel.vcc_width_um, 3),
            "gnd_width_um": round(channel.gnd_width_um, 3), "vddd_um": round(channel.vddd_um, 3),
            "r_vcc_ohm": round(branch.r_vcc, 6), "l_vcc_ph": round(branch.l_vcc * 1e12, 4),
            "r_gnd_ohm": round(branch.r_gnd, 6), "r_vddd_ohm": round(branch.r_vddd, 4)})
    return {
        "unit": "um", "pitch_um": PITCH_UM, "tile_um": 2 * HALF_TILE_UM, "feed_um": FEED_UM,
        "splitter": {"box": [-SPLITTER_UM / 2, -SPLITTER_UM / 2, SPLITTER_UM / 2, SPLITTER_UM / 2],
                     "outputs": [list(channel.feed[0]) for channel in grid.channels]},
        "layers": {"vcc": VCC_LAYER, "gnd": GND_LAYER, "vddd": VDDD_LAYER},
        "pads": {"vcc": 4 * grid.pads_per_channel, "gnd": 4 * grid.pads_per_channel, "vddd": 1,
                 "vddd_pad": [0.0, HALF_TILE_UM - PAD_INSET_UM]},
        "bond": {"vcc_ohm": round(grid.bond_vcc[0], 6), "vcc_ph": round(grid.bond_vcc[1] * 1e12, 3),
                 "gnd_ohm": round(grid.bond_gnd[0], 6), "gnd_ph": round(grid.bond_gnd[1] * 1e12, 3),
                 "lumped_ohm": round(bond_r, 6), "lumped_ph": round(bond_l * 1e12, 3),
                 "vddd_ohm": grid.bond_vddd[0], "vddd_ph": round(grid.bond_vddd[1] * 1e12, 3)},
        "bank": {"banks": 4, "units": grid.bank_units, "unit_um": grid.bank_unit_um,
                 "pf": round(4 * grid.bank_units * grid.bank_unit_um ** 2 * MIM_FARAD_PER_UM2 * 1e12, 2)},
        "sizing_ma": SIZING_A * 1e3, "budget_mv": BUDGET_V * 1e3,
        "drop_sizing_mv": round(grid.drop(SIZING_A) * 1e3, 2),
        "drop_ss_hot_mv": corners["ss_hot"]["drop_mv"],
        "corners": corners, "channels": channels}


def main():
    parser = argparse.ArgumentParser(description="Place the tile's channels, pads and supply grid and write "
                                                 "tile_grid.json with the grid's figures.")
    parser.add_argument("folder", nargs="?", default="build/layout", help="where to write tile_grid.json")
    args = parser.parse_args()
    try:
        grid = floorplan()
    except FloorplanError as error:
        sys.exit(f"tile_floorplan: {error}")
    data = report(grid)
    bond_r, bond_l = grid.bond
    print(f"{data['pads']['vcc']} vcc and {data['pads']['gnd']} gnd pads, bonds {bond_r * 1e3:.1f} mohm "
          f"and {bond_l * 1e12:.1f} pH in the vcc path")
    print("channel  rf_in (um)          feed (um)  strap (um)  r_vcc (mohm)  l_vcc (pH)  r_gnd (mohm)  r_vddd (ohm)")
    for channel, branch in zip(grid.channels, grid.branches):
        print(f"{channel.index:7d}  ({channel.rf_in[0]:7.1f}, {channel.rf_in[1]:6.1f})  {channel.feed_um:9.1f}  "
              f"{channel.strap_um:10.1f}  {branch.r_vcc * 1e3:12.2f}  {branch.l_vcc * 1e12:10.2f}  "
              f"{branch.r_gnd * 1e3:12.2f}  {branch.r_vddd:12.2f}")
    for corner, figures in data["corners"].items():
        print(f"{corner}: {figures['channel_ma']:.0f} mA a channel, drop {figures['drop_mv']:.1f} mV, "
              f"{figures['vcc_channel_v']:.3f} V at each channel from {figures['supply_v']} V")
    print(f"sizing: {SIZING_A * 1e3:.0f} mA a channel, drop {data['drop_sizing_mv']:.1f} mV")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tile_grid.json").write_text(json.dumps(data, indent=2) + "\n")


if __name__ == "__main__":
    main()
