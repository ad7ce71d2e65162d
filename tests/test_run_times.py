import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_times", ROOT / "doc" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", (start + end) / 2), ("post.log", end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_each_run_spans_its_first_to_its_last_file(tmp_path):
    spec_folder = tmp_path / "spec"
    make_run(spec_folder / "sparams" / "tt", 1000.0, 1003.5)
    make_run(spec_folder / "sparams" / "ss_hot", 2000.0, 2012.0)
    make_run(spec_folder / "sparams" / "tt_sample_1", 3000.0, 3001.0)
    make_run(spec_folder / "sparams" / "tt_sample_2", 3000.0, 3003.0)
    make_run(spec_folder / "vce" / "ff_hot_temp_85_vdd_2.625", 100.0, 700.0)
    times = run_times.bench_times(spec_folder)
    assert times["sparams"]["tt"] == pytest.approx(3.5)
    assert times["sparams"]["ss_hot"] == pytest.approx(12.0)
    assert sorted(times["sparams"]["tt samples"]) == pytest.approx([1.0, 3.0])
    assert times["vce"]["ff_hot"] == pytest.approx(600.0)
    text = run_times.table(times)
    assert "| sparams | 3.5 |  | 12 |  |  | 2.0 (2 runs) |" in text


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError, match="no such folder"):
        run_times.bench_times(tmp_path / "spec")


def test_run_without_a_deck_fails(tmp_path):
    folder = tmp_path / "spec" / "sparams" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("x\n")
    with pytest.raises(run_times.RunTimeError, match="none of"):
        run_times.bench_times(tmp_path / "spec")


def test_runs_at_other_parameters_stand_on_rows_of_their_own(tmp_path):
    spec_folder = tmp_path / "spec"
    make_run(spec_folder / "vce" / "ss_cold_temp_85_vdd_2.625", 0.0, 50.0)
    make_run(spec_folder / "vce" / "ss_cold_iref_scale_0.85_temp_85_vdd_2.625", 0.0, 40.0)
    make_run(spec_folder / "vce" / "ss_cold_iref_scale_1.15_temp_85_vdd_2.625", 0.0, 60.0)
    make_run(spec_folder / "sparams" / "tt_iref_scale_1.15", 0.0, 2.0)
    times = run_times.bench_times(spec_folder)
    assert times["vce"] == {"ss_cold": pytest.approx(50.0)}
    assert times["vce iref_scale=0.85"] == {"ss_cold": pytest.approx(40.0)}
    assert times["vce iref_scale=1.15"] == {"ss_cold": pytest.approx(60.0)}
    assert times["sparams iref_scale=1.15"] == {"tt": pytest.approx(2.0)}
    assert run_times.total_seconds(times) == pytest.approx(152.0)
    assert "| vce iref_scale=0.85 |  | 40 |" in run_times.table(times)


def test_run_name_without_a_corner_fails(tmp_path):
    make_run(tmp_path / "spec" / "vce" / "slow_temp_85", 0.0, 1.0)
    with pytest.raises(run_times.RunTimeError, match="no corner"):
        run_times.bench_times(tmp_path / "spec")
