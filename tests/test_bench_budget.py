import importlib.util
from pathlib import Path

import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_budget", ROOT / "doc" / "bench_budget.py")
bench_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_budget)


def log(folder, *runs):
    folder.mkdir(parents=True)
    text = "".join(f"Transient analysis time = {cpu}\nTransient timepoints = {points}\n" for points, cpu in runs)
    (folder / "run.log").write_text(text)


def test_each_channel_transient_against_the_elements_nominal_vce_run(tmp_path):
    element, channel = tmp_path / "element", tmp_path / "channel"
    log(element / "vce" / "tt_iref_scale_1.0_temp_85_vdd_2.625", (20000, 50.0))
    log(element / "vce" / "tt_iref_scale_1.15_temp_85_vdd_2.625", (90000, 500.0))
    log(channel / "channel_power" / "tt", (10000, 30.0), (12000, 40.0))
    log(channel / "channel_vce" / "tt_iref_scale_0.85_temp_85_vdd_2.625", (70000, 100.0))
    log(element / "write" / "tt", (30000, 40.0))
    log(channel / "tile_write" / "tt", (15000, 180.0))
    rows = bench_budget.budget_rows(element, channel)
    assert [(row[0], row[2]) for row in rows] == [("channel_power", ""), ("channel_vce", "iref_scale=0.85"),
                                                  ("tile_write", "")]
    assert rows[0][3:5] == (22000, pytest.approx(70.0))
    assert rows[0][8:] == (pytest.approx(1.1), pytest.approx(1.4), 3.0)
    assert rows[1][8] == pytest.approx(3.5)
    assert rows[2][5] == "write"
    assert rows[2][8:] == (pytest.approx(0.5), pytest.approx(4.5), 5.0)


def test_a_log_without_counts_fails(tmp_path):
    element, channel = tmp_path / "element", tmp_path / "channel"
    log(element / "vce" / "tt_iref_scale_1.0_temp_85_vdd_2.625", (20000, 50.0))
    (channel / "channel_power" / "tt").mkdir(parents=True)
    (channel / "channel_power" / "tt" / "run.log").write_text("Transient analysis time = 3\n")
    log(channel / "channel_vce" / "tt_temp_85_vdd_2.625", (1, 1.0))
    with pytest.raises(MeasureError, match="0 time point counts and 1 analysis times"):
        bench_budget.budget_rows(element, channel)


def test_a_corner_that_the_element_did_not_run_fails(tmp_path):
    element, channel = tmp_path / "element", tmp_path / "channel"
    log(element / "vce" / "tt_iref_scale_1.0_temp_85_vdd_2.625", (20000, 50.0))
    log(channel / "channel_power" / "ss_hot", (1, 1.0))
    log(channel / "channel_vce" / "tt_temp_85_vdd_2.625", (1, 1.0))
    with pytest.raises(MeasureError, match="no nominal run at ss_hot"):
        bench_budget.budget_rows(element, channel)
