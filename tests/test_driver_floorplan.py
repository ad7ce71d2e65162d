import pytest

from layout import driver_floorplan as floorplan
from layout.placement import CLEARANCE_UM, PlacementError, footprint_size, subcircuit_defaults
from measure.netlist import read_netlist

HALF = """
.subckt driver_half in out vcc gnd l_in=80p l1=30p lead_in=8.5 lead1=8.5
xl_in vcc lin inductor l={l_in}
l_lead_in in lin {0.5p*lead_in}
c_lead_in in gnd {0.1f*lead_in}
xq1 col1 in 0 gnd npn13g2 nx=2
xl1 vcc ld1 inductor l={l1}
l_lead1 col1 ld1 {0.5p*lead1}
c_lead1 col1 gnd {0.1f*lead1}
.ends driver_half
"""


def test_driver_leads_are_the_floorplans():
    text = read_netlist(floorplan.DRIVER)
    defaults = subcircuit_defaults(text, floorplan.HALF)
    sites, _ = floorplan.lead_report()
    assert sites
    for site in sites:
        assert defaults[site.lead_parameter] == pytest.approx(site.length, abs=0.05), site.inductor


def test_sites_of_a_made_up_half_follow_the_netlist_and_clear_each_other():
    sites = floorplan.floorplan(HALF)
    assert [(site.inductor, site.node) for site in sites] == [("xl_in", "in"), ("xl1", "col1")]
    assert sites[0].outer == pytest.approx(footprint_size(80e-12, 1))
    gap = sites[1].centre - sites[0].centre - (sites[0].outer + sites[1].outer) / 2
    assert gap == pytest.approx(CLEARANCE_UM)
    assert all(site.length == pytest.approx(CLEARANCE_UM + floorplan.TERMINAL_OFFSET_UM) for site in sites)


def test_a_large_inductor_takes_two_turns():
    sites = floorplan.floorplan(HALF.replace("l_in=80p", "l_in=300p"))
    assert sites[0].turns == 2
    assert sites[0].outer <= floorplan.ONE_TURN_MAX_UM or footprint_size(300e-12, 1) > floorplan.ONE_TURN_MAX_UM


@pytest.mark.parametrize("change, message", [
    (("l_lead1 col1 ld1 {0.5p*lead1}", "l_lead1 col1 ld1 4.25p"), "not {0.5p"),
    (("c_lead1 col1 gnd {0.1f*lead1}\n", ""), "no capacitance"),
    (("l_lead_in in lin {0.5p*lead_in}\n", ""), "ends with a lead"),
    (("xl1 vcc ld1 inductor l={l1}", "xl1 vcc ld1 inductor l=30p"), "not a parameter in braces"),
    (("l1=30p ", ""), "no default l1"),
    ((".subckt driver_half", ".subckt other_half"), "no subcircuit driver_half"),
])
def test_a_lead_or_inductor_that_the_floorplan_cannot_read_fails(change, message):
    with pytest.raises(PlacementError, match=message):
        floorplan.floorplan(HALF.replace(*change))
