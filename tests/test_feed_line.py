import math
import re
from pathlib import Path

import pytest

from layout import feed_line
from measure.netlist import logical_lines, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "feed_line.spice"

# the cell carries five significant figures
ROUNDING = 1e-4

TABLE = """
DIELECTRIC air        {THICKNESS=5.0 ER=1.0}
DIELECTRIC cover      {THICKNESS=2.0 ER=4.1}
CONDUCTOR TopMetal2   {THICKNESS=2.0 RPSQ=0.01}
DIELECTRIC upper      {THICKNESS=6.0 ER=4.1}
DIELECTRIC lower      {THICKNESS=4.0 ER=4.1}
CONDUCTOR Metal1      {THICKNESS=0.5 RPSQ=0.1}
DIELECTRIC bottom     {THICKNESS=1.0 ER=4.1}
"""


def model_card():
    """Name, type and parameters of the line model in the feed line cell."""
    cards = [line.lower().split() for line in logical_lines(CELL.read_text()) if line.lower().startswith(".model")]
    assert len(cards) == 1, f"{CELL} holds {len(cards)} models, expected one"
    name, kind, *fields = cards[0][1:]
    parameters = dict(re.findall(r"(\w+)=(\S+)", " ".join(fields)))
    return name, kind, parameters


def test_the_cell_holds_the_computed_line():
    _, _, parameters = model_card()
    computed = feed_line.line()
    for name in ("r", "l", "c"):
        assert float(parameters[name]) == pytest.approx(computed[name], rel=ROUNDING), name
    assert float(parameters["g"]) == pytest.approx(computed["g"], rel=ROUNDING, abs=1e-12)


def test_the_cell_is_a_lossy_line_of_the_given_length():
    subcircuits, _ = read_subcircuits(CELL.read_text())
    assert subcircuits["feed_line"][0] == ["a", "b", "gnd_a", "gnd_b"]
    assert re.search(r"\.subckt feed_line a b gnd_a gnd_b length=1e-3\b", CELL.read_text())
    _, kind, parameters = model_card()
    assert kind == "ltra"
    assert parameters["len"] == "{length}"
    assert float(parameters["r"]) > 0


def test_the_width_gives_about_fifty_ohm():
    computed = feed_line.line()
    assert computed["z0"] == pytest.approx(feed_line.TARGET_OHMS, abs=0.5)
    assert abs(feed_line.WIDTH_UM - feed_line.width_for()) <= 0.25
    assert computed["z0"] == pytest.approx(math.sqrt(computed["l"] / computed["c"]), rel=1e-9)


def test_the_kit_gives_the_stack_of_the_note():
    stack = feed_line.line_stack()
    assert stack["permittivity"] == 4.1
    assert stack["height_um"] == pytest.approx(9.73)
    assert stack["strip_um"] == 3.0 and stack["ground_um"] == 0.42
    assert stack["loss_tangent"] is None


def test_heights_follow_the_table_from_the_bottom(tmp_path):
    table = tmp_path / "stack.itf"
    table.write_text(TABLE)
    stack = feed_line.line_stack(str(table))
    assert stack["height_um"] == pytest.approx(1.0 + 4.0 + 6.0 - 1.0 - 0.5)
    assert stack["strip_siemens"] == pytest.approx(1 / (0.01 * 2e-6))


def test_a_stack_with_a_loss_tangent_gives_a_conductance(tmp_path):
    table = tmp_path / "stack.itf"
    table.write_text(TABLE.replace("ER=4.1}", "ER=4.1 TAND=0.001}"))
    computed = feed_line.line(path=str(table))
    assert computed["g"] > 0
    table.write_text(TABLE)
    assert feed_line.line(path=str(table))["g"] == 0


@pytest.mark.parametrize("change", [
    ("CONDUCTOR Metal1      {THICKNESS=0.5 RPSQ=0.1}\n", ""),
    ("RPSQ=0.01", ""),
    ("DIELECTRIC lower      {THICKNESS=4.0 ER=4.1}", "DIELECTRIC lower      {THICKNESS=4.0 ER=3.9}"),
])
def test_a_table_short_of_what_the_line_needs_stops(tmp_path, change):
    table = tmp_path / "stack.itf"
    table.write_text(TABLE.replace(*change))
    with pytest.raises(feed_line.LayerError):
        feed_line.line(path=str(table))


def test_a_missing_table_stops(tmp_path):
    with pytest.raises(feed_line.LayerError):
        feed_line.line(path=str(tmp_path / "none.itf"))


def test_the_script_prints_every_figure(capsys):
    assert feed_line.main([]) == 0
    printed = capsys.readouterr().out
    for name in ("r", "l", "g", "c", "z0", "loss"):
        assert re.search(rf"^{name} = \S+", printed, re.M), name


def test_the_transient_view_is_the_same_line_in_twenty_sections():
    text = (ROOT / "cells" / "feed_line_transient.spice").read_text()
    subcircuits, _ = read_subcircuits(text)
    ports, lines = subcircuits["feed_line"]
    assert ports == ["a", "b", "gnd_a", "gnd_b"]
    assert re.search(r"\.subckt feed_line a b gnd_a gnd_b length=1e-3\b", text)
    sections = [words for words in lines if words[-2] == "feed_section"]
    assert len(sections) == len(lines) == 20
    assert [words[1] for words in sections] == ["a"] + [f"n{k}" for k in range(1, 20)]
    assert [words[2] for words in sections] == [f"n{k}" for k in range(1, 20)] + ["b"]
    assert all(words[-1] == "length={length/20}" for words in sections)
    _, _, parameters = model_card()
    section = {words[0]: words[3] for words in subcircuits["feed_section"][1]}
    for name, key, scale in (("c_a", "c", 0.5), ("l_s", "l", 1.0), ("r_s", "r", 1.0), ("c_b", "c", 0.5)):
        found = re.fullmatch(r"\{(?:([0-9.]+)\*)?([0-9.e+-]+)\*length\}", section[name])
        assert found, name
        assert float(found.group(1) or 1) == scale
        assert float(found.group(2)) == float(parameters[key]), name
