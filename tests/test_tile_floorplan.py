import math

import pytest

from layout import tile_floorplan as floorplan
from measure.netlist import read_netlist

PORTS = ["vcc_pin", "vddd_pin", "gnd", "vcc0", "vcc1", "vcc2", "vcc3", "vddd0", "vddd1", "vddd2", "vddd3"]

GRID = """
.subckt tile_grid vcc_pin vddd_pin gnd vcc0 gnd0 vddd0
r_bond vcc_pin bond 50m
l_bond bond vcc_die 125p
xc_hub0 vcc_die hub_damp0 cap_cmim w=70u l=70u m=10
xr_hub_damp0 hub_damp0 gnd gnd rsil w=20u l=8u
l_vcc0 vcc_die strap0 6.06p
r_vcc0 strap0 vcc0 20.2m
r_gnd0 gnd gnd0 15.6m
.ends tile_grid
"""


@pytest.fixture(scope="module")
def grid():
    return floorplan.floorplan()


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def test_tile_grid_holds_the_floorplans_wiring(grid):
    ports, elements, _ = floorplan.grid_values(read_netlist(floorplan.TILE))
    assert ports == PORTS
    expected = floorplan.expected_elements(grid)
    assert sorted(elements) == sorted(expected)
    for name, (nodes, value) in expected.items():
        assert elements[name][0] == nodes, name
        assert elements[name][1] == pytest.approx(value, rel=5e-3), name


def test_tile_grid_has_the_floorplans_banks(grid):
    _, _, instances = floorplan.grid_values(read_netlist(floorplan.TILE))
    banks = {name: entry for name, entry in instances.items() if entry[1] == "cap_cmim"}
    dampers = {name: entry for name, entry in instances.items() if entry[1] == "rsil"}
    assert len(banks) == len(grid.channels) == len(dampers)
    unit = f"{grid.bank_unit_um:g}u"
    for nodes, _, values in banks.values():
        assert nodes[0] == "vcc_die"
        assert (values.get("w"), values.get("l"), values.get("m")) == (unit, unit, str(grid.bank_units))
    assert sorted(nodes[0] for nodes, _, _ in dampers.values()) == sorted(nodes[1] for nodes, _, _ in banks.values())
    assert all(nodes[1:] == ("gnd", "gnd") for nodes, _, _ in dampers.values())


def test_feed_lines_are_one_millimetre(grid):
    for channel in grid.channels:
        assert channel.feed_um == pytest.approx(floorplan.FEED_UM, abs=0.01), channel.index
        inner = min(channel.box[1], channel.box[3], key=abs)
        assert channel.rf_in[1] == pytest.approx(inner)
        assert channel.box[0] < channel.rf_in[0] < channel.box[2]
        assert abs(channel.feed[0][0]) == pytest.approx(floorplan.SPLITTER_UM / 2)


def test_antenna_pads_are_on_the_outer_edge(grid):
    edge = floorplan.HALF_TILE_UM - floorplan.PAD_INSET_UM
    for channel in grid.channels:
        outer = max(channel.box[1], channel.box[3], key=abs)
        assert all(abs(y) == pytest.approx(edge) and y * outer > 0 for _, y in channel.antenna_pads)


def test_drop_stays_inside_the_budget(grid):
    bond = floorplan.BOND_OHM / (4 * grid.pads_per_channel)
    for channel_current in (floorplan.CORNERS["ss_hot"][1], floorplan.SIZING_A):
        by_hand = max(2 * bond * 4 * channel_current + (branch.r_vcc + branch.r_gnd) * channel_current
                      for branch in grid.branches)
        assert grid.drop(channel_current) == pytest.approx(by_hand)
        assert grid.drop(channel_current) <= floorplan.BUDGET_V - floorplan.CHANNEL_WIRING_V
    report = floorplan.report(grid)
    assert report["drop_ss_hot_mv"] <= 75
    assert report["pads"]["vcc"] == report["pads"]["gnd"] == 4 * grid.pads_per_channel


def test_one_pad_fewer_misses_the_target(grid):
    if grid.pads_per_channel == 1:
        pytest.skip("one pad a channel already holds")
    fewer = floorplan.build(grid.pads_per_channel - 1, floorplan.read_stack())
    assert fewer.drop(floorplan.SIZING_A) > floorplan.BUDGET_V - floorplan.CHANNEL_WIRING_V


def test_nothing_overlaps_and_all_is_inside_the_tile(grid):
    half = floorplan.HALF_TILE_UM
    splitter = (-floorplan.SPLITTER_UM / 2,) * 2 + (floorplan.SPLITTER_UM / 2,) * 2
    boxes = [splitter]
    for channel in grid.channels:
        boxes += [channel.box, channel.bank]
        for x, y in channel.vcc_pads + channel.gnd_pads + channel.antenna_pads:
            boxes.append((x - floorplan.PAD_UM / 2, y - floorplan.PAD_UM / 2,
                          x + floorplan.PAD_UM / 2, y + floorplan.PAD_UM / 2))
    for index, box in enumerate(boxes):
        assert -half < box[0] and box[2] < half and -half < box[1] and box[3] < half
        assert not any(overlaps(box, other) for other in boxes[index + 1:]), box


def test_pad_group_puts_vcc_in_the_middle():
    vcc, gnd = floorplan.pad_group(680.0, 2, 1290.0)
    assert [y for _, y in vcc] == [630.0, 730.0]
    assert [y for _, y in gnd] == [530.0, 830.0]
    vcc, gnd = floorplan.pad_group(-680.0, 1, -1290.0)
    assert [y for _, y in gnd] == [-730.0]


def test_strap_inductance_follows_width():
    narrow = floorplan.strap_inductance(100, 20, 2.8)
    wide = floorplan.strap_inductance(100, 200, 2.8)
    assert wide < narrow
    # a wide strap tends to the parallel-plate figure
    assert floorplan.strap_inductance(100, 2000, 2.8) == pytest.approx(
        4e-7 * math.pi * 2.8 / 2000 * 100e-6, rel=0.01)


def test_a_splitter_too_large_for_the_feed_fails():
    with pytest.raises(floorplan.FloorplanError, match="off its inner edge"):
        floorplan.floorplan(splitter_um=500.0)


def test_a_missing_layer_table_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="no layer table"):
        floorplan.read_stack(tmp_path / "none.itf")


def test_a_layer_table_without_a_layer_fails(tmp_path):
    table = tmp_path / "short.itf"
    table.write_text("CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011 }\n")
    with pytest.raises(floorplan.FloorplanError, match="no sheet resistance"):
        floorplan.read_stack(table)


def test_a_made_up_grid_reads_back():
    ports, elements, instances = floorplan.grid_values(GRID)
    assert ports == ["vcc_pin", "vddd_pin", "gnd", "vcc0", "gnd0", "vddd0"]
    assert elements["r_vcc0"] == (("strap0", "vcc0"), pytest.approx(20.2e-3))
    assert instances["xc_hub0"][2]["m"] == "10"


@pytest.mark.parametrize("change, message", [
    ((".subckt tile_grid", ".subckt other_grid"), "no subcircuit tile_grid"),
    (("r_vcc0 strap0 vcc0 20.2m", "r_vcc0 strap0 vcc0 20.2m tc1=0"), "not 'name node node value'"),
    (("r_gnd0 gnd gnd0 15.6m", "r_gnd0 gnd gnd0 low"), "no SPICE value"),
    (("r_gnd0 gnd gnd0 15.6m", "v_gnd0 gnd gnd0 0"), "neither wiring nor a kit device"),
    ((".ends tile_grid", ""), "garbled"),
])
def test_a_grid_that_cannot_be_read_fails(change, message):
    with pytest.raises(floorplan.FloorplanError, match=message):
        floorplan.grid_values(GRID.replace(*change))
