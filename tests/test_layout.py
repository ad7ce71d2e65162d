import json
import re
from pathlib import Path

import pytest

from layout import placement
from layout.placement import PlacementError, parse_report, place
from measure.netlist import read_subcircuits

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
ELEMENT = ROOT / "cells" / "element.spice"
CELLS = ("diff_buffer", "gilbert")

# wire rates of the element netlist
FARAD_PER_UM = 0.1e-15
HENRY_PER_UM = 0.5e-12
LINE_MODEL_UM = 50.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise ValueError(f"{text!r} is no SPICE value")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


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


# the placement module on made-up reports

def made_up(cell, boundary, ports):
    return {"cell": cell, "unit": "um", "boundary": boundary,
            "ports": [{"name": name, "layer": "TopMetal1", "centre": centre, "box": box}
                      for name, centre, box in ports]}


BUFFER = made_up("buffer", [-20, 0, 20, 50], [
    ("out_p", [-10, 49.5], [-11, 49, -9, 50]),
    ("out_n", [10, 49.5], [9, 49, 11, 50]),
])
GILBERT = made_up("gilbert", [-30, -5, 30, 60], [
    ("in_p", [-12, -4.5], [-13, -5, -11, -4]),
    ("in_n", [10, -4.5], [9, -5, 11, -4]),
])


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
