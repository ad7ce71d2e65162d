import math

import numpy as np

from measure import MeasureError
from measure.demod import crossing_time, tone_phasor
from measure.element import CARRIER_HZ, STATE_STEP_DEG
from measure.sparams import wrap_degrees
from measure.worst import pick_worst
from measure.write import STATE_TOLERANCE_DEG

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
# in state 0, single writes fill the shadows, and a write to the other tile comes last; update
# takes the shadows on the edges in UPDATES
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
UPDATES = [65, 145, 205, 225]

# the updates read with the tone on: all four switch; three switch while channel 0 holds,
# at the rated carrier; nothing moves, after the write to the other tile
READ_UPDATES = {145: "nominal", 205: "rated", 225: "nominal"}
VICTIM = 0
COUPLING_UPDATE = 205
BAD_WRITE_UPDATE = 225
STOP_NS = 226.8

# carrier at each element's rf_in (dBm available from 50 ohm), and its loss from the tile input
# through the splitter and a feed line at typical (the splitter bench's loss beyond division)
NOMINAL_DBM = -25.0
RATED_DBM = -15.0
DIVISION_DB = 10 * math.log10(4)
SPLIT_FEED_LOSS_DB = 1.61

# reads around each update edge: before it, 1 ns after (settling), and settled
BEFORE = 0.2 * NS
SETTLE_AT = 1.0 * NS
SETTLED_AT = 1.6 * NS

# tone gate: on from 0.4 ns before the edge to 1.7 ns after, with a 0.1 ns rise and 0.03 ns fall
TONE_LEAD = 0.4 * NS
TONE_TAIL = 1.7 * NS
TONE_RISE = 0.1 * NS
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


def tone_windows():
    """(start, stop, level) of each tone window in s, level 1 at the nominal carrier."""
    windows = []
    for update, carrier in READ_UPDATES.items():
        level = 10 ** ((RATED_DBM - NOMINAL_DBM) / 20) if carrier == "rated" else 1.0
        windows.append((update * NS - TONE_LEAD, update * NS + TONE_TAIL, level))
    return windows


def source_dbm():
    """Available power of the tile's source that puts the nominal carrier at each element."""
    return NOMINAL_DBM + DIVISION_DB + SPLIT_FEED_LOSS_DB


def update_times(time, clock):
    """50% crossing of the clock at each read update edge."""
    level = 0.5 * (clock.min() + clock.max())
    return {update: crossing_time(time, clock, level, "rising", (update - 1) * NS) for update in READ_UPDATES}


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
    for update in READ_UPDATES:
        load = edges[update]
        for channel in CHANNELS:
            reads[update, channel] = {name: phasor(channel, load + offset) for name, offset in
                                      (("before", -BEFORE), ("settle", SETTLE_AT), ("settled", SETTLED_AT))}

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
    settle = {(update, channel): abs(degrees(read["settle"] / read["settled"]))
              for (update, channel), read in reads.items() if update != BAD_WRITE_UPDATE}
    settle_error, (settle_update, settle_channel) = pick_worst(settle, "max")

    # the victim at the rated carrier while the other three switch
    victim = reads[COUPLING_UPDATE, VICTIM]
    coupling_phase = abs(degrees(victim["settled"] / victim["before"]))
    coupling_gain = abs(20 * math.log10(abs(victim["settled"]) / abs(victim["before"])))

    # the update after the write to the other tile
    foreign = {channel: max(abs(degrees(reads[BAD_WRITE_UPDATE, channel][name] / reads[BAD_WRITE_UPDATE, channel]["before"]))
                            for name in ("settle", "settled")) for channel in CHANNELS}
    foreign_change, foreign_channel = pick_worst(foreign, "max")

    lines += [
        f"targets_ok = {total - len(missed)}",
        f"targets_total = {total}",
        f"targets_missed = {len(missed)}",
        f"settle_error_deg = {settle_error:.4g}",
        f"coupling_rated_phase_deg = {coupling_phase:.4g}",
        f"coupling_rated_gain_db = {coupling_gain:.4g}",
        f"bad_write_change_deg = {foreign_change:.4g}",
        f"accepted_points = {time.size}",
        f"cpu_s = {cpu_s:.4g}",
        f"settle_error_deg set by channel {settle_channel} at the update at {settle_update} ns",
        f"bad_write_change_deg set by channel {foreign_channel}",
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
    from measure.files import read_complex_wrdata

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
