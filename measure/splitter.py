import itertools
import math

import numpy as np

from measure import MeasureError
from measure.files import read_sp_wrdata, round_trip_touchstone
from measure.sparams import CENTRE_HZ, MATCH_BAND_HZ, band_indices, frequency_index, wrap_degrees
from measure.worst import pick_worst

PORTS = 5
OUTPUTS = range(PORTS - 1)
DIVISION_DB = 10 * math.log10(PORTS - 1)


def _decibels(value, what):
    magnitude = np.abs(value)
    if np.any(magnitude == 0):
        raise MeasureError(f"{what} is zero")
    return 20 * np.log10(magnitude)


def splitter_figures(frequency, s):
    """Figures of the splitter and its feed lines from the 5-port, input on port 1 and output k on port k + 2.

    Returns the figures as a dict of name to value, and a dict of figure name to the output, pair or
    frequency that sets it.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (PORTS, PORTS):
        raise MeasureError(f"expected a {PORTS}-port, got S of shape {s.shape}")
    if np.any(~np.isfinite(s)):
        raise MeasureError("NaN or infinite S-parameter")
    centre = frequency_index(frequency, CENTRE_HZ)
    band = band_indices(frequency, *MATCH_BAND_HZ)

    # transmission at the carrier
    gains = {k: float(_decibels(s[centre, k + 1, 0], f"S21 of output {k}")) for k in OUTPUTS}
    phases = {k: float(np.degrees(np.angle(s[centre, k + 1, 0]))) for k in OUTPUTS}
    loss, loss_output = pick_worst({k: -gain - DIVISION_DB for k, gain in gains.items()}, "max")

    pairs = list(itertools.combinations(OUTPUTS, 2))
    balance_db, balance_db_pair = pick_worst({pair: abs(gains[pair[0]] - gains[pair[1]]) for pair in pairs}, "max")
    balance_deg, balance_deg_pair = pick_worst(
        {pair: abs(float(wrap_degrees(phases[pair[0]] - phases[pair[1]]))) for pair in pairs}, "max")

    # isolation across the band, the larger of the two directions
    isolation = []
    for first, second in pairs:
        coupling = np.maximum(np.abs(s[band, first + 1, second + 1]), np.abs(s[band, second + 1, first + 1]))
        for index, value in zip(band, -_decibels(coupling, f"coupling of outputs {first} and {second}")):
            isolation.append(((first, second, frequency[index]), value))
    isolation_min, (first, second, hertz) = pick_worst(isolation, "min")

    match = [((frequency[index],), value)
             for index, value in zip(band, _decibels(s[band, 0, 0], "S11"))]
    s11_max, (s11_hertz,) = pick_worst(match, "max")

    figures = {
        "loss_db": float(loss),
        "isolation_min_db": float(isolation_min),
        "balance_db": float(balance_db),
        "balance_deg": float(balance_deg),
        "input_s11_max_db": float(s11_max),
    }
    for k in OUTPUTS:
        figures[f"gain_out{k}_db"] = gains[k]
    labels = {
        "loss_db": f"output {loss_output}",
        "isolation_min_db": f"outputs {first} and {second} at {hertz / 1e9:g} GHz",
        "balance_db": f"outputs {balance_db_pair[0]} and {balance_db_pair[1]}",
        "balance_deg": f"outputs {balance_deg_pair[0]} and {balance_deg_pair[1]}",
        "input_s11_max_db": f"{s11_hertz / 1e9:g} GHz",
    }
    return figures, labels


def splitter_report(folder):
    """Figure and label lines of the splitter bench, from the 5-port as read back from its Touchstone file."""
    frequency, s = read_sp_wrdata(folder / "sp_splitter.txt", ports=PORTS)
    network = round_trip_touchstone(folder / "splitter.s5p", frequency, s)
    figures, labels = splitter_figures(network.f, network.s)
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"{name} set by {where}" for name, where in labels.items()]
    return lines
