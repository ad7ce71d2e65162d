import math

import numpy as np

from measure import MeasureError
from measure.demod import crossing_time, tone_phasor
from measure.element import CARRIER_HZ, STATE_STEP_DEG
from measure.files import read_complex_wrdata
from measure.sparams import wrap_degrees
from measure.vce import RATED_DBM
from measure.worst import pick_worst
from measure.write import STATE_TOLERANCE_DEG
from measure.write import TONE_DBM as NOMINAL_DBM

NS = 1e-9
CHANNELS = (0, 1, 2, 3)

# strap of the tile under test, and the tile that the bad write names
TILE_ID = 2
OTHER_TILE_ID = 1

# 50 MHz clock, rising edges at 5 ns and every 20 ns after
CLOCK_PERIOD_NS = 20
FIRST_EDGE_NS = 5

# the write bench's words, one a rising edge: (edge, kind, channel, state); every word enables.
# the control takes its first word on the third edge after reset. one broadcast enables all four
# in state 0, single writes fill the shadows, and a write to channel 0 of another tile comes
# last; update takes the shadows on the edges in UPDATES
WRITES = [
    (45, "broadcast", None, 0),
    (65, "single", 0, 1),
    (85, "single", 1, 2),
    (105, "single", 2, 3),
    (125, "single", 3, 1),
    (145, "single", 1, 0),
    (165, "single", 2, 0),
    (185, "single", 3, 0),
    (205, "foreign", 0, 3),
]
UPDATES = [65, 145, 225]

# the updates read: all four switch; then three switch while channel 0 holds, after the write
# to channel 0 of another tile
READ_UPDATES = [145, 225]
VICTIM = 0
COUPLING_UPDATE = 225
BAD_WRITE_UPDATE = 225
STOP_NS = 231.2

# reads of every channel's phase, each over two carrier periods: (update, name) -> (edge, offset
# in ns from that edge's clock crossing, carrier). a saturated channel's phase still moves from a
# burst of the tone 1 ns after it, so every read starts at least 4 ns after the last burst ended,
# and all are at the rated carrier, so that an update's settled phase is the next update's phase
# before it
READS = {
    (145, "before"): (145, -4.0, "rated"),
    (145, "settle"): (145, 1.0, "rated"),
    (145, "settled"): (225, -4.0, "rated"),
    (225, "before"): (225, -4.0, "rated"),
    (225, "settle"): (225, 1.0, "rated"),
    (225, "settled"): (225, 6.0, "rated"),
}

# the element's nominal and rated carrier are stated at each element's rf_in, so the source makes
# up the loss from the tile input through the splitter and a feed line at typical (the splitter
# bench's loss beyond division)
DIVISION_DB = 10 * math.log10(4)
SPLIT_FEED_LOSS_DB = 1.61

# tone gate around each read: the rise, the lead from the end of the rise to the read, the hold
# after it, which covers the clock's 25 ps crossing delay and the two periods read, and the fall
TONE_RISE = 0.05 * NS
TONE_LEAD = 0.15 * NS
TONE_HOLD = 0.05 * NS
TONE_FALL = 0.03 * NS


def address(tile, channel):
    return 4 * tile + channel


def expected_states():
    """Each channel's working state after every update edge, from the register behaviour.

    A word loads a shadow on its edge; an update on the same edge copies the
    shadow as it stood before that edge. None is a disabled channel.
    """
    shadow = {channel: None for channel in CHANNELS}
    working = dict(shadow)
    after = {}
    words = {edge: (kind, channel, state) for edge, kind, channel, state in WRITES}
    for edge in range(FIRST_EDGE_NS, UPDATES[-1] + 1, CLOCK_PERIOD_NS):
        if edge in UPDATES:
            working = dict(shadow)
            after[edge] = dict(working)
        if edge in words:
            kind, channel, state = words[edge]
            if kind == "broadcast":
                shadow = {each: state for each in CHANNELS}
            elif kind == "single":
                shadow[channel] = state
            elif kind != "foreign":
                raise MeasureError(f"unknown write kind {kind!r}")
    return after


def targets():
    """(update edge, channel, expected step in degrees) of every channel that an update moves."""
    after = expected_states()
    found = []
    for update in READ_UPDATES:
        previous = after[UPDATES[UPDATES.index(update) - 1]]
        for channel in CHANNELS:
            old, new = previous[channel], after[update][channel]
            if old is None or new is None:
                raise MeasureError(f"channel {channel} is disabled around the update at {update} ns")
            if new != old:
                found.append((update, channel, float(wrap_degrees(STATE_STEP_DEG * (new - old)))))
    return found


def read_time(update, name):
    """Nominal time (s) of a read, before the clock's crossing delay."""
    edge, offset, _ = READS[update, name]
    return (edge + offset) * NS


def tone_windows():
    """(start, stop, level) of each tone window in s, level 1 at the nominal carrier.

    Reads at one time share a window.
    """
    levels = {}
    for (update, name), (_, _, carrier) in READS.items():
        at = read_time(update, name)
        level = 10 ** ((RATED_DBM - NOMINAL_DBM) / 20) if carrier == "rated" else 1.0
        if levels.setdefault(at, level) != level:
            raise MeasureError(f"two reads at {at:.6g} s ask for different carriers")
    windows = []
    for at in sorted(levels):
        start, stop = at - TONE_LEAD - TONE_RISE, at + TONE_HOLD + TONE_FALL
        if windows and start <= windows[-1][1]:
            raise MeasureError(f"the tone window of the read at {at:.6g} s overlaps the one before")
        windows.append((start, stop, levels[at]))
    return windows


def source_dbm():
    """Available power of the tile's source that puts the nominal carrier at each element."""
    return NOMINAL_DBM + DIVISION_DB + SPLIT_FEED_LOSS_DB


def update_times(time, clock):
    """50% crossing of the clock at each edge that a read is timed from."""
    level = 0.5 * (clock.min() + clock.max())
    edges = sorted({edge for edge, _, _ in READS.values()})
    return {edge: crossing_time(time, clock, level, "rising", (edge - 1) * NS) for edge in edges}


def write_report(time, tone, outputs, clock, cpu_s):
    """Figure and label lines of the tile's write bench.

    outputs holds each channel's differential antenna voltage.
    """
    edges = update_times(time, clock)

    def phasor(channel, at):
        signal = tone_phasor(time, outputs[channel], CARRIER_HZ, at)
        base = tone_phasor(time, tone, CARRIER_HZ, at)
        if signal == 0 or base == 0:
            raise MeasureError(f"no tone at {at:.6g} s, so the phase of channel {channel} is undefined")
        return signal / base

    reads = {}
    for (update, name), (edge, offset, _) in READS.items():
        for channel in CHANNELS:
            reads.setdefault((update, channel), {})[name] = phasor(channel, edges[edge] + offset * NS)

    def degrees(ratio):
        return float(np.degrees(np.angle(ratio)))

    # targets: each channel that an update moves settles within 15 deg of its expected step
    lines = []
    missed = []
    for update, channel, step in targets():
        read = reads[update, channel]
        moved = degrees(read["settled"] / read["before"])
        error = float(wrap_degrees(moved - step))
        lines.append(f"step_u{update}_c{channel}_deg = {moved:.4g}")
        if abs(error) > STATE_TOLERANCE_DEG:
            missed.append(f"channel {channel} at the update at {update} ns moved {moved:.4g} deg, expected {step:.4g}")
    total = len(targets())

    # settling of every channel 1 ns after each read update
    settle = {(update, channel): abs(degrees(read["settle"] / read["settled"])) for (update, channel), read in reads.items()}
    settle_error, (settle_update, settle_channel) = pick_worst(settle, "max")

    # the victim at the rated carrier while the other three switch
    victim = reads[COUPLING_UPDATE, VICTIM]
    coupling_phase = abs(degrees(victim["settled"] / victim["before"]))
    coupling_gain = abs(20 * math.log10(abs(victim["settled"]) / abs(victim["before"])))

    # the write to channel 0 of another tile comes before the same update, so channel 0's change
    # there is also the change that the bad write causes
    bad_write_change = coupling_phase

    lines += [
        f"targets_ok = {total - len(missed)}",
        f"targets_total = {total}",
        f"targets_missed = {len(missed)}",
        f"settle_error_deg = {settle_error:.4g}",
        f"coupling_rated_phase_deg = {coupling_phase:.4g}",
        f"coupling_rated_gain_db = {coupling_gain:.4g}",
        f"bad_write_change_deg = {bad_write_change:.4g}",
        f"accepted_points = {time.size}",
        f"cpu_s = {cpu_s:.4g}",
        f"settle_error_deg set by channel {settle_channel} at the update at {settle_update} ns",
    ]
    lines += [f"missed: {miss}" for miss in missed]
    return lines


# the tile's small-signal bench: channel 0 is the victim, the other three share the aggressor state
STATES = (0, 1, 2, 3)
PORT_NODES = ["tile_in"] + [f"ant_load{channel}_{side}" for channel in CHANNELS for side in ("p", "n")]


def ac_file(victim, aggressor):
    return f"ac_v{victim}_a{aggressor}.txt"


def element_reflection(frequency, pin, line, inductance, z0=50.0):
    """Reflection into an element's rf_in from the voltages on each side of its input wire.

    Every current into rf_in passes the wire's series inductance, so (pin - line) / (j w L) is it.
    """
    current = (pin - line) / (2j * math.pi * frequency * inductance)
    if np.any(current == 0):
        raise MeasureError("no current into an element's input, so its reflection is undefined")
    impedance = pin / current
    return (impedance - z0) / (impedance + z0)


def read_pattern(path, inductance):
    """Frequencies, S11, each channel's differential S21 and each element's input reflection of one pattern.

    The tile is driven from port 1 alone with a 1 V emf behind 50 ohm, so the
    port voltages give the first column of the nine-port's S-matrix: S11 is
    2 v1 - 1 and Sk1 is 2 vk.
    """
    frequency, values = read_complex_wrdata(path, vectors=len(PORT_NODES) + 2 * len(CHANNELS))
    ports = values[:len(PORT_NODES)]
    s11 = 2 * ports[0] - 1
    gains = {channel: (2 * ports[1 + 2 * channel] - 2 * ports[2 + 2 * channel]) / math.sqrt(2) for channel in CHANNELS}
    pins = values[len(PORT_NODES):]
    reflections = {channel: element_reflection(frequency, pins[2 * channel], pins[2 * channel + 1], inductance)
                   for channel in CHANNELS}
    return frequency, s11, gains, reflections


def sparams_report(patterns, carrier_hz=CARRIER_HZ):
    """Figure and label lines of the tile's small-signal bench from {(victim, aggressor): pattern}."""
    missing = [(v, a) for v in STATES for a in STATES if (v, a) not in patterns]
    if missing:
        raise MeasureError(f"patterns missing: {missing}")
    frequency = patterns[0, 0][0]
    at = int(np.argmin(np.abs(frequency - carrier_hz)))
    if abs(frequency[at] - carrier_hz) > 1e6:
        raise MeasureError(f"no point at {carrier_hz / 1e9:g} GHz")

    s11 = {key: float(np.max(20 * np.log10(np.abs(pattern[1])))) for key, pattern in patterns.items()}
    s11_max, s11_where = pick_worst(s11, "max")

    # the victim's 110 GHz transfer as the other three move together between two states
    phase = {}
    gain = {}
    for victim in STATES:
        for first in STATES:
            for second in STATES:
                if second <= first:
                    continue
                a = patterns[victim, first][2][VICTIM][at]
                b = patterns[victim, second][2][VICTIM][at]
                phase[victim, first, second] = abs(float(np.degrees(np.angle(b / a))))
                gain[victim, first, second] = abs(20 * math.log10(abs(b) / abs(a)))
    coupling_phase, phase_where = pick_worst(phase, "max")
    coupling_gain, gain_where = pick_worst(gain, "max")

    # each element's input reflection between two of its own states, the others held
    change = {}
    for channel in CHANNELS:
        for first_key, first in patterns.items():
            for second_key, second in patterns.items():
                own = [key[0] if channel == VICTIM else key[1] for key in (first_key, second_key)]
                others = [key[1] if channel == VICTIM else key[0] for key in (first_key, second_key)]
                if own[0] >= own[1] or others[0] != others[1]:
                    continue
                step = np.abs(first[3][channel] - second[3][channel])
                worst = int(np.argmax(step))
                change[channel, first_key, second_key, float(frequency[worst])] = float(step[worst])
    reflection, (channel, first_key, second_key, hertz) = pick_worst(change, "max")

    return [
        f"s11_max_db = {s11_max:.4g}",
        f"coupling_phase_deg = {coupling_phase:.4g}",
        f"coupling_gain_db = {coupling_gain:.4g}",
        f"reflection_change_max = {reflection:.4g}",
        f"s11_max_db set by victim state {s11_where[0]} and aggressor state {s11_where[1]}",
        f"coupling_phase_deg set by victim state {phase_where[0]}, aggressors from {phase_where[1]} to {phase_where[2]}",
        f"coupling_gain_db set by victim state {gain_where[0]}, aggressors from {gain_where[1]} to {gain_where[2]}",
        f"reflection_change_max set by channel {channel} between patterns {first_key} and {second_key} "
        f"at {hertz / 1e9:g} GHz",
    ]
