import numpy as np
import pytest

from measure import MeasureError
from measure.bias import (CONDUCTING_A, STAGE_NODES, STAGES, columns, largest_shift, sag_figures,
                          smallest_conducting_vce, stage_shifts, window_means)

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
xq_master a b m 0 npn13g2 nx=1
xq_helper hc b a 0 npn13g2 nx=8
xq_share a b 0 0 npn13g2 nx=8
.ends
"""
DEVICES = {"xq_master": ("v(a)", "v(xdut.xbias.xref.m)"), "xq_helper": ("v(xdut.xbias.xref.hc)", "v(a)"),
           "xq_share": ("v(a)", "0")}


def values(stage_volts, vcc=2.3, pin=1.2, vce=None, current=None):
    """Window values of every column, with each stage's upper node at its volts and the lower at 1 V."""
    vce = vce or {"xq_master": 0.83, "xq_helper": 1.08, "xq_share": 0.2}
    current = current or {"xq_master": 1.1e-3, "xq_helper": 1.1e-3, "xq_share": 2e-12}
    result = {"v(vcc)": vcc, "v(iref)": pin, "v(a)": 1.2}
    for stage, (plus, minus) in STAGE_NODES.items():
        result[f"v({plus})"] = stage_volts[stage] + (1.0 if minus else 0.0)
        if minus:
            result[f"v({minus})"] = 1.0
    result["v(xdut.xbias.xref.m)"] = 1.2 - vce["xq_master"]
    result["v(xdut.xbias.xref.hc)"] = 1.2 + vce["xq_helper"]
    for name in DEVICES:
        result[f"@q.xdut.xbias.xref.{name}.qnpn13g2[ic]"] = current[name]
    return result


def write_run(path, table, vectors, points=41):
    time = np.linspace(0, 40e-9, points)
    lines = []
    for instant in time:
        fields = []
        for vector in vectors:
            fields += [f"{instant:.17e}", f"{table[vector]:.12e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def log(vectors, runs=2):
    return "".join(f"bias_sag_columns = {' '.join(vectors)}\n" for _ in range(runs))


def figures(tmp_path, nominal, sag, vectors=None, log_text=None):
    vectors = vectors or columns(NETLIST)
    write_run(tmp_path / "nominal.txt", nominal, vectors)
    write_run(tmp_path / "sag.txt", sag, vectors)
    return sag_figures(NETLIST, log_text if log_text is not None else log(vectors),
                       tmp_path / "nominal.txt", tmp_path / "sag.txt")


def test_columns_hold_the_supply_the_stages_and_every_bias_device():
    vectors = columns(NETLIST)
    assert vectors[:2] == ["v(vcc)", "v(iref)"]
    for plus, minus in STAGE_NODES.values():
        assert f"v({plus})" in vectors
    for name in DEVICES:
        assert f"@q.xdut.xbias.xref.{name}.qnpn13g2[ic]" in vectors
    assert "@q.xdut.xq_stage.qnpn13g2[ic]" not in vectors
    assert len(vectors) == len(set(vectors))


def test_window_mean_of_a_ramp(tmp_path):
    time = np.linspace(0, 40e-9, 161)
    path = tmp_path / "ramp.txt"
    path.write_text("".join(f"{t:.17e} {t * 1e9:.12e}\n" for t in time))
    assert window_means(path, ["v(x)"])["v(x)"] == pytest.approx(39.0)


def test_run_that_stops_early_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(f"{t:.17e} 1.0\n" for t in np.linspace(0, 30e-9, 31)))
    with pytest.raises(MeasureError, match="not 3.8e-08 to 4e-08 s"):
        window_means(path, ["v(x)"])


def test_stages_that_follow_the_reference_exactly_read_no_shift(tmp_path):
    nominal = values({stage: 0.1 for stage in STAGES}, vcc=2.5)
    sag = values({stage: 0.115 for stage in STAGES}, vcc=2.3, pin=1.155)
    result = figures(tmp_path, nominal, sag)
    assert result["stage_shift_max_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["iref_headroom_sag_v"] == pytest.approx(1.145)
    assert result["bias_vce_min_v"] == pytest.approx(0.83)
    assert result["bias_vce_device"] == "xq_master"


def test_known_shift_and_the_stage_that_sets_it(tmp_path):
    volts = {stage: 0.115 for stage in STAGES}
    volts["diff_tail"] = 0.115 * 0.96
    volts["sel_q"] = 0.115 * 1.02
    result = figures(tmp_path, values({stage: 0.1 for stage in STAGES}), values(volts))
    assert result["stage_shift_max_pct"] == pytest.approx(4.0, rel=1e-6)
    assert result["stage_shift_stage"] == "diff_tail"
    assert result["shifts"]["sel_q"] == pytest.approx(2.0, rel=1e-6)


def test_a_stage_that_does_not_follow_the_reference_shifts_by_its_fifteen_percent():
    shifts = stage_shifts({stage: 0.1 for stage in STAGES}, {stage: 0.1 for stage in STAGES}, 1.15)
    assert largest_shift(shifts)[0] == pytest.approx(100 * (1 - 1 / 1.15))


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


def test_smallest_conducting_vce_skips_off_devices_in_either_order():
    devices = [(name, collector, emitter, f"i({name})") for name, (collector, emitter) in DEVICES.items()]
    means = {"v(a)": 1.2, "v(xdut.xbias.xref.m)": 0.45, "v(xdut.xbias.xref.hc)": 2.0,
             "i(xq_master)": 1e-3, "i(xq_helper)": 1e-3, "i(xq_share)": CONDUCTING_A / 10}
    assert smallest_conducting_vce(devices, means) == (pytest.approx(0.75), "xq_master")
    means["v(xdut.xbias.xref.m)"], means["v(xdut.xbias.xref.hc)"] = 0.37, 1.95
    assert smallest_conducting_vce(list(reversed(devices)), means) == (pytest.approx(0.75), "xq_helper")


def test_sag_run_off_its_die_voltage_fails(tmp_path):
    nominal = values({stage: 0.1 for stage in STAGES})
    with pytest.raises(MeasureError, match="2.3100 V"):
        figures(tmp_path, nominal, values({stage: 0.115 for stage in STAGES}, vcc=2.31))


def test_columns_that_differ_from_the_netlist_fail(tmp_path):
    vectors = columns(NETLIST)
    table = values({stage: 0.1 for stage in STAGES})
    with pytest.raises(MeasureError, match="missing"):
        figures(tmp_path, table, table, log_text=log(vectors[:-1]))
    with pytest.raises(MeasureError, match="1 bias_sag_columns lines"):
        figures(tmp_path, table, table, log_text=log(vectors, runs=1))


def test_missing_or_garbled_file_fails(tmp_path):
    vectors = columns(NETLIST)
    table = values({stage: 0.1 for stage in STAGES})
    write_run(tmp_path / "nominal.txt", table, vectors)
    with pytest.raises(MeasureError, match="not found"):
        sag_figures(NETLIST, log(vectors), tmp_path / "nominal.txt", tmp_path / "sag.txt")
    (tmp_path / "sag.txt").write_text((tmp_path / "nominal.txt").read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="non-numeric"):
        sag_figures(NETLIST, log(vectors), tmp_path / "nominal.txt", tmp_path / "sag.txt")


CHANNEL_NETLIST = """
xdut a b c channel
.subckt channel a b c
xelement a b c element
xdriver a b c driver
.ends
.subckt element a b c
xbias a b c element_bias
xq_stage a b c 0 npn13g2 nx=4
.ends
.subckt element_bias a b c
xref a b c bias
.ends
.subckt bias a b c
xq_master a b m 0 npn13g2 nx=1
.ends
.subckt driver a b c
xbias a b c driver_bias
xq1 a b 0 0 npn13g2 nx=4
xq2 c a b 0 npn13g2 nx=4
.ends
.subckt driver_bias a b c
xq_ref a b r 0 npn13g2 nx=1
.ends
"""


def test_channel_columns_read_the_element_under_its_instance_and_each_driver_device_by_its_current():
    from measure.bias import CHANNEL
    vectors = columns(CHANNEL_NETLIST, CHANNEL)
    assert vectors[:3] == ["v(vcc)", "v(iref)", "v(iref_drv)"]
    assert "v(xdut.xelement.xdiff_stage.xdiff.tail)" in vectors
    assert "@q.xdut.xdriver.xq1.qnpn13g2[ic]" in vectors
    assert "@q.xdut.xdriver.xq2.qnpn13g2[ic]" in vectors
    # bias devices of both cells, and no signal device of the element by its current
    assert "@q.xdut.xelement.xbias.xref.xq_master.qnpn13g2[ic]" in vectors
    assert "@q.xdut.xdriver.xbias.xq_ref.qnpn13g2[ic]" in vectors
    assert "@q.xdut.xelement.xq_stage.qnpn13g2[ic]" not in vectors
    assert len(vectors) == len(set(vectors))


def test_channel_without_a_driver_bias_cell_fails():
    from measure.bias import CHANNEL
    with pytest.raises(MeasureError, match="xdriver.xbias"):
        columns(CHANNEL_NETLIST.replace("xbias a b c driver_bias", "xother a b c driver_bias"), CHANNEL)
