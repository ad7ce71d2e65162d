"""Figures of the channel: the element followed by its driver amplifier into the antenna feed."""
import math
import re

import numpy as np

from measure import MeasureError
from measure.compression import COMPRESSION_DB, LOAD_OHM, step_phasors
from measure.element import CARRIER_HZ, STATE_STEP_DEG, STATES
from measure.files import read_real_wrdata
from measure.sparams import band_indices, frequency_index, mixed_mode, wrap_degrees
from measure.worst import pick_worst

# tone levels at rf_in and the end of each step, as benches/channel/channel_power.sp drives them
LEVELS_DBM = [-40, -34, -28, -24, -20, -17, -15, -12, -9, -6]
STEP_ENDS_NS = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7, 1.9, 2.1]
RATED_DBM = -15
SATURATED_DBM = -6

# a state whose output lies further than this from its step fails the channel's function
FUNCTION_STATE_DEG = 15.0

ELEMENT_GAIN = re.compile(r"^element_gain_s(\d)_db\s*=\s*(\S+)\s*$", re.MULTILINE)


def cm_rejection(networks, centre=CARRIER_HZ):
    """Differential over common-mode output gain at centre, in dB, the worst state, and that state.

    networks holds one 3-port a state (rf_in, then the two antenna sides).
    """
    rejections = {}
    for state, network in enumerate(networks):
        differential, common = mixed_mode(np.asarray(network.s))
        index = frequency_index(np.asarray(network.f, dtype=float), centre)
        sds21, scs21 = abs(differential[index, 1, 0]), abs(common[index, 1, 0])
        if sds21 == 0:
            raise MeasureError(f"state {state}: zero differential gain at {centre / 1e9:g} GHz")
        rejections[state] = math.inf if scs21 == 0 else 20 * math.log10(sds21 / scs21)
    return pick_worst(rejections, "min")


def reflection_change(networks, band=(105e9, 115e9)):
    """Largest change of the input reflection between two states over the band, and the states and frequency.

    The magnitude of the complex difference of S11, which is what a shared feed sees of a
    channel that switches.
    """
    worst = (-1.0, None)
    for first in range(len(networks)):
        for second in range(first + 1, len(networks)):
            frequency = np.asarray(networks[first].f, dtype=float)
            if not np.allclose(frequency, np.asarray(networks[second].f, dtype=float), rtol=1e-7):
                raise MeasureError(f"states {first} and {second} have different sweeps")
            inside = band_indices(frequency, *band)
            change = np.abs(np.asarray(networks[first].s)[inside, 0, 0] - np.asarray(networks[second].s)[inside, 0, 0])
            index = int(np.argmax(change))
            if change[index] > worst[0]:
                worst = (float(change[index]), (first, second, float(frequency[inside][index])))
    if worst[1] is None:
        raise MeasureError("fewer than two states")
    return worst


def element_gains(log):
    """The element's gain in each state with the driver as its load, as the channel_sparams deck echoes it."""
    found = {}
    for state, value in ELEMENT_GAIN.findall(log):
        if int(state) in found:
            raise MeasureError(f"run.log has more than one element gain of state {state}")
        try:
            found[int(state)] = float(value)
        except ValueError:
            raise MeasureError(f"the element gain of state {state} reads {value!r}") from None
    missing = [state for state in STATES if state not in found]
    if missing:
        raise MeasureError(f"run.log has no element gain of state {missing[0]}")
    if not all(math.isfinite(gain) for gain in found.values()):
        raise MeasureError("an element gain is not finite")
    return found


def output_dbm(output_peak):
    """Power into the 100 ohm differential antenna feed from the peak differential voltage."""
    return 10 * math.log10(output_peak**2 / (2 * LOAD_OHM) / 1e-3)


def step_readings(time, emf, output):
    """Input level, output power, phase of the output against the source and drift of every step.

    Each step is read as the element's compression bench reads its steps
    (measure.compression.step_phasors); the drift is the output power over
    the last window against the window just before it.
    """
    steps = []
    for level, windows in step_phasors(time, emf, output, LEVELS_DBM, STEP_ENDS_NS):
        powers = [output_dbm(abs(response)) for _, response in windows]
        source, response = windows[-1]
        phase = float(np.degrees(np.angle(response / source)))
        steps.append({"level": level, "pout": powers[1], "phase": phase, "drift": powers[1] - powers[0]})
    return steps


def output_one_db_point(levels, pouts, small_signal_db):
    """Output power where the gain has fallen 1 dB below the small-signal gain, by linear interpolation.

    Returns (power, where), where is 'reached', 'below' when the first step
    is already compressed by 1 dB or more (the power is then the first
    step's, an upper bound) or 'above' when the last step is not (the power
    is the last step's, a lower bound).
    """
    drop = [small_signal_db - (pout - level) for level, pout in zip(levels, pouts)]
    if drop[0] >= COMPRESSION_DB:
        return pouts[0], "below"
    for index in range(1, len(levels)):
        if drop[index] >= COMPRESSION_DB:
            fraction = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
            return pouts[index - 1] + fraction * (pouts[index] - pouts[index - 1]), "reached"
    return pouts[-1], "above"


def rated_phase_errors(phases):
    """Each state's phase error at the rated carrier: its step from state 0 less k x 90 degrees, wrapped."""
    return {state: float(wrap_degrees(phases[state] - phases[0] - STATE_STEP_DEG * state)) for state in STATES}


def function_figure(errors):
    """The channel's function at the rated carrier in one figure.

    The RMS phase error over the states, unless a state lies more than
    FUNCTION_STATE_DEG from its step: then that state's error, so a missing
    state reads as a large figure whatever the RMS.
    """
    worst, state = pick_worst({state: abs(error) for state, error in errors.items()}, "max")
    rms = math.sqrt(sum(error**2 for error in errors.values()) / len(errors))
    if worst > FUNCTION_STATE_DEG:
        return worst, f"state {state} lies {worst:.3g} deg from its step"
    return rms, "every state within 15 deg of its step"


def read_power_states(folder):
    """Time, source emf and differential antenna voltage of each state's record, by state."""
    return {state: read_real_wrdata(folder / f"channel_power_state{state}.txt", vectors=2) for state in STATES}


def power_report(records, small_signal):
    """Figure and label lines of the channel_power bench.

    records holds each state's (time, (emf, output)); small_signal each
    state's small-signal transducer gain at 110 GHz in dB, from the deck's
    own ac run.
    """
    rated = LEVELS_DBM.index(RATED_DBM)
    saturated = LEVELS_DBM.index(SATURATED_DBM)
    pout_rated, psat, op1db, where, phases, drifts = {}, {}, {}, {}, {}, []
    for state in STATES:
        time, (emf, output) = records[state]
        steps = step_readings(time, emf, output)
        levels = [step["level"] for step in steps]
        pouts = [step["pout"] for step in steps]
        pout_rated[state] = pouts[rated]
        psat[state] = pouts[saturated]
        op1db[state], where[state] = output_one_db_point(levels, pouts, small_signal[state])
        phases[state] = steps[rated]["phase"]
        drifts += [((state, nominal), abs(step["drift"])) for nominal, step in zip(LEVELS_DBM, steps)]

    errors = rated_phase_errors(phases)
    phase_rms = math.sqrt(sum(error**2 for error in errors.values()) / len(errors))
    function, function_label = function_figure(errors)
    pout_worst, pout_state = pick_worst(pout_rated, "min")
    psat_worst, psat_state = pick_worst(psat, "min")
    op1db_worst, op1db_state = pick_worst(op1db, "min")
    drift, drift_where = pick_worst(drifts, "max")

    lines = [f"pout_rated_dbm = {pout_worst:.4g}"]
    lines += [f"pout_rated_s{state}_dbm = {pout_rated[state]:.4g}" for state in STATES]
    lines.append(f"psat_dbm = {psat_worst:.4g}")
    lines.append(f"op1db_dbm = {op1db_worst:.4g}")
    lines += [f"small_signal_gain_s{state}_db = {small_signal[state]:.4g}" for state in STATES]
    lines.append(f"phase_rms_rated_deg = {phase_rms:.4g}")
    lines += [f"phase_error_rated_s{state}_deg = {errors[state]:.4g}" for state in STATES]
    lines.append(f"rated_function_deg = {function:.4g}")
    lines.append(f"hold_drift_db = {drift:.3g}")
    lines.append(f"pout_rated_dbm set by state {pout_state} at {RATED_DBM} dBm")
    lines.append(f"psat_dbm set by state {psat_state} at {SATURATED_DBM} dBm")
    lines.append(f"op1db_dbm set by state {op1db_state}")
    for state in STATES:
        if where[state] == "below":
            lines.append(f"state {state} is compressed 1 dB or more at {LEVELS_DBM[0]} dBm, so its op1db is an upper bound")
        elif where[state] == "above":
            lines.append(f"state {state} lost less than 1 dB up to {LEVELS_DBM[-1]} dBm, so its op1db is a lower bound")
    lines.append(f"rated_function_deg: {function_label}")
    lines.append(f"hold_drift_db set by state {drift_where[0]} at {drift_where[1]} dBm")
    return lines
