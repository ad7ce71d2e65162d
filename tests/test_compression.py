import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "element" / "compression_post.py"
SPEC = importlib.util.spec_from_file_location("compression_post", SCRIPT)
compression_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compression_post)

CARRIER = 110e9
NS = 1e-9
# the deck's levels: -40 dBm to 0.6 ns after a 0.3 ns ramp, then 0.3 ns steps with 50 ps ramps
LEVELS = [-40, -30, -27, -24, -21, -18, -15, -12, -9, -6]
GAIN = 4.0


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def envelope(time, levels=LEVELS):
    vertices = [(0.0, 0.0), (0.3 * NS, emf(levels[0])), (0.6 * NS, emf(levels[0]))]
    for index, level in enumerate(levels[1:], 1):
        end = (0.6 + 0.3 * (index - 1)) * NS
        vertices += [(end + 0.05 * NS, emf(level)), (end + 0.3 * NS, emf(level))]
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


def write_record(path, clip=None, levels=LEVELS, stop_ns=3.3):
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


def run_post(folder, capsys):
    compression_post.main(folder)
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
        compression_post.main(tmp_path)


def test_truncated_record_fails(tmp_path):
    write_run(tmp_path, [None, None], stop_ns=3.1)
    with pytest.raises(MeasureError, match="outside the data"):
        compression_post.main(tmp_path)


def test_stimulus_other_than_the_levels_fails(tmp_path):
    write_run(tmp_path, [None, None], levels=[level + 1 for level in LEVELS])
    with pytest.raises(MeasureError, match="dBm step reads"):
        compression_post.main(tmp_path)


def test_missing_cpu_time_fails(tmp_path):
    write_run(tmp_path, [None, None])
    (tmp_path / "run.log").write_text("Transient analysis time = 30.5\n")
    with pytest.raises(MeasureError, match="transient analysis times"):
        compression_post.main(tmp_path)


def test_script_exits_non_zero_on_a_broken_record(tmp_path):
    write_run(tmp_path, [None, None], stop_ns=3.1)
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 1
    assert "compression_post" in result.stderr
    assert " = " not in result.stdout
