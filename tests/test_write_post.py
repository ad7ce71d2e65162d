import math

import numpy as np
import pytest

from measure import MeasureError
from measure.element import CARRIER_HZ as CARRIER
from measure.ngspice_log import transient_seconds
from measure.write import (
    LOADS,
    TONE_FALL,
    TONE_HOLD,
    TONE_LEAD,
    TONE_RISE,
    driver_delay,
    read_times,
    read_wave,
    step_check_report,
    step_read_times,
    tone_windows,
    write_report,
    write_tone_windows,
)

NS = 1e-9
# clock edges with the state each loads, as the write bench drives them
SEQUENCE = [(45, 0), (85, 1), (105, 3), (125, 0), (145, 2), (165, None)]


def gate_of(time, windows):
    """The tone gate of tone.py: zero outside the windows, linear rise and fall at their ends."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + TONE_RISE, 1.0), (stop - TONE_FALL, 1.0), (stop, 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def synthetic_run(folder, delay_ns=0.4, steps=(0.0, 90.0, 180.0, 270.0), missed=(), windows=None):
    """A write bench's output with known state phases, switching delay_ns after each clock edge.

    The element ignores the loads at the clock edges in missed. The tone is
    gated as the write bench gates it, and the time points are fine where
    it is on and across the clock edges and switching, as ngspice places them.
    """
    windows = write_tone_windows() if windows is None else windows
    coarse = np.arange(0, 169e-9, 50e-12)
    fine = [np.arange(start, stop, 0.25e-12) for start, stop in windows]
    edges = [np.arange((edge - 0.2) * NS, (edge + 2.2) * NS, 1e-12) for edge, _ in SEQUENCE]
    time = np.unique(np.concatenate([coarse] + fine + edges))

    state = np.zeros_like(time)
    for edge, loaded in SEQUENCE:
        if loaded is not None and edge not in missed:
            state[time >= (edge + delay_ns) * NS] = loaded
    phase = np.radians(np.choose(state.astype(int), steps) + 30.0)

    gate = gate_of(time, windows)
    tone = 0.035 * gate * np.cos(2 * math.pi * CARRIER * time)
    output = 0.2 * gate * np.cos(2 * math.pi * CARRIER * time + phase)

    clock = 1.2 * (((time - 5 * NS) % (20 * NS)) < 10 * NS) * (time >= 5 * NS)
    select = np.where(state.astype(int) % 2 == 1, 0.3, -0.3)
    invert = np.where(state.astype(int) >= 2, 0.3, -0.3)

    columns = []
    for trace in (tone, output, clock, select, invert):
        columns += [time, trace]
    np.savetxt(folder / "write_wave.txt", np.column_stack(columns))
    (folder / "run.log").write_text("Transient analysis time = 12.5\n")


def post(folder):
    """What the write bench's post script prints."""
    time, traces = read_wave(folder)
    print("\n".join(write_report(time, traces, transient_seconds(folder / "run.log"))))


def figures(folder, capsys):
    post(folder)
    output = capsys.readouterr().out
    found = {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines()) if value}
    return found, output


def test_known_states_are_all_reached(tmp_path, capsys):
    synthetic_run(tmp_path)
    found, _ = figures(tmp_path, capsys)
    assert found["states_ok"] == 4
    assert found["settle_error_deg"] < 0.5
    assert found["foreign_change_deg"] < 0.5
    assert found["state_1_step_deg"] == pytest.approx(90.0, abs=0.5)
    assert found["state_3_step_deg"] == pytest.approx(-90.0, abs=0.5)
    assert found["driver_delay_ns"] == pytest.approx(0.4, abs=0.02)
    assert found["cpu_s"] == 12.5


def test_swapped_sign_of_the_quadrature_step_is_caught(tmp_path, capsys):
    synthetic_run(tmp_path, steps=(0.0, -90.0, 180.0, 90.0))
    found, _ = figures(tmp_path, capsys)
    assert found["states_ok"] == 2


def test_late_register_moves_the_settling_error(tmp_path, capsys):
    synthetic_run(tmp_path, delay_ns=1.5)
    found, _ = figures(tmp_path, capsys)
    assert found["settle_error_deg"] > 80


def test_load_that_never_happens_reads_the_whole_step(tmp_path, capsys):
    # the state-3 load is lost, so the element stays in state 1, 180 deg from where it should be
    synthetic_run(tmp_path, missed=(105,))
    found, output = figures(tmp_path, capsys)
    assert found["settle_error_deg"] == pytest.approx(180.0, abs=0.5)
    assert "settle_error_deg set by the load at 105 ns" in output
    assert "the load at 105 ns settled off its expected step" in output


def test_lost_quadrature_load_reads_90_degrees(tmp_path, capsys):
    # the state-1 load is lost, so state 0 stays 90 deg short of state 1; state 0 itself is
    # read before that load and is not spoiled by it
    synthetic_run(tmp_path, missed=(85,))
    found, _ = figures(tmp_path, capsys)
    assert found["settle_error_deg"] == pytest.approx(90.0, abs=0.5)


def test_missing_cpu_time_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "run.log").write_text("no time here\n")
    with pytest.raises(MeasureError):
        post(tmp_path)


def test_tone_missing_at_a_read_fails(tmp_path):
    # without the window of the foreign write's settled read there is nothing to read at 168 ns
    windows = [window for window in write_tone_windows() if not window[0] < 168 * NS < window[1]]
    synthetic_run(tmp_path, windows=windows)
    with pytest.raises(MeasureError, match="outside the data|no tone"):
        post(tmp_path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        read_wave(tmp_path)


# tone windows

def test_reads_of_the_write_bench():
    assert [round(read / NS, 6) for read in read_times()] == [84, 86, 88, 106, 108, 126, 128, 146, 148, 164, 166, 168]
    assert LOADS == SEQUENCE


def test_every_read_is_inside_a_settled_window():
    windows = write_tone_windows()
    for read in read_times():
        assert any(start + TONE_RISE + TONE_LEAD <= read + 1e-15 and read + TONE_HOLD <= stop - TONE_FALL + 1e-15
                   for start, stop in windows)
    # the clock crosses 25 ps after the edge, and two periods are read from there
    assert TONE_HOLD >= 25e-12 + 2 / CARRIER


def flat(windows):
    return [end / NS for window in windows for end in window]


def test_windows_known_answer():
    # 0.2 ns of rise and lead before each read, 0.08 ns of hold and fall after it
    assert flat(tone_windows([1 * NS, 2 * NS])) == pytest.approx([0.8, 1.08, 1.8, 2.08])
    windows = write_tone_windows()
    assert len(windows) == 12
    assert sum(stop - start for start, stop in windows) == pytest.approx(12 * 0.28 * NS)
    assert flat(windows)[:2] == pytest.approx([83.8, 84.08])


def test_close_reads_share_a_window():
    assert flat(tone_windows([1.2 * NS, 1 * NS])) == pytest.approx([0.8, 1.28])


@pytest.mark.parametrize("reads, message", [([0.2 * NS], "at or before 0"), ([], "no reads")])
def test_bad_windows_fail(reads, message):
    with pytest.raises(MeasureError, match=message):
        tone_windows(reads)


# clock to driver

def test_driver_delay_of_a_known_ramp():
    time = np.linspace(0, 2 * NS, 2001)
    difference = np.clip((time - 1.3 * NS) / (0.2 * NS), -1, 1) * 0.3
    assert driver_delay(time, difference, 1.0 * NS, -0.3, 0.3) == pytest.approx(0.3 * NS, abs=1e-13)
    assert driver_delay(time, -difference, 1.0 * NS, 0.3, -0.3) == pytest.approx(0.3 * NS, abs=1e-13)
    assert driver_delay(time, difference, 1.0 * NS, 0.3, 0.3) is None


# step check

def step_record(phases, switches):
    """Tone and output whose phase takes each value in phases from each time in switches."""
    windows = tone_windows(step_read_times())
    time = np.unique(np.concatenate([np.arange(0, windows[-1][1], 50e-12)]
                                    + [np.arange(start, stop, 0.25e-12) for start, stop in windows]))
    phase = np.full_like(time, phases[0])
    for value, at in zip(phases[1:], switches):
        phase[time >= at] = value
    gate = gate_of(time, windows)
    tone = 0.035 * gate * np.sin(2 * math.pi * CARRIER * time)
    output = 0.2 * gate * np.sin(2 * math.pi * CARRIER * time + np.radians(phase))
    return time, (tone, output)


def test_step_check_known_answer():
    # the free run's state step is 0.5 deg over the fixed run's, its settling 0.1 deg over
    before, early, late = step_read_times()
    assert [before / NS, early / NS, late / NS] == pytest.approx([0.25, 1.35, 3.35])
    switches = (early - 0.5 * NS, late - 0.5 * NS)
    fixed = step_record([10.0, 100.0, 100.2], switches)
    free = step_record([10.5, 101.0, 101.3], switches)
    lines = step_check_report(free, fixed, 40.0)
    found = {name: float(value) for name, _, value in (line.partition(" = ") for line in lines) if value}
    assert found["step_check_deg"] == pytest.approx(0.5, abs=0.01)
    assert found["absolute_offset_deg"] == pytest.approx(1.1, abs=0.01)
    assert "step_check_deg set by the state step" in lines

    # the other way round, the settling sets it
    free = step_record([10.0, 100.1, 100.9], switches)
    lines = step_check_report(free, fixed, 40.0)
    assert "step_check_deg = 0.6" in lines
    assert "step_check_deg set by the settling" in lines


def test_step_check_without_tone_fails():
    time, (tone, output) = step_record([0.0, 90.0, 90.0], (1 * NS, 3 * NS))
    with pytest.raises(MeasureError, match="no tone"):
        step_check_report((time, (tone, output)), (time, (np.zeros_like(tone), output)), 40.0)
