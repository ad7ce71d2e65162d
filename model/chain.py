import math

import numpy as np

from measure import MeasureError
from measure.element import STATE_STEP_DEG
from measure.element import STATES as ELEMENT_STATES
from measure.sparams import wrap_degrees

STATES = len(ELEMENT_STATES)
BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0

# every figure the cascade reads, each a complex array over the frequency points
# selector state 0 selects the i path (rc arm), state 1 the q path (cr arm)
# gilbert polarity 0 is straight, 1 crossed
BLOCK_FIGURES = {
    "quadrature": ["split_i_0", "split_i_1", "split_q_0", "split_q_1"],
    "selector": ["selected_0", "selected_1", "leak_0", "leak_1"],
    "balun": ["to_p", "to_n"],
    "diff_buffer": ["dd", "dc", "cd", "cc"],
    "gilbert": ["dd_0", "dc_0", "dd_1", "dc_1"],
}

# own noise of each block at its output, a real array over the frequency points
# (A^2/Hz into the balun for the front, V^2/Hz across the pair for the rest)
NOISE_FIGURES = {
    "front": ["noise_0", "noise_1"],
    "balun": ["noise"],
    "diff_buffer": ["noise"],
    "gilbert": ["noise_0", "noise_1"],
}


class ModelError(MeasureError):
    """Raised when a block figure is missing or cannot be used."""


def _figure(blocks, block, name):
    try:
        value = blocks[block][name]
    except KeyError:
        raise ModelError(f"block figure {block}.{name} is missing") from None
    value = np.atleast_1d(np.asarray(value))
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ModelError(f"block figure {block}.{name} is empty or not finite")
    return value


def check_blocks(blocks, figures=BLOCK_FIGURES):
    """Raise ModelError unless every figure is present, finite and of one length."""
    lengths = {}
    for block, names in figures.items():
        for name in names:
            lengths[f"{block}.{name}"] = _figure(blocks, block, name).size
    if len(set(lengths.values())) > 1:
        raise ModelError(f"block figures differ in length: {lengths}")


def state_bits(state):
    if state not in range(STATES):
        raise ModelError(f"state {state} is not one of 0 to {STATES - 1}")
    return state % 2, state // 2


def stage_gains(blocks, state):
    """Complex gains from the source EMF to each block's output, in one state.

    front: current into the balun (A/V), balun: differential secondary voltage,
    diff_buffer: differential output voltage, gilbert: differential load voltage.
    """
    check_blocks(blocks)
    select, invert = state_bits(state)
    other = 1 - select

    # quadrature split and selector
    split = {0: _figure(blocks, "quadrature", f"split_i_{select}"), 1: _figure(blocks, "quadrature", f"split_q_{select}")}
    selected = _figure(blocks, "selector", f"selected_{select}")
    leak = _figure(blocks, "selector", f"leak_{select}")
    front = split[select] * selected + split[other] * leak

    # balun
    to_p = _figure(blocks, "balun", "to_p")
    to_n = _figure(blocks, "balun", "to_n")
    balun_d = front * (to_p - to_n)
    balun_c = front * (to_p + to_n) / 2

    # differential buffer, both modes
    buffer_d = _figure(blocks, "diff_buffer", "dd") * balun_d + _figure(blocks, "diff_buffer", "dc") * balun_c
    buffer_c = _figure(blocks, "diff_buffer", "cd") * balun_d + _figure(blocks, "diff_buffer", "cc") * balun_c

    # gilbert cell in this polarity
    load_d = _figure(blocks, "gilbert", f"dd_{invert}") * buffer_d + _figure(blocks, "gilbert", f"dc_{invert}") * buffer_c

    return {"front": front, "balun": balun_d, "diff_buffer": buffer_d, "gilbert": load_d}


def sds21(blocks, state):
    """Single-ended to differential S21 into 100 ohm: sqrt(2) times the differential load voltage per volt of EMF."""
    return math.sqrt(2.0) * stage_gains(blocks, state)["gilbert"]


def state_errors(gains):
    """Gain and phase of each state and their errors, from complex gains of shape (states, points).

    The phase error of state k is its step from state 0 less k x 90 degrees, wrapped;
    the gain error is its gain in dB less the mean of the states at that point.
    """
    gains = np.atleast_2d(np.asarray(gains))
    if gains.shape[0] != STATES:
        raise ModelError(f"{gains.shape[0]} states given, {STATES} needed")
    if np.any(gains == 0) or not np.all(np.isfinite(gains)):
        raise ModelError("zero or non-finite gain")
    gain_db = 20 * np.log10(np.abs(gains))
    phase_deg = np.degrees(np.angle(gains))
    steps = np.degrees(np.angle(gains / gains[0]))
    phase_error = wrap_degrees(steps - STATE_STEP_DEG * np.arange(STATES)[:, None])
    gain_error = gain_db - gain_db.mean(axis=0)
    return {"gain_db": gain_db, "phase_deg": phase_deg, "gain_error_db": gain_error, "phase_error_deg": phase_error}


def rms_errors(errors):
    """RMS phase and gain error over the states at every point."""
    phase_rms = np.sqrt(np.mean(errors["phase_error_deg"] ** 2, axis=0))
    gain_rms = np.sqrt(np.mean(errors["gain_error_db"] ** 2, axis=0))
    return phase_rms, gain_rms


def noise_factor(blocks, state, kelvin):
    """Noise factor by Friis: each block's own output noise over the source's at the same point.

    The source's noise at a block output is 4kTR of the 50 ohm source times the
    squared gain from the EMF to that output, so F = 1 + sum of N_k / (4kTR |A_k|^2).
    """
    if not kelvin > 0:
        raise ModelError(f"temperature {kelvin} K is not above zero")
    select, invert = state_bits(state)
    check_blocks(blocks, NOISE_FIGURES)
    gains = stage_gains(blocks, state)
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    own = {
        "front": _figure(blocks, "front", f"noise_{select}"),
        "balun": _figure(blocks, "balun", "noise"),
        "diff_buffer": _figure(blocks, "diff_buffer", "noise"),
        "gilbert": _figure(blocks, "gilbert", f"noise_{invert}"),
    }
    factor = 1.0
    for block, noise in own.items():
        if np.any(noise < 0):
            raise ModelError(f"negative noise density from {block}")
        factor = factor + noise / (source * np.abs(gains[block]) ** 2)
    return factor
