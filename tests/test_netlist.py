import pytest

from measure import MeasureError
from measure.netlist import leaf_instances

# a two-level netlist: the top instance xdut holds a stage whose npn sits on an inner net
NETLIST = """
.subckt stage in out gnd
xq1 out in e gnd npn13G2 Nx=4 ; comment
xr1 e gnd gnd rsil w=1u l=2u
.ends stage
.subckt element a b gnd
xs1 a mid gnd stage
xs2 mid b gnd stage
xq9 b a 0 0 npn13G2 Nx=1
.ends element
xdut in out 0 element
"""


def test_flattened_paths_and_nets():
    found = {path: nets for path, cell, nets in leaf_instances(NETLIST, ["npn13G2"])}
    assert found == {
        "xdut.xs1.xq1": ["xdut.mid", "in", "xdut.xs1.e", "0"],
        "xdut.xs2.xq1": ["out", "xdut.mid", "xdut.xs2.e", "0"],
        "xdut.xq9": ["out", "in", "0", "0"],
    }


def test_cell_names_are_read_past_parameters():
    cells = [cell for _, cell, _ in leaf_instances(NETLIST, ["rsil"])]
    assert cells == ["rsil", "rsil"]


def test_continuation_lines_join():
    text = ".subckt top a b\nxq1 a\n+ b 0 0 npn13G2 Nx=2\n.ends top\nx1 p q top\n"
    assert leaf_instances(text, ["npn13g2"]) == [("x1.xq1", "npn13g2", ["p", "q", "0", "0"])]


@pytest.mark.parametrize("text", [
    ".subckt a x\nxq1 x x 0 0 npn13G2\n",
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",
    ".subckt a x y\n.ends a\nx1 p a\n",
    ".ends a\n",
])
def test_broken_netlists_fail(text):
    with pytest.raises(MeasureError):
        leaf_instances(text, ["npn13g2"])
