import json
import math
from pathlib import Path

import pytest

from layout import placement
from layout.placement import PlacementError, footprint_size, parse_report, place, place_leads, spice_value
from measure.netlist import read_subcircuits

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
ELEMENT = ROOT / "cells" / "element.spice"
CELLS = ("diff_buffer", "gilbert")

# wire rates of the element netlist
FARAD_PER_UM = 0.1e-15
HENRY_PER_UM = 0.5e-12
LINE_MODEL_UM = 50.0

def strap_report(cell):
    path = BUILD / f"{cell}.straps.json"
    assert path.is_file(), f"no strap report at {path}; build the layout first (make layout)"
    return json.loads(path.read_text())


# straps as drawn

@pytest.mark.parametrize("cell", CELLS)
def test_every_strap_is_under_a_tenth_of_its_series_resistance(cell):
    report = strap_report(cell)
    straps = report["straps"]
    assert straps, f"{cell} reports no straps"
    for strap in straps:
        assert strap["series_ohms"] > 0, strap["name"]
        assert strap["ohms"] < 0.1 * strap["series_ohms"], \
            f"{cell} {strap['name']}: {strap['ohms']:.3f} ohm against {strap['series_ohms']:.3f} ohm"


@pytest.mark.parametrize("cell", CELLS)
def test_strap_resistance_adds_up_from_its_pieces(cell):
    report = strap_report(cell)
    sheets, cuts = report["sheet_ohms"], report["cut_ohms"]
    for strap in report["straps"]:
        assert strap["pieces"], strap["name"]
        total = 0.0
        for piece in strap["pieces"]:
            if "cut" in piece:
                expected = cuts[piece["cut"]] / piece["count"]
            else:
                squares = piece["length_um"] / piece["width_um"]
                expected = squares / sum(1 / sheets[layer] for layer in piece["layers"])
            assert piece["ohms"] == pytest.approx(expected, rel=1e-3, abs=1e-4), strap["name"]
            total += piece["ohms"]
        assert strap["ohms"] == pytest.approx(total, rel=1e-3, abs=1e-4), strap["name"]


def test_sheet_resistances_are_the_kits_typical_table():
    for cell in CELLS:
        sheets = strap_report(cell)["sheet_ohms"]
        assert sheets["Metal1"] == pytest.approx(0.110)
        assert sheets["Metal2"] == sheets["Metal5"] == pytest.approx(0.088)
        assert sheets["TopMetal1"] == pytest.approx(0.018)


def test_gilbert_tail_straps_are_listed_on_both_sides():
    names = {strap["name"]: strap for strap in strap_report("gilbert")["straps"]}
    for side in ("p", "n"):
        tail = names.get(f"tail_{side}")
        assert tail is not None, f"the Gilbert cell reports no tail_{side} strap"
        assert tail["net"] == "tail"
        assert "xre_" + side in tail["series"]


# interstage wire load of the element against the drawn positions

def element_instances():
    """Every instance in the element's file, whichever of its subcircuits holds it."""
    subcircuits, _ = read_subcircuits(ELEMENT.read_text())
    assert "element" in subcircuits, f"{ELEMENT} has no element subcircuit"
    found = {}
    for name, (ports, lines) in subcircuits.items():
        for words in lines:
            assert words[0] not in found, f"{ELEMENT} has two instances named {words[0]}"
            found[words[0]] = words[1:]
    return found


def test_element_interstage_load_matches_the_drawn_route():
    lengths = placement.interstage(BUILD).lengths
    instances = element_instances()
    for side, length in lengths.items():
        name = f"c_wire_diff_{side}"
        assert name in instances, f"{ELEMENT} has no {name}"
        node, ground, value = instances[name][:3]
        assert ground == "gnd" and node.endswith("_" + side), f"{name} is not from the {side} side to gnd"
        expected = FARAD_PER_UM * length
        assert abs(spice_value(value) - expected) <= max(0.1 * expected, 0.5e-15), \
            f"{name} is {value}, but the drawn route of {length:.2f} um gives {expected * 1e15:.2f} fF"

        name = f"l_wire_diff_{side}"
        expected = HENRY_PER_UM * length
        if length > LINE_MODEL_UM:
            assert name in instances, f"the {length:.1f} um route needs {name} of {expected * 1e12:.1f} pH"
        if name in instances:
            value = spice_value(instances[name][2])
            assert abs(value - expected) <= max(0.1 * expected, 1e-12), \
                f"{name} is {instances[name][2]}, but the drawn route of {length:.2f} um gives {expected * 1e12:.1f} pH"


# load inductors and their leads against the drawn positions

# load inductance of each kind as tuned, inductor and lead together
TUNED_HENRY = {"diff": 31e-12, "gilbert": 235e-12}
STAGES = {"diff": ("diff_stage", "l_diff"), "gilbert": ("gilbert_stage", "l_gilbert")}


def test_element_leads_match_the_drawn_leads():
    _, leads, _ = placement.lead_report(BUILD, ELEMENT)
    instances = element_instances()
    for lead in leads:
        kind, side = lead.name.split("_")
        inductor = f"l_lead_{lead.name}"
        assert inductor in instances, f"{ELEMENT} has no {inductor} for the {lead.length:.1f} um lead"
        node, far, value = instances[inductor][:3]
        assert node.endswith("_" + side), f"{inductor} does not start on the {side} side"
        assert far in instances[f"xl_{lead.name}"], f"{inductor} does not end on xl_{lead.name}"
        expected = HENRY_PER_UM * lead.length
        assert abs(spice_value(value) - expected) <= 0.1 * expected, \
            f"{inductor} is {value}, but the drawn lead of {lead.length:.2f} um gives {expected * 1e12:.1f} pH"

        capacitor = f"c_lead_{lead.name}"
        assert capacitor in instances, f"{ELEMENT} has no {capacitor}"
        node, ground, value = instances[capacitor][:3]
        assert ground == "gnd" and node.endswith("_" + side), f"{capacitor} is not from the {side} side to gnd"
        expected = FARAD_PER_UM * lead.length
        assert abs(spice_value(value) - expected) <= 0.1 * expected, \
            f"{capacitor} is {value}, but the drawn lead of {lead.length:.2f} um gives {expected * 1e15:.2f} fF"


def test_load_inductor_and_lead_give_the_tuned_value():
    text = ELEMENT.read_text()
    loads = placement.element_loads(ELEMENT)
    instances = element_instances()
    for kind, tuned in TUNED_HENRY.items():
        stage, parameter = STAGES[kind]
        assert placement.subcircuit_defaults(text, stage)[parameter] == pytest.approx(loads[kind]), \
            f"{stage} and the element give different defaults for {parameter}"
        for side in ("p", "n"):
            lead = spice_value(instances[f"l_lead_{kind}_{side}"][2])
            assert abs(loads[kind] + lead - tuned) <= 1e-12, \
                f"{parameter} of {loads[kind] * 1e12:.1f} pH and a lead of {lead * 1e12:.1f} pH " \
                f"miss the tuned {tuned * 1e12:.0f} pH"


# footprint sizing

def test_footprint_of_a_known_loop():
    # one 5 um turn 25 um across: 20 um mean side, fill 0.25, 34.6 pH by the current-sheet expression
    assert footprint_size(34.6e-12, 1, width=5.0, space=2.0) == pytest.approx(25.0, rel=0.02)


def test_footprint_grows_with_inductance_and_shrinks_with_turns():
    assert footprint_size(40e-12, 1) > footprint_size(30e-12, 1)
    assert footprint_size(200e-12, 2) < footprint_size(200e-12, 1)


@pytest.mark.parametrize("inductance", [None, 0.0, -33e-12, float("nan")])
def test_footprint_of_no_inductance_fails(inductance):
    with pytest.raises(PlacementError, match="inductance"):
        footprint_size(inductance, 1)


def test_netlist_without_a_load_default_fails(tmp_path):
    netlist = tmp_path / "element.spice"
    netlist.write_text(".subckt element a b l_diff=33p\n.ends element\n")
    with pytest.raises(PlacementError, match="l_gilbert"):
        placement.element_loads(netlist)
    with pytest.raises(PlacementError, match="missing"):
        placement.element_loads(tmp_path / "none.spice")


# the placement module on made-up reports

def made_up(cell, boundary, ports):
    return {"cell": cell, "unit": "um", "boundary": boundary,
            "ports": [{"name": name, "layer": "TopMetal1", "centre": centre, "box": box}
                      for name, centre, box in ports]}


BUFFER = made_up("buffer", [-20, 0, 20, 50], [
    ("out_p", [-10, 49.5], [-11, 49, -9, 50]),
    ("out_n", [10, 49.5], [9, 49, 11, 50]),
    ("in_p", [-19.8, 20], [-20, 19.6, -19.6, 20.4]),
    ("in_n", [19.8, 20], [19.6, 19.6, 20, 20.4]),
])
GILBERT = made_up("gilbert", [-30, -5, 30, 60], [
    ("in_p", [-12, -4.5], [-13, -5, -11, -4]),
    ("in_n", [10, -4.5], [9, -5, 11, -4]),
    ("out_p", [-5, 45], [-6, 44, -4, 46]),
    ("out_n", [5, 45], [4, 44, 6, 46]),
])
LOADS = {"diff": 33e-12, "gilbert": 235e-12}


def test_placement_of_made_up_cells():
    result = place(parse_report(BUFFER), parse_report(GILBERT), spacing=1.0)
    # the pairs are 2 and 0 um apart across, so the cell moves 1 um and each side runs 1 um across
    # and 0.5 + 1 + 0.5 um up
    assert result.offset == pytest.approx((1.0, 56.0))
    assert result.lengths == pytest.approx({"p": 3.0, "n": 3.0})


def test_placement_default_spacing_is_used():
    result = place(parse_report(BUFFER), parse_report(GILBERT))
    assert result.offset[1] == pytest.approx(50 + placement.SPACING_UM + 5)


def test_missing_port_fails():
    broken = json.loads(json.dumps(GILBERT))
    broken["ports"] = [port for port in broken["ports"] if port["name"] != "in_n"]
    with pytest.raises(PlacementError, match="in_n"):
        place(parse_report(BUFFER), parse_report(broken))


def test_port_off_the_facing_edge_fails():
    moved = json.loads(json.dumps(BUFFER))
    moved["ports"][0]["centre"] = [-10, 30.5]
    moved["ports"][0]["box"] = [-11, 30, -9, 31]
    with pytest.raises(PlacementError, match="top edge"):
        place(parse_report(moved), parse_report(GILBERT))


@pytest.mark.parametrize("change", [
    lambda report: report.pop("boundary"),
    lambda report: report.update(unit="nm"),
    lambda report: report.update(ports=[]),
    lambda report: report["ports"][0].update(centre=[-10]),
    lambda report: report["ports"][0].update(box=[-11, 49, -9, "50"]),
    lambda report: report["ports"][0].update(centre=[5, 49.5]),
    lambda report: report["ports"].append(dict(report["ports"][0])),
])
def test_garbled_report_fails(change):
    broken = json.loads(json.dumps(BUFFER))
    change(broken)
    with pytest.raises(PlacementError):
        place(parse_report(broken), parse_report(GILBERT))


def test_unreadable_report_fails(tmp_path):
    with pytest.raises(PlacementError, match="no port report"):
        placement.read_report(tmp_path / "missing.ports.json")
    bad = tmp_path / "bad.ports.json"
    bad.write_text("{ not json")
    with pytest.raises(PlacementError, match="not JSON"):
        placement.read_report(bad)


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def test_leads_of_made_up_cells():
    buffer, gilbert = parse_report(BUFFER), parse_report(GILBERT)
    stack = place(buffer, gilbert)
    dx, dy = stack.offset
    cells = [buffer.boundary, (gilbert.boundary[0] + dx, gilbert.boundary[1] + dy,
                               gilbert.boundary[2] + dx, gilbert.boundary[3] + dy)]
    balun = [(-math.inf, 19.6, -20, 20.4), (20, 19.6, math.inf, 20.4)]
    leads = {lead.name: lead for lead in place_leads(buffer, gilbert, LOADS, stack)}
    assert sorted(leads) == ["diff_n", "diff_p", "gilbert_n", "gilbert_p"]

    for name, lead in leads.items():
        assert not any(overlaps(lead.footprint, cell) for cell in cells + balun), name
        assert not any(overlaps(lead.footprint, other.footprint) for other in leads.values() if other is not lead)
        assert lead.path[-1] == lead.terminal
        assert lead.length == pytest.approx(sum(abs(x1 - x0) + abs(y1 - y0)
                                                for (x0, y0), (x1, y1) in zip(lead.path, lead.path[1:])))

    # the buffer's outputs stand about x = 0, the Gilbert cell's about its 1 um offset
    for kind, axis in (("diff", 0.0), ("gilbert", dx)):
        left, right = leads[kind + "_p"], leads[kind + "_n"]
        assert [value for x, y in left.path for value in (2 * axis - x, y)] == \
            pytest.approx([value for point in right.path for value in point])
        mirrored = (2 * axis - left.footprint[2], left.footprint[1], 2 * axis - left.footprint[0], left.footprint[3])
        assert mirrored == pytest.approx(right.footprint)
        assert left.length == pytest.approx(right.length)


def test_leads_start_at_their_ports():
    buffer, gilbert = parse_report(BUFFER), parse_report(GILBERT)
    stack = place(buffer, gilbert)
    leads = {lead.name: lead for lead in place_leads(buffer, gilbert, LOADS, stack)}
    assert leads["diff_p"].path[0] == pytest.approx((-10, 49.5))
    assert leads["gilbert_n"].path[0] == pytest.approx((5 + stack.offset[0], 45 + stack.offset[1]))


def test_crowded_footprints_fail():
    low = json.loads(json.dumps(GILBERT))
    low["ports"][2].update(centre=[-5, 5], box=[-6, 4, -4, 6])
    low["ports"][3].update(centre=[5, 5], box=[4, 4, 6, 6])
    with pytest.raises(PlacementError, match="overlap"):
        place_leads(parse_report(BUFFER), parse_report(low), LOADS)


def test_missing_load_or_balun_port_fails():
    with pytest.raises(PlacementError, match="l_gilbert"):
        place_leads(parse_report(BUFFER), parse_report(GILBERT), {"diff": 33e-12})
    broken = json.loads(json.dumps(BUFFER))
    broken["ports"] = [port for port in broken["ports"] if port["name"] != "in_n"]
    with pytest.raises(PlacementError, match="in_n"):
        place_leads(parse_report(broken), parse_report(GILBERT), LOADS)


def test_footprint_moves_off_a_balun_lead():
    near = json.loads(json.dumps(BUFFER))
    near["ports"][2].update(centre=[-19.8, 45], box=[-20, 44.6, -19.6, 45.4])
    near["ports"][3].update(centre=[19.8, 45], box=[19.6, 44.6, 20, 45.4])
    leads = {lead.name: lead for lead in place_leads(parse_report(near), parse_report(GILBERT),
                                                      {"diff": 33e-12, "gilbert": 100e-12})}
    lead = leads["diff_p"]
    assert lead.footprint[1] == pytest.approx(45.4 + placement.CLEARANCE_UM)
    assert len(lead.path) == 3
    assert lead.length == pytest.approx(abs(lead.terminal[0] + 10) + abs(lead.terminal[1] - 49.5))
