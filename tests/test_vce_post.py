import pytest

from measure import MeasureError
from measure.vce import CASES, TONE_WINDOWS, case_peaks, checked_hbt_count, read_run

NETLIST = """
xdut a b c element
.subckt element a b c
xq1 a b c 0 npn13g2 nx=4
xq2 a b 0 0 npn13g2 nx=1
xstage a b c stage
.ends
.subckt stage a b c
xq3 c b a 0 npn13g2 nx=1
.ends
"""


def log(count=3, peaks=None, skip=()):
    peaks = {name: 1.2 + 0.01 * index for index, (name, _, _) in enumerate(CASES)} if peaks is None else peaks
    lines = [f"hbt_count = {count}", "vce_max_v = 1.4425", "vce_max_v set by xdut.xq1"]
    for name, value in peaks.items():
        if name not in skip:
            lines += [f"vce_{name}_v = {value}", f"vce_{name}_v set by xdut.xq1"]
    return "\n".join(lines) + "\n"


def test_hbt_count_of_a_known_netlist():
    assert checked_hbt_count(NETLIST, log()) == 3


def test_hbt_count_that_differs_fails():
    with pytest.raises(MeasureError, match="covers 2 HBTs, the netlist has 3"):
        checked_hbt_count(NETLIST, log(count=2))


def test_log_without_the_figure_fails():
    with pytest.raises(MeasureError, match="no vce_max_v"):
        checked_hbt_count(NETLIST, "hbt_count = 3\n")
    with pytest.raises(MeasureError, match="0 hbt_count lines"):
        checked_hbt_count(NETLIST, "vce_max_v = 1.4\n")


def test_case_peaks_known_answer():
    peaks = case_peaks(log())
    assert list(peaks) == [name for name, _, _ in CASES]
    assert peaks["reset"] == pytest.approx(1.2)
    assert peaks[CASES[-1][0]] == pytest.approx(1.2 + 0.01 * (len(CASES) - 1))


def test_missing_case_fails():
    with pytest.raises(MeasureError, match="0 vce_state_2_v lines"):
        case_peaks(log(skip=("state_2",)))


def test_case_without_time_points_fails():
    # the script prints -1 for a window that holds no time point
    peaks = {name: 1.3 for name, _, _ in CASES}
    peaks["enable_low"] = -1
    with pytest.raises(MeasureError, match="enable_low case has no time points"):
        case_peaks(log(peaks=peaks))


def test_every_tone_window_lies_in_its_case():
    assert len(TONE_WINDOWS) == len(CASES)
    for (start, stop), (_, first, last) in zip(TONE_WINDOWS, CASES):
        assert first <= start < stop <= last
    ends = [end for window in TONE_WINDOWS for end in window]
    assert ends == sorted(ends)


def test_read_run_needs_the_log(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    with pytest.raises(MeasureError, match="run.log is missing"):
        read_run(tmp_path)
    (tmp_path / "run.log").write_text(log())
    netlist, text = read_run(tmp_path)
    assert checked_hbt_count(netlist, text) == 3


def test_dc_windows_hold_no_tone_and_the_generated_script_reads_each(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    from measure.vce import DC_WINDOWS

    # the tone gate rises 0.1 ns before a window's start is reached, so a margin of 0.1 ns
    for name, start, stop in DC_WINDOWS:
        assert start < stop
        for first, last in TONE_WINDOWS:
            assert stop + 0.1 <= first or start >= last + 0.1, (name, first, last)

    root = Path(__file__).resolve().parents[1]
    deck = root / "tests" / "cases" / "vce_dc_netlist.sp"
    saves, script = tmp_path / "saves.inc", tmp_path / "script.ngs"
    for extra in ([], ["--dc", "--dc-group", "first=xdut.xq1"]):
        subprocess.run([sys.executable, str(root / "benches/harness/hbt_saves.py"), *extra,
                        "--saves", str(saves), "--script", str(script), str(deck)], check=True)
        text = script.read_text()
        assert ("vce_dc_max_v" in text) == bool(extra)
        assert ("vce_dc_first_v" in text) == bool(extra)
    for name, start, stop in DC_WINDOWS:
        assert f"time ge {start:g}e-9" in text and f"vce_dc_window_empty: {name}" in text


def test_a_dc_group_with_no_device_fails(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, str(root / "benches/harness/hbt_saves.py"), "--dc", "--dc-group",
                             "none=xdut.xnothing", "--saves", str(tmp_path / "s"), "--script", str(tmp_path / "t"),
                             str(root / "tests/cases/vce_dc_netlist.sp")], capture_output=True, text=True)
    assert result.returncode != 0 and "no npn13G2 under xdut.xnothing" in result.stderr
