import math

from measure import MeasureError
from measure.demod import tone_phasor
from measure.element import CARRIER_HZ
from measure.files import read_real_wrdata
from measure.worst import pick_worst

NS = 1e-9
SOURCE_OHM = 50.0
LOAD_OHM = 100.0

# tone levels and the end of each step, as benches/element/compression.sp drives them
LEVELS_DBM = [-40, -30, -27, -24, -21, -18, -15, -12, -9, -6]
STEP_ENDS_NS = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7, 1.9, 2.1]
RATED_DBM = -15
STATES = (0, 3)

WINDOW_PERIODS = 6
GUARD = 5e-12
LEVEL_TOLERANCE_DB = 0.05
COMPRESSION_DB = 1.0


def available_dbm(emf_peak):
    return 10 * math.log10(emf_peak**2 / (8 * SOURCE_OHM) / 1e-3)


def transducer_gain_db(output_peak, emf_peak):
    """Gain into the differential load from the source's available power."""
    return 10 * math.log10((output_peak**2 / (2 * LOAD_OHM)) / (emf_peak**2 / (8 * SOURCE_OHM)))


def step_phasors(time, emf, output, levels=LEVELS_DBM, ends=STEP_ENDS_NS):
    """Input level and the source and response phasors over the last two windows of every step.

    Each step is read over WINDOW_PERIODS whole carrier periods that end
    GUARD before the step does, and over the window just before that, to
    show whether the hold was long enough. Returns (level, [(source,
    response) of the earlier window, of the last]) a step, the level taken
    from the last window and held to its nominal value.
    """
    span = WINDOW_PERIODS / CARRIER_HZ
    steps = []
    for nominal, end in zip(levels, ends):
        last = end * NS - GUARD - span
        windows = []
        for start in (last - span, last):
            source = tone_phasor(time, emf, CARRIER_HZ, start, WINDOW_PERIODS)
            response = tone_phasor(time, output, CARRIER_HZ, start, WINDOW_PERIODS)
            if source == 0 or response == 0:
                raise MeasureError(f"no tone in the {nominal} dBm step")
            windows.append((source, response))
        level = available_dbm(abs(windows[-1][0]))
        if abs(level - nominal) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"the {nominal} dBm step reads {level:.3f} dBm at the source")
        steps.append((level, windows))
    return steps


def step_levels(time, emf, output):
    """Input level, gain and drift over the hold of every step.

    The drift is the gain over the last window against the window just
    before it (see step_phasors).
    """
    steps = []
    for level, windows in step_phasors(time, emf, output):
        gains = [transducer_gain_db(abs(response), abs(source)) for source, response in windows]
        steps.append((level, gains[1], gains[1] - gains[0]))
    return steps


def one_db_point(levels, gains):
    """Input level where the gain has dropped 1 dB below the first step's, by linear interpolation.

    Returns the level and whether the drop was reached. When it was not,
    the level is the highest one, a lower bound.
    """
    drop = [gains[0] - gain for gain in gains]
    for index in range(1, len(levels)):
        if drop[index] >= COMPRESSION_DB:
            low, high = levels[index - 1], levels[index]
            fraction = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
            return low + fraction * (high - low), True
    return levels[-1], False


def read_states(folder):
    """Time, source emf and differential load voltage of each state's record, by state."""
    return {state: read_real_wrdata(folder / f"compression_state{state}.txt", vectors=2) for state in STATES}


def compression_report(records, cpu_s):
    """Figure and label lines of the compression bench from each state's (time, (emf, output))."""
    points = {}
    reached = {}
    small_signal = {}
    rated = {}
    drifts = []
    for state in STATES:
        time, (emf, output) = records[state]
        steps = step_levels(time, emf, output)
        levels = [level for level, _, _ in steps]
        gains = [gain for _, gain, _ in steps]
        points[state], reached[state] = one_db_point(levels, gains)
        small_signal[state] = gains[0]
        rated[state] = gains[0] - gains[LEVELS_DBM.index(RATED_DBM)]
        drifts += [((state, nominal), abs(drift)) for nominal, (_, _, drift) in zip(LEVELS_DBM, steps)]

    p1db, p1db_state = pick_worst(points, "min")
    rated_worst, rated_state = pick_worst(rated, "max")
    drift, drift_where = pick_worst(drifts, "max")

    lines = [f"p1db_dbm = {p1db:.4g}"]
    lines += [f"p1db_s{state}_dbm = {points[state]:.4g}" for state in STATES]
    lines += [f"small_signal_gain_s{state}_db = {small_signal[state]:.4g}" for state in STATES]
    lines.append(f"rated_compression_db = {rated_worst:.4g}")
    lines += [f"rated_compression_s{state}_db = {rated[state]:.4g}" for state in STATES]
    lines.append(f"hold_drift_db = {drift:.3g}")
    lines.append(f"cpu_s = {cpu_s:.4g}")
    lines.append(f"p1db_dbm set by state {p1db_state}")
    for state in STATES:
        if not reached[state]:
            lines.append(f"state {state} lost less than 1 dB up to {LEVELS_DBM[-1]} dBm, so its point is a lower bound")
    lines.append(f"rated_compression_db set by state {rated_state} at {RATED_DBM} dBm")
    lines.append(f"hold_drift_db set by state {drift_where[0]} at {drift_where[1]} dBm")
    return lines
