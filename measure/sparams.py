import math

import numpy as np

from measure import MeasureError
from measure.element import CARRIER_HZ, STATE_STEP_DEG, STATES
from measure.files import read_sp_wrdata, round_trip_touchstone
from measure.worst import pick_worst

CENTRE_HZ = CARRIER_HZ
MATCH_BAND_HZ = (105e9, 115e9)
STABILITY_BAND_HZ = (1e9, 200e9)

# Frequencies are matched to this relative tolerance, because ngspice builds
# its sweep by repeated addition and prints nine digits.
FREQUENCY_TOLERANCE = 1e-7

MODE_NAMES = {"dd": "differential", "cc": "common mode"}


def wrap_degrees(angle):
    """Wrap an angle in degrees to -180 up to but not including 180."""
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def mixed_mode(s):
    """Split a 3-port (single-ended port 1, pair on ports 2 and 3) into mixed-mode two-ports.

    Returns the differential and common-mode two-ports, each with shape
    (points, 2, 2).
    """
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise MeasureError(f"expected a 3-port, got S of shape {s.shape}")

    root2 = math.sqrt(2.0)
    s11 = s[:, 0, 0]
    sds21 = (s[:, 1, 0] - s[:, 2, 0]) / root2
    scs21 = (s[:, 1, 0] + s[:, 2, 0]) / root2
    ssd12 = (s[:, 0, 1] - s[:, 0, 2]) / root2
    ssc12 = (s[:, 0, 1] + s[:, 0, 2]) / root2
    sdd22 = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2
    scc22 = (s[:, 1, 1] + s[:, 1, 2] + s[:, 2, 1] + s[:, 2, 2]) / 2

    differential = np.stack([np.stack([s11, ssd12], -1), np.stack([sds21, sdd22], -1)], -2)
    common = np.stack([np.stack([s11, ssc12], -1), np.stack([scs21, scc22], -1)], -2)
    return differential, common


def rollett(two_port):
    """Return Rollett K and |delta| of a two-port at every point.

    K is infinite where S12 S21 is zero.
    """
    two_port = np.asarray(two_port)
    s11, s12 = two_port[:, 0, 0], two_port[:, 0, 1]
    s21, s22 = two_port[:, 1, 0], two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(loop > 0, numerator / (2 * np.where(loop > 0, loop, 1.0)), np.inf)
    return k, np.abs(delta)


def frequency_index(frequency, target):
    """Index of the sweep point at target, which must be a point of the sweep."""
    frequency = np.asarray(frequency)
    hits = np.flatnonzero(np.abs(frequency - target) <= FREQUENCY_TOLERANCE * target)
    if hits.size == 0:
        raise MeasureError(f"{target / 1e9:g} GHz is not a point of the sweep")
    return int(hits[0])


def band_indices(frequency, low, high):
    """Indices of the sweep points from low to high, which the sweep must span."""
    frequency = np.asarray(frequency)
    if frequency[0] > low * (1 + FREQUENCY_TOLERANCE) or frequency[-1] < high * (1 - FREQUENCY_TOLERANCE):
        raise MeasureError(
            f"sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz does not span "
            f"{low / 1e9:g} to {high / 1e9:g} GHz"
        )
    inside = (frequency >= low * (1 - FREQUENCY_TOLERANCE)) & (frequency <= high * (1 + FREQUENCY_TOLERANCE))
    return np.flatnonzero(inside)


def _decibels(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def _where(mode, state, hertz):
    text = f"state {state} at {hertz / 1e9:g} GHz"
    return f"{MODE_NAMES[mode]}, {text}" if mode else text


def gain_shape(frequency, gain_db, centre, tilt_band, peaking_band):
    """Tilt and peaking of one state's gain in dB against frequency.

    Tilt is the highest gain in tilt_band less the lowest there, and peaking
    the highest gain in peaking_band less the gain at centre. Returns both
    with the frequencies that set them: (tilt, high, low) and (peaking, peak).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)

    band = band_indices(frequency, *tilt_band)
    high = band[np.argmax(gain_db[band])]
    low = band[np.argmin(gain_db[band])]
    tilt = (float(gain_db[high] - gain_db[low]), float(frequency[high]), float(frequency[low]))

    # a peak no higher than the centre is the centre itself, so a flat gain reads 0 there
    span = band_indices(frequency, *peaking_band)
    peak = span[np.argmax(gain_db[span])]
    middle = frequency_index(frequency, centre)
    if gain_db[peak] <= gain_db[middle]:
        peak = middle
    peaking = (float(gain_db[peak] - gain_db[middle]), float(frequency[peak]))
    return tilt, peaking


def sparams_figures(
    states,
    centre=CENTRE_HZ,
    match_band=MATCH_BAND_HZ,
    stability_band=STABILITY_BAND_HZ,
    tilt_band=MATCH_BAND_HZ,
    peaking_band=STABILITY_BAND_HZ,
):
    """Figures of the element from the 3-port of each state.

    states holds one network a state (anything with f in Hz and S of shape
    (points, 3, 3)), state 0 first. Returns the figures as an ordered dict of
    name to value, and a dict of figure name to the text that says which
    state, mode and frequency set it.
    """
    if len(states) < 2:
        raise MeasureError(f"{len(states)} states given, at least 2 needed")

    sds21 = []
    s11_candidates = []
    curves = []
    stability = {"dd": [], "cc": []}
    for state, network in enumerate(states):
        frequency = np.asarray(network.f, dtype=float)
        s = np.asarray(network.s)
        if np.any(~np.isfinite(s)):
            raise MeasureError(f"state {state}: NaN or infinite S-parameter")
        differential, common = mixed_mode(s)

        sds21.append(differential[frequency_index(frequency, centre), 1, 0])

        curves.append((frequency, differential[:, 1, 0]))

        for index in band_indices(frequency, *match_band):
            s11_candidates.append(((state, frequency[index]), _decibels(s[index, 0, 0])))

        span = band_indices(frequency, *stability_band)
        for mode, two_port in (("dd", differential), ("cc", common)):
            k, delta = rollett(two_port[span])
            for hertz, k_value, delta_value in zip(frequency[span], k, delta):
                stability[mode].append(((mode, state, hertz), k_value, delta_value))

    # gain and phase at the centre
    sds21 = np.array(sds21)
    if np.any(sds21 == 0):
        raise MeasureError(f"zero differential gain at {centre / 1e9:g} GHz")
    gains = _decibels(sds21)
    steps = np.degrees(np.angle(sds21 / sds21[0]))
    errors = wrap_degrees(steps - STATE_STEP_DEG * np.arange(len(states)))
    phase_rms = float(np.sqrt(np.mean(errors**2)))
    gain_rms = float(np.sqrt(np.mean((gains - gains.mean()) ** 2)))
    gain_min, gain_state = pick_worst({state: gain for state, gain in enumerate(gains)}, "min")

    s11_max, s11_where = pick_worst(s11_candidates, "max")

    # gain against frequency
    tilts = []
    peakings = []
    for state, (frequency, gain) in enumerate(curves):
        shaped = np.union1d(band_indices(frequency, *tilt_band), band_indices(frequency, *peaking_band))
        if np.any(gain[shaped] == 0):
            raise MeasureError(f"state {state}: zero differential gain inside the tilt or peaking band")
        (tilt, high, low), (peaking, peak) = gain_shape(frequency, _decibels(gain), centre, tilt_band, peaking_band)
        tilts.append(((state, high, low), tilt))
        peakings.append(((state, peak), peaking))
    tilt_max, tilt_where = pick_worst(tilts, "max")
    peaking_max, peaking_where = pick_worst(peakings, "max")

    # stability of both modes
    worst = {}
    for mode, rows in stability.items():
        worst[f"k_min_{mode}"] = pick_worst([(where, k) for where, k, _ in rows], "min")
        worst[f"delta_max_{mode}"] = pick_worst([(where, delta) for where, _, delta in rows], "max")
    k_min, k_where = pick_worst([(where, k) for rows in stability.values() for where, k, _ in rows], "min")
    delta_max, delta_where = pick_worst(
        [(where, delta) for rows in stability.values() for where, _, delta in rows], "max"
    )

    figures = {
        "phase_rms_deg": phase_rms,
        "gain_rms_db": gain_rms,
        "gain_min_db": float(gain_min),
        "s11_max_db": float(s11_max),
        "tilt_db": float(tilt_max),
        "peaking_db": float(peaking_max),
        "k_min": float(k_min),
        "delta_max": float(delta_max),
    }
    for state, error in enumerate(errors):
        figures[f"phase_error_s{state}_deg"] = float(error)
    for state, gain in enumerate(gains):
        figures[f"gain_s{state}_db"] = float(gain)
    for name in ("k_min_dd", "k_min_cc", "delta_max_dd", "delta_max_cc"):
        figures[name] = float(worst[name][0])

    labels = {
        "gain_min_db": f"state {gain_state}",
        "s11_max_db": _where(None, *s11_where),
        "tilt_db": f"state {tilt_where[0]}, {tilt_where[1] / 1e9:g} GHz against {tilt_where[2] / 1e9:g} GHz",
        "peaking_db": _where(None, *peaking_where),
        "k_min": _where(*k_where),
        "delta_max": _where(*delta_where),
    }
    for name in ("k_min_dd", "k_min_cc", "delta_max_dd", "delta_max_cc"):
        labels[name] = _where(None, *worst[name][1][1:])
    return figures, labels


def read_states(folder):
    """The 3-port of every state from sp_stateK.txt, as read back from the stateK.s3p written from it."""
    networks = []
    for state in STATES:
        frequency, s = read_sp_wrdata(folder / f"sp_state{state}.txt")
        networks.append(round_trip_touchstone(folder / f"state{state}.s3p", frequency, s))
    return networks


def sparams_report(networks):
    """Figure and label lines of the sparams bench."""
    figures, labels = sparams_figures(networks)
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"{name} set by {where}" for name, where in labels.items()]
    return lines
