import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.compression import (
    LEVELS_DBM,
    STATES,
    STEP_ENDS_NS,
    available_dbm,
    compression_report,
    one_db_point,
    read_states,
    step_levels,
    transducer_gain_db,
)
from measure.element import CARRIER_HZ as CARRIER
from measure.ngspice_log import transient_seconds
from measure.post import run

NS = 1e-9
# the deck's levels: -40 dBm to 0.3 ns after a 0.1 ns ramp, then 0.2 ns steps with 50 ps ramps
LEVELS = [-40, -30, -27, -24, -21, -18, -15, -12, -9, -6]
GAIN = 4.0


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def envelope(time, levels=LEVELS):
    vertices = [(0.0, 0.0), (0.1 * NS, emf(levels[0])), (0.3 * NS, emf(levels[0]))]
    for index, level in enumerate(levels[1:], 1):
        end = (0.3 + 0.2 * (index - 1)) * NS
        vertices += [(end + 0.05 * NS, emf(level)), (end + 0.2 * NS, emf(level))]
    times, values = zip(*vertices)
    return np.interp(time, times, values)


def tanh_fundamental(drive):
    """Fundamental of tanh(drive sin x) over drive, the limiter's gain against small signal."""
    angle = np.linspace(0, 2 * np.pi, 20001)[:-1]
    return 2 * np.mean(np.tanh(drive * np.sin(angle)) * np.sin(angle)) / drive


# drive of the tanh limiter at which its fundamental has dropped 1 dB
ONE_DB_DRIVE = brentq(lambda drive: 20 * math.log10(tanh_fundamental(drive)) + 1, 0.1, 5)


def limiter(one_db_dbm):
    """Output clip level of a tanh limiter of gain GAIN whose input 1 dB point is one_db_dbm."""
    return GAIN * emf(one_db_dbm) / ONE_DB_DRIVE


def write_record(path, clip=None, levels=LEVELS, stop_ns=2.1):
    time = np.arange(0, stop_ns * NS + 1e-15, 0.1e-12)
    source = envelope(time, levels) * np.sin(2 * math.pi * CARRIER * time)
    if clip is None:
        output = GAIN * source
    else:
        output = clip * np.tanh(GAIN * source / clip)
    # the output lags by a few degrees, as the element's does
    output = np.interp(time - 0.1e-12, time, output)
    np.savetxt(path, np.column_stack([time, source, time, output]))


def write_run(folder, clips, **record):
    for state, clip in zip((0, 3), clips):
        write_record(folder / f"compression_state{state}.txt", clip, **record)
    (folder / "run.log").write_text("Transient analysis time = 30.5\nTransient analysis time = 31.5\n")


def interpolated(one_db_dbm):
    """1 dB point that straight lines between the steps give for the exact limiter."""
    clip = limiter(one_db_dbm)
    drop = [-20 * math.log10(tanh_fundamental(GAIN * emf(level) / clip)) for level in LEVELS]
    drop = [value - drop[0] for value in drop]
    index = next(index for index, value in enumerate(drop) if value >= 1)
    fraction = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return LEVELS[index - 1] + fraction * (LEVELS[index] - LEVELS[index - 1])


def post(folder):
    """What the compression bench's post script prints."""
    cpu_s = transient_seconds(folder / "run.log", runs=len(STATES))
    print("\n".join(compression_report(read_states(folder), cpu_s)))


def run_post(folder, capsys):
    post(folder)
    output = capsys.readouterr().out
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found, output


# known limiter

def test_limiter_on_a_step(tmp_path, capsys):
    write_run(tmp_path, [limiter(-12), None])
    found, output = run_post(tmp_path, capsys)
    assert found["p1db_s0_dbm"] == pytest.approx(-12, abs=0.02)
    assert found["p1db_dbm"] == found["p1db_s0_dbm"]
    assert "p1db_dbm set by state 0" in output


def test_limiter_between_steps(tmp_path, capsys):
    write_run(tmp_path, [None, limiter(-16.5)])
    found, _ = run_post(tmp_path, capsys)
    assert found["p1db_dbm"] == pytest.approx(interpolated(-16.5), abs=0.01)
    # straight lines under the limiter's bending curve read the point 0.19 dB low
    assert -16.75 < found["p1db_dbm"] < -16.5


def test_small_signal_gain_and_rated_compression(tmp_path, capsys):
    # a voltage gain of 4 from the emf into 100 ohm against 50 ohm available is 12.04 + 3.01 dB
    write_run(tmp_path, [limiter(-12), None])
    found, _ = run_post(tmp_path, capsys)
    expected = 20 * math.log10(GAIN) + 10 * math.log10(2)
    assert found["small_signal_gain_s0_db"] == pytest.approx(expected, abs=0.01)
    assert found["small_signal_gain_s3_db"] == pytest.approx(expected, abs=0.01)

    clip = limiter(-12)
    rated = 20 * math.log10(tanh_fundamental(GAIN * emf(-40) / clip) / tanh_fundamental(GAIN * emf(-15) / clip))
    assert found["rated_compression_s0_db"] == pytest.approx(rated, abs=0.01)
    assert found["rated_compression_s3_db"] == pytest.approx(0, abs=0.01)
    assert found["rated_compression_db"] == found["rated_compression_s0_db"]
    assert found["cpu_s"] == 62
    assert found["hold_drift_db"] < 0.01


def test_worse_state_in_either_order(tmp_path, capsys):
    for clips, state in (([limiter(-12), limiter(-16.5)], 3), ([limiter(-16.5), limiter(-12)], 0)):
        write_run(tmp_path, clips)
        found, output = run_post(tmp_path, capsys)
        assert found["p1db_dbm"] == pytest.approx(interpolated(-16.5), abs=0.01)
        assert f"p1db_dbm set by state {state}" in output
        assert f"rated_compression_db set by state {state}" in output


def test_no_compression_gives_the_highest_level(tmp_path, capsys):
    write_run(tmp_path, [None, None])
    found, output = run_post(tmp_path, capsys)
    assert found["p1db_dbm"] == pytest.approx(-6, abs=0.01)
    assert "state 0 lost less than 1 dB up to -6 dBm, so its point is a lower bound" in output
    assert "state 3 lost less than 1 dB" in output


def test_compressed_state_is_no_lower_bound(tmp_path, capsys):
    write_run(tmp_path, [limiter(-12), None])
    _, output = run_post(tmp_path, capsys)
    assert "state 0 lost less" not in output
    assert "state 3 lost less than 1 dB" in output


# broken records

def test_missing_state_fails(tmp_path):
    write_run(tmp_path, [None, None])
    (tmp_path / "compression_state3.txt").unlink()
    with pytest.raises(MeasureError, match="compression_state3.txt"):
        post(tmp_path)


def test_truncated_record_fails(tmp_path):
    write_run(tmp_path, [None, None], stop_ns=1.9)
    with pytest.raises(MeasureError, match="outside the data"):
        post(tmp_path)


def test_stimulus_other_than_the_levels_fails(tmp_path):
    write_run(tmp_path, [None, None], levels=[level + 1 for level in LEVELS])
    with pytest.raises(MeasureError, match="dBm step reads"):
        post(tmp_path)


def test_missing_cpu_time_fails(tmp_path):
    write_run(tmp_path, [None, None])
    (tmp_path / "run.log").write_text("Transient analysis time = 30.5\n")
    with pytest.raises(MeasureError, match="transient analysis times"):
        post(tmp_path)


def test_post_exits_non_zero_on_a_broken_record(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [None, None], stop_ns=1.9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run("compression_post", post)
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert "compression_post" in output.err
    assert " = " not in output.out


# the moved steps

def test_available_power_of_a_known_emf():
    # 35.566 mV peak from 50 ohm is -25 dBm available; twice the emf is 6.02 dB more
    assert available_dbm(0.035566) == pytest.approx(-25.0, abs=0.001)
    assert available_dbm(2 * 0.035566) == pytest.approx(-25.0 + 6.0206, abs=0.001)


def test_transducer_gain_of_a_known_voltage():
    # the emf's own amplitude across 100 ohm, against 50 ohm available: 400 / 200 is 3.01 dB
    assert transducer_gain_db(1.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert transducer_gain_db(2.0, 1.0) == pytest.approx(3.0103 + 6.0206, abs=1e-4)


def test_one_db_point_between_known_steps():
    # drops of 0.5 and 2 dB at -30 and -20 dBm put the point a third of the way, at -26.67 dBm
    point, reached = one_db_point([-40, -30, -20], [10.0, 9.5, 8.0])
    assert reached
    assert point == pytest.approx(-26.667, abs=0.001)


def test_one_db_point_not_reached_is_the_highest_level():
    assert one_db_point([-40, -30, -20], [10.0, 9.8, 9.5]) == (-20, False)


def test_levels_and_step_ends_pair_up():
    assert len(LEVELS_DBM) == len(STEP_ENDS_NS) == len(LEVELS)
    assert LEVELS_DBM == LEVELS
    assert all(later - earlier == pytest.approx(0.2) for earlier, later in zip(STEP_ENDS_NS, STEP_ENDS_NS[1:]))


def test_step_levels_of_a_plain_gain(tmp_path):
    write_run(tmp_path, [None, None])
    time, (emf, output) = read_states(tmp_path)[0]
    steps = step_levels(time, emf, output)
    assert [level for level, _, _ in steps] == pytest.approx(LEVELS, abs=0.01)
    assert all(gain == pytest.approx(20 * math.log10(GAIN) + 10 * math.log10(2), abs=0.01) for _, gain, _ in steps)


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, [None, None])
    path = tmp_path / "compression_state0.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        read_states(tmp_path)
