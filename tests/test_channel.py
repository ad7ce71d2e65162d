import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import MeasureError
from measure.channel import (
    LEVELS_DBM,
    STEP_ENDS_NS,
    cm_rejection,
    element_gains,
    function_figure,
    output_one_db_point,
    power_report,
    rated_phase_errors,
    reflection_change,
)
from measure.element import CARRIER_HZ as CARRIER
from measure.ngspice_log import transient_points

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def envelope(time):
    vertices = [(0.0, 0.0), (0.1 * NS, emf(LEVELS_DBM[0])), (STEP_ENDS_NS[0] * NS, emf(LEVELS_DBM[0]))]
    for level, start, end in zip(LEVELS_DBM[1:], STEP_ENDS_NS[:-1], STEP_ENDS_NS[1:]):
        vertices += [((start + 0.05) * NS, emf(level)), (end * NS, emf(level))]
    times, values = zip(*vertices)
    return np.interp(time, times, values)


def record(gain_db, phase_deg, clip=None):
    """A channel of gain_db into 100 ohm with a hard output clip (peak differential volts)."""
    time = np.arange(0, STEP_ENDS_NS[-1] * NS + 1e-15, 0.1e-12)
    source = envelope(time) * np.sin(2 * math.pi * CARRIER * time)
    # transducer gain g into 100 ohm from a 50 ohm source: vd = emf sqrt(g / 2)
    scale = math.sqrt(10 ** (gain_db / 10) / 2)
    output = scale * envelope(time) * np.sin(2 * math.pi * CARRIER * time + math.radians(phase_deg))
    if clip is not None:
        output = np.clip(output, -clip, clip)
    return time, (source, output)


def figures(lines):
    return {name: float(value) for name, value in
            (re.match(r"^(\S+) = (\S+)$", line).groups() for line in lines if re.match(r"^\S+ = \S+$", line))}


def test_deck_drives_the_levels_that_the_measurement_reads():
    deck = (ROOT / "benches/channel/channel_power.sp").read_text()
    text = deck[deck.index("vlevel"):deck.index("btone")]
    found = re.findall(r"([0-9.]+)n \{emf\((-?\d+)\)\}", text)
    ends = {}
    for time, level in found:
        ends[int(level)] = float(time)
    assert list(ends) == LEVELS_DBM
    assert list(ends.values()) == pytest.approx(STEP_ENDS_NS)


def test_linear_channel_reads_its_gain_and_each_state_on_its_step():
    records = {state: record(30.0, 90.0 * state + 10.0) for state in range(4)}
    result = figures(power_report(records, {state: 30.0 for state in range(4)}))
    assert result["pout_rated_dbm"] == pytest.approx(15.0, abs=0.05)
    assert result["psat_dbm"] == pytest.approx(24.0, abs=0.05)
    assert result["phase_rms_rated_deg"] == pytest.approx(0.0, abs=0.2)
    assert result["rated_function_deg"] == pytest.approx(0.0, abs=0.2)
    assert result["hold_drift_db"] < 0.05


def test_clipped_output_reads_its_saturated_power_and_state_errors():
    clip = 0.6
    records = {state: record(40.0, 90.0 * state + 5.0 * (state == 2), clip=clip) for state in range(4)}
    result = figures(power_report(records, {state: 40.0 for state in range(4)}))
    # a hard clip far into saturation gives a square wave, whose fundamental is 4/pi of the clip
    square = 10 * math.log10((4 / math.pi * clip) ** 2 / 200 / 1e-3)
    assert result["psat_dbm"] == pytest.approx(square, abs=0.1)
    assert result["phase_error_rated_s2_deg"] == pytest.approx(5.0, abs=0.2)
    assert result["phase_rms_rated_deg"] == pytest.approx(2.5, abs=0.1)


def test_one_db_point_interpolates_and_bounds_either_end():
    levels = [-40.0, -30.0, -20.0]
    assert output_one_db_point(levels, [-10.0, 0.0, 9.0], 30.0) == (pytest.approx(9.0), "reached")
    assert output_one_db_point(levels, [-10.0, -0.5, 8.0], 30.0) == (pytest.approx(-0.5 + 0.5 / 1.5 * 8.5), "reached")
    assert output_one_db_point(levels, [-12.0, -2.0, 8.0], 30.0) == (-12.0, "below")
    assert output_one_db_point(levels, [-10.0, 0.0, 10.0], 30.0) == (10.0, "above")


def test_a_state_far_from_its_step_fails_the_function_whatever_the_rms():
    errors = rated_phase_errors({0: 0.0, 1: 90.0, 2: 180.0, 3: 270.0 + 16.0})
    assert errors[3] == pytest.approx(16.0)
    figure, label = function_figure(errors)
    assert figure == pytest.approx(16.0)
    assert "state 3" in label
    figure, _ = function_figure(rated_phase_errors({0: 0.0, 1: 95.0, 2: 175.0, 3: 270.0}))
    assert figure == pytest.approx(math.sqrt(50 / 4))


def test_missing_tone_fails():
    time, (source, output) = record(30.0, 0.0)
    with pytest.raises(MeasureError, match="no tone"):
        power_report({state: (time, (source, output * 0)) for state in range(4)}, {s: 30.0 for s in range(4)})


def network(sds21, scs21, f=(100e9, 110e9, 120e9)):
    # single-ended ports 2 and 3 from the mixed-mode transfer: s21 = (sd + sc)/sqrt2, s31 = (sc - sd)/sqrt2
    s = np.zeros((len(f), 3, 3), dtype=complex)
    s[:, 1, 0] = (sds21 + scs21) / math.sqrt(2)
    s[:, 2, 0] = (scs21 - sds21) / math.sqrt(2)
    return SimpleNamespace(f=np.array(f), s=s)


def test_common_mode_rejection_is_the_worst_state():
    rejection, state = cm_rejection([network(10.0, 0.5), network(10.0, 1.0)])
    assert state == 1
    assert rejection == pytest.approx(20.0)


def test_element_gains_need_every_state_once():
    log = "".join(f"element_gain_s{state}_db = {state + 10.5}\n" for state in range(4))
    assert element_gains(log) == {0: 10.5, 1: 11.5, 2: 12.5, 3: 13.5}
    with pytest.raises(MeasureError, match="state 3"):
        element_gains(log.replace("element_gain_s3", "other"))
    with pytest.raises(MeasureError, match="more than one"):
        element_gains(log + "element_gain_s0_db = 1\n")


def test_transient_points_sum_and_count(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 100\nother\nTransient timepoints = 50\n")
    assert transient_points(log, runs=2) == 150
    with pytest.raises(MeasureError, match="expected 1"):
        transient_points(log)


def test_channel_starting_guesses_are_the_elements_under_the_channel():
    def guesses(path, prefix):
        text = (ROOT / path).read_text()
        return {node.replace(prefix, ""): value
                for node, value in re.findall(r"v\(([^)]+)\)=([0-9.]+)", text)}
    element = guesses("benches/element/nodeset.inc", "xdut.")
    channel = guesses("benches/channel/nodeset.inc", "xdut.xelement.")
    assert {node: value for node, value in channel.items() if node in element} == element


def test_reflection_change_is_the_largest_difference_between_two_states_in_the_band():
    f = np.array([100e9, 105e9, 110e9, 115e9, 120e9])
    states = []
    for s11 in ([0.1, 0.1, 0.1, 0.1, 0.9], [0.1, 0.15, 0.1, 0.1, -0.9], [0.1, 0.1, 0.1j + 0.1, 0.1, 0.0]):
        s = np.zeros((5, 3, 3), dtype=complex)
        s[:, 0, 0] = s11
        states.append(SimpleNamespace(f=f, s=s))
    change, (first, second, hertz) = reflection_change(states)
    assert change == pytest.approx(0.1)
    assert (first, second, hertz) == (0, 2, 110e9)
