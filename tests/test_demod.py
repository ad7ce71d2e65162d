from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, compression, sparams, write
from measure.demod import crossing_time, relative_phase, tone_phase, tone_phasor
from measure.element import CARRIER_HZ as CARRIER
from measure.element import STATE_STEP_DEG, STATES
from measure.files import read_real_wrdata

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / CARRIER
JUMP = 200e-12


def jumping_tone(seed=7):
    """110 GHz tone at 30 deg that jumps to 120 deg at 200 ps, on uneven time points."""
    steps = np.random.default_rng(seed).uniform(0.05e-12, 0.5e-12, 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 400e-12]
    phase = np.radians(np.where(time < JUMP, 30.0, 120.0))
    return time, 0.2 * np.cos(2 * np.pi * CARRIER * time + phase)


def test_one_carrier_and_four_states():
    assert CARRIER == 110e9
    assert STATES == (0, 1, 2, 3)
    assert STATE_STEP_DEG == 90.0
    assert sparams.CENTRE_HZ == CARRIER
    assert sparams.STATE_STEP_DEG == write.STATE_STEP_DEG == STATE_STEP_DEG
    assert set(compression.STATES) <= set(STATES)


def test_phase_before_and_after_a_jump():
    time, value = jumping_tone()
    assert tone_phase(time, value, CARRIER, JUMP - 5 * PERIOD) == pytest.approx(30, abs=0.5)
    assert tone_phase(time, value, CARRIER, JUMP + 3 * PERIOD) == pytest.approx(120, abs=0.5)


def test_amplitude_is_the_peak():
    time, value = jumping_tone()
    assert abs(tone_phasor(time, value, CARRIER, 20e-12, periods=4)) == pytest.approx(0.2, rel=0.01)


def test_step_against_a_reference():
    time, value = jumping_tone()
    reference = 0.05 * np.cos(2 * np.pi * CARRIER * time + np.radians(30))
    assert relative_phase(time, value, reference, CARRIER, JUMP - 4 * PERIOD) == pytest.approx(0, abs=0.5)
    assert relative_phase(time, value, reference, CARRIER, JUMP + 2 * PERIOD) == pytest.approx(90, abs=0.5)
    assert relative_phase(time, reference, value, CARRIER, JUMP + 2 * PERIOD) == pytest.approx(-90, abs=0.5)


def test_relative_phase_wraps():
    time, value = jumping_tone()
    reference = np.cos(2 * np.pi * CARRIER * time - np.radians(100))
    # 120 - (-100) = 220 deg, which wraps to -140
    assert relative_phase(time, value, reference, CARRIER, JUMP + 2 * PERIOD) == pytest.approx(-140, abs=0.5)


def test_rc_low_pass_lags_45_degrees():
    # ngspice transient of r = 50 ohm and c = 28.937 fF, so omega r c = 1 at 110 GHz;
    # the sine source itself reads -90 deg against cos
    time, (source, output) = read_real_wrdata(CASES / "rc_tone" / "rc_tone.txt", vectors=2)
    assert tone_phase(time, source, CARRIER, 60e-12) == pytest.approx(-90, abs=0.5)
    assert relative_phase(time, output, source, CARRIER, 60e-12) == pytest.approx(-45, abs=0.5)
    assert abs(tone_phasor(time, output, CARRIER, 60e-12)) == pytest.approx(0.1 / np.sqrt(2), rel=0.01)


@pytest.mark.parametrize("start", [-1e-12, 400e-12 - 1.5 * PERIOD, 500e-12])
def test_window_outside_the_data_fails(start):
    time, value = jumping_tone()
    with pytest.raises(MeasureError, match="outside"):
        tone_phase(time, value, CARRIER, start)


@pytest.mark.parametrize("periods", [0, 1.5])
def test_periods_must_be_whole(periods):
    time, value = jumping_tone()
    with pytest.raises(MeasureError, match="whole"):
        tone_phase(time, value, CARRIER, 20e-12, periods=periods)


def test_coarse_grid_refused():
    time, value = jumping_tone()
    with pytest.raises(MeasureError, match="64"):
        tone_phase(time, value, CARRIER, 20e-12, points_per_period=32)


def test_no_tone_fails():
    time, _ = jumping_tone()
    with pytest.raises(MeasureError, match="no tone"):
        relative_phase(time, np.zeros_like(time), np.zeros_like(time), CARRIER, 20e-12)


# crossings

def test_crossings_of_the_rc_step():
    # 1 ns time constant, input ramps 0 to 1 V over 1 ps from 1 ns and back from 6.001 ns
    time, (source, output) = read_real_wrdata(CASES / "rc_step" / "rc_step.txt", vectors=2)
    assert crossing_time(time, source, 0.5, "rising", 0) == pytest.approx(1.0005e-9, abs=0.1e-12)
    assert crossing_time(time, source, 0.5, "falling", 0) == pytest.approx(6.0015e-9, abs=0.1e-12)

    # 50% of the output after the ramp midpoint: ln 2 ns later rising, and
    # ln(2 (1 - exp(-5))) ns after the fall
    rising = 1.0005e-9 + np.log(2) * 1e-9
    falling = 6.0015e-9 + np.log(2 * (1 - np.exp(-5))) * 1e-9
    assert crossing_time(time, output, 0.5, "rising", 0) == pytest.approx(rising, abs=3e-12)
    assert crossing_time(time, output, 0.5, "falling", 0) == pytest.approx(falling, abs=3e-12)


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 10001)
    value = np.sin(2 * np.pi * 1e9 * time)
    assert crossing_time(time, value, 0.0, "rising", 2.2e-9) == pytest.approx(3e-9, abs=1e-15)
    assert crossing_time(time, value, 0.0, "falling", 2.2e-9) == pytest.approx(2.5e-9, abs=1e-15)
    # a start between samples still sees the crossing just after it
    assert crossing_time(time, value, 0.5, "rising", 3.0e-9 + 0.3e-12) == pytest.approx(
        3e-9 + np.arcsin(0.5) / (2 * np.pi * 1e9), abs=0.2e-12
    )


def test_linear_interpolation_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 4.0, 0.0, 4.0])
    assert crossing_time(time, value, 1.0, "rising", 0.0) == pytest.approx(0.25)
    assert crossing_time(time, value, 1.0, "falling", 0.0) == pytest.approx(1.75)
    assert crossing_time(time, value, 1.0, "rising", 0.5) == pytest.approx(2.25)
    assert crossing_time(time, value, 3.0, "falling", 1.2) == pytest.approx(1.25)


TRIANGLE = [0.0, 4.0, 0.0, 4.0]


@pytest.mark.parametrize(
    "value, level, direction, after",
    [
        (TRIANGLE, 5.0, "rising", 0.0),
        ([0.0, 4.0, 0.0, 0.5], 1.0, "falling", 2.0),
        (TRIANGLE, 1.0, "up", 0.0),
        (TRIANGLE, 1.0, "rising", 3.0),
        (TRIANGLE, 1.0, "rising", -1.0),
    ],
    ids=["never-reached", "none-after", "bad-direction", "at-end", "before-start"],
)
def test_crossing_failures(value, level, direction, after):
    with pytest.raises(MeasureError):
        crossing_time([0.0, 1.0, 2.0, 3.0], value, level, direction, after)
