import pytest

from measure import MeasureError
from measure.bias import (CONDUCTING_A, STAGES, largest_shift, sag_figures, smallest_conducting_vce,
                          stage_readings, stage_shifts)

NETLIST = """
xdut a b c element
.subckt element a b c
xbias a b c element_bias
xq_stage a b c 0 npn13g2 nx=4
.ends
.subckt element_bias a b c
xref a b c bias
.ends
.subckt bias a b c
xq_master a b c 0 npn13g2 nx=1
xq_helper a b c 0 npn13g2 nx=8
xq_share a b c 0 npn13g2 nx=8
.ends
"""


def log(nominal=None, sag=None, hbts=None, die=2.30, scale=1.15, skip=()):
    nominal = nominal or {stage: 0.1 for stage in STAGES}
    sag = sag or {stage: 0.115 for stage in STAGES}
    hbts = hbts or {"xq_master": (0.83, 1.1e-3), "xq_helper": (1.08, 1.1e-3), "xq_share": (0.2, 2e-12)}
    lines = []
    for run, values in (("nominal", nominal), ("sag", sag)):
        lines += [f"stage {run} {stage} = {value}" for stage, value in values.items() if (run, stage) not in skip]
    lines += [f"bias_hbt {name} vce = {vce} ic = {current}" for name, (vce, current) in hbts.items()]
    lines += [f"vcc_die_sag_v = {die}", f"iref_scale_sag = {scale}", "iref_headroom_sag_v = 1.145"]
    return "\n".join(lines) + "\n"


def test_stages_that_follow_the_reference_exactly_read_no_shift():
    figures = sag_figures(NETLIST, log())
    assert figures["stage_shift_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["iref_headroom_sag_v"] == pytest.approx(1.145)


def test_known_shift_and_the_stage_that_sets_it():
    sag = {stage: 0.115 for stage in STAGES}
    sag["diff_tail"] = 0.115 * 0.96
    sag["ce_i"] = 0.115 * 1.02
    figures = sag_figures(NETLIST, log(sag=sag))
    assert figures["stage_shift_max_pct"] == pytest.approx(4.0)
    assert figures["stage_shift_stage"] == "diff_tail"
    assert figures["shifts"]["ce_i"] == pytest.approx(2.0)


def test_a_stage_that_does_not_follow_the_reference_shifts_by_its_fifteen_percent():
    # the same current in both runs is 13 % under a 15 % higher reference, not zero
    figures = sag_figures(NETLIST, log(sag={stage: 0.1 for stage in STAGES}))
    assert figures["stage_shift_max_pct"] == pytest.approx(100 * (1 / 1.15 - 1) * -1)


def test_largest_shift_in_either_order():
    assert largest_shift({"ce_i": -3.0, "diff_tail": 2.0}) == (3.0, "ce_i")
    assert largest_shift({"diff_tail": 2.0, "ce_i": -3.0}) == (3.0, "ce_i")
    assert largest_shift({"ce_i": 2.0, "diff_tail": -3.0}) == (3.0, "diff_tail")


def test_collapsed_stage_reads_as_a_large_shift():
    sag = {stage: 0.115 for stage in STAGES}
    sag["gilbert_sink_a"] = 0.001
    shifts = stage_shifts({stage: 0.1 for stage in STAGES}, sag, 1.15)
    assert largest_shift(shifts) == (pytest.approx(99.13, abs=0.01), "gilbert_sink_a")


def test_stage_off_at_the_nominal_supply_fails():
    nominal = {stage: 0.1 for stage in STAGES}
    nominal["ce_q"] = 0.0
    with pytest.raises(MeasureError, match="ce_q"):
        stage_shifts(nominal, {stage: 0.1 for stage in STAGES}, 1.15)


def test_missing_or_garbled_stage_reading_fails():
    with pytest.raises(MeasureError, match="no sag reading of switch_sel"):
        stage_readings(log(skip={("sag", "switch_sel")}))
    with pytest.raises(MeasureError, match="not a number"):
        stage_readings(log().replace("stage sag ce_i = 0.115", "stage sag ce_i = nan"))
    with pytest.raises(MeasureError, match="twice"):
        stage_readings(log() + "stage sag ce_i = 0.115\n")


def test_smallest_conducting_vce_skips_off_devices_in_either_order():
    devices = ["xdut.xbias.xref.xq_master", "xdut.xbias.xref.xq_helper", "xdut.xbias.xref.xq_share"]
    readings = {"xq_master": (0.83, 1e-3), "xq_helper": (0.75, 1e-3), "xq_share": (0.2, CONDUCTING_A / 10)}
    assert smallest_conducting_vce(devices, readings) == (0.75, "xq_helper")
    readings = {"xq_master": (0.75, 1e-3), "xq_helper": (0.83, 1e-3), "xq_share": (0.2, CONDUCTING_A / 10)}
    assert smallest_conducting_vce(list(reversed(devices)), readings) == (0.75, "xq_master")


def test_bias_device_without_a_reading_fails():
    hbts = {"xq_master": (0.83, 1.1e-3), "xq_helper": (1.08, 1.1e-3)}
    with pytest.raises(MeasureError, match="no vce of xq_share"):
        sag_figures(NETLIST, log(hbts=hbts))
    hbts = {"xq_master": (0.83, 1.1e-3), "xq_helper": (1.08, 1.1e-3), "xq_share": (0.2, 0), "xq_extra": (1, 1)}
    with pytest.raises(MeasureError, match="xq_extra"):
        sag_figures(NETLIST, log(hbts=hbts))


def test_sag_run_off_its_die_voltage_fails():
    with pytest.raises(MeasureError, match="2.3100 V"):
        sag_figures(NETLIST, log(die=2.31))


def test_missing_headroom_fails():
    with pytest.raises(MeasureError, match="0 iref_headroom_sag_v lines"):
        sag_figures(NETLIST, log().replace("iref_headroom_sag_v = 1.145\n", ""))
