from measure import MeasureError
from measure.demod import crossing_time, relative_phase
from measure.element import CARRIER_HZ, STATE_STEP_DEG
from measure.files import read_real_wrdata
from measure.sparams import wrap_degrees
from measure.worst import pick_worst

NS = 1e-9

# clock edges that take a word (ns), and the state each one loads; None is the foreign address
LOADS = [(45, 0), (85, 1), (105, 3), (125, 0), (145, 2), (165, None)]
SETTLE_AT = 1 * NS
SETTLED_AT = 3 * NS
BEFORE = 1 * NS
STATE_TOLERANCE_DEG = 15.0

# state 0 is read before the state-1 load, and the states are compared with the second state-0 load
FIRST_STATE_EDGE = 85
REFERENCE_EDGE = 125

# nominal carrier at rf_in, dBm available from 50 ohm
TONE_DBM = -25.0

# tone gate around each read: the rise, the lead from the end of the rise to the nominal read time,
# the hold after it, which covers the clock's 25 ps crossing delay and the two carrier periods read,
# and the fall; the rf network settles to 0.01 degree within 0.1 ns of the end of a 0.1 ns rise
TONE_RISE = 0.1 * NS
TONE_LEAD = 0.1 * NS
TONE_HOLD = 0.05 * NS
TONE_FALL = 0.03 * NS

# the write_step bench moves the select input from state 0 to state 1 at STEP_SWITCH, reads
# state 0 just before it, and reads the settling and the settled state as the write bench does
STEP_SWITCH = 0.35 * NS
STEP_BEFORE = 0.1 * NS


def read_times():
    """Nominal times (s) at which the write bench reads the output phase, each over two carrier periods.

    The tone must be on and settled at each of them. The actual reads move
    with the clock's 50% crossing, 25 ps after the edge.
    """
    times = [FIRST_STATE_EDGE * NS - BEFORE]
    for edge, state in LOADS[1:]:
        if state is None:
            times.append(edge * NS - BEFORE)
        times += [edge * NS + SETTLE_AT, edge * NS + SETTLED_AT]
    return sorted(times)


def step_read_times():
    """The write_step bench's reads: state 0, then the settling and the settled state 1."""
    return [STEP_SWITCH - STEP_BEFORE, STEP_SWITCH + SETTLE_AT, STEP_SWITCH + SETTLED_AT]


def tone_windows(reads):
    """Windows of the tone gate around reads, (start, stop) in s with the rise and fall inside.

    Windows that would overlap are merged.
    """
    windows = []
    for read in sorted(reads):
        start = read - TONE_LEAD - TONE_RISE
        stop = read + TONE_HOLD + TONE_FALL
        if start <= 0:
            raise MeasureError(f"the tone for the read at {read:.6g} s would start at or before 0")
        if windows and start <= windows[-1][1]:
            windows[-1] = (windows[-1][0], stop)
        else:
            windows.append((start, stop))
    if not windows:
        raise MeasureError("no reads, so no tone")
    return windows


def write_tone_windows():
    """The write bench's tone windows."""
    return tone_windows(read_times())


def load_times(time, clock):
    """50% crossing of each clock edge in LOADS."""
    level = 0.5 * (clock.min() + clock.max())
    return [crossing_time(time, clock, level, "rising", (edge - 1) * NS) for edge, _ in LOADS]


def driver_delay(time, difference, load, before, after):
    """Clock crossing to the switch driver's output crossing, for a driver that flips at this load."""
    if (before > 0) == (after > 0):
        return None
    direction = "rising" if after > 0 else "falling"
    return crossing_time(time, difference, 0.0, direction, load) - load


def read_wave(folder):
    """Time, then tone, output, clock, select and invert traces of the write bench."""
    return read_real_wrdata(folder / "write_wave.txt", vectors=5)


def write_report(time, traces, cpu_s):
    """Figure and label lines of the write bench."""
    tone, output, clock, select, invert = traces
    loads = dict(zip((edge for edge, _ in LOADS), load_times(time, clock)))

    def phase(start):
        return relative_phase(time, output, tone, CARRIER_HZ, start)

    # settling of the four state loads against the new state's phase, read 3 ns after the load;
    # a phase there more than 15 degrees off its step from state 0 is not trusted, and the
    # step itself is the target instead, so that a missed or late load reads as the whole step
    first_state = phase(loads[FIRST_STATE_EDGE] - BEFORE)
    settled = {}
    settle = {}
    held = []
    for edge, state in LOADS[1:]:
        if state is None:
            continue
        load = loads[edge]
        settled[edge] = phase(load + SETTLED_AT)
        expected = first_state + STATE_STEP_DEG * state
        target = settled[edge]
        if abs(float(wrap_degrees(target - expected))) > STATE_TOLERANCE_DEG:
            target = expected
            held.append(edge)
        settle[edge] = abs(float(wrap_degrees(phase(load + SETTLE_AT) - target)))
    settle_error, settle_edge = pick_worst(settle, "max")

    # states against the second state-0 load; state 0 itself is the enable write's state,
    # read 39 ns after it, just before the state-1 load, once the bias has settled
    reference = settled[REFERENCE_EDGE]
    measured = {state: settled[edge] for edge, state in LOADS[1:] if state not in (None, 0)}
    measured[0] = first_state
    steps = {}
    reached = {}
    for state in sorted(measured):
        steps[state] = float(wrap_degrees(measured[state] - reference))
        reached[state] = abs(float(wrap_degrees(steps[state] - STATE_STEP_DEG * state))) <= STATE_TOLERANCE_DEG
    states_ok = sum(reached.values())

    # foreign address
    foreign_edge = next(edge for edge, state in LOADS if state is None)
    foreign_load = loads[foreign_edge]
    before = phase(foreign_load - BEFORE)
    foreign_change = max(abs(float(wrap_degrees(phase(foreign_load + at) - before))) for at in (SETTLE_AT, SETTLED_AT))

    # clock to switch driver
    delays = []
    for edge, _ in LOADS[1:]:
        load = loads[edge]
        for name, trace in (("sel", select), ("sw", invert)):
            ahead = float(trace[time.searchsorted(load - 0.2 * NS)])
            behind = float(trace[time.searchsorted(load + 2 * NS)])
            delay = driver_delay(time, trace, load, ahead, behind)
            if delay is not None:
                delays.append(((name, edge), delay))
    if not delays:
        raise MeasureError("no switch driver changed state")
    delay, delay_where = pick_worst(delays, "max")

    lines = [f"state_{state}_step_deg = {step:.4g}" for state, step in steps.items()]
    lines += [
        f"settle_error_deg = {settle_error:.4g}",
        f"states_ok = {states_ok}",
        f"foreign_change_deg = {foreign_change:.4g}",
        f"driver_delay_ns = {delay / NS:.4g}",
        f"accepted_points = {time.size}",
        f"cpu_s = {cpu_s:.4g}",
        f"settle_error_deg set by the load at {settle_edge} ns",
    ]
    lines += [f"the load at {edge} ns settled off its expected step, so it is held to the expected phase"
              for edge in held]
    lines.append(f"driver_delay_ns set by the {delay_where[0]} driver at {delay_where[1]} ns")
    return lines


def step_check_report(free, fixed, cpu_s):
    """Figure and label lines of the write_step bench from the free and fixed runs' (time, (tone, output))."""
    phases = {}
    for name, (time, (tone, output)) in (("free", free), ("fixed", fixed)):
        phases[name] = [relative_phase(time, output, tone, CARRIER_HZ, at) for at in step_read_times()]

    # the write bench reads phase differences, a state step and a settling change, so those
    # are compared; the absolute phase carries the integration's dispersion in both runs
    compared = []
    for name, (first, second) in (("state step", (0, 1)), ("settling", (1, 2))):
        free_change = phases["free"][second] - phases["free"][first]
        fixed_change = phases["fixed"][second] - phases["fixed"][first]
        compared.append((name, abs(float(wrap_degrees(free_change - fixed_change)))))
    difference, where = pick_worst(compared, "max")
    offset = max(abs(float(wrap_degrees(a - b))) for a, b in zip(phases["free"], phases["fixed"]))

    return [
        f"step_check_deg = {difference:.4g}",
        f"absolute_offset_deg = {offset:.4g}",
        f"free_points = {free[0].size}",
        f"fixed_points = {fixed[0].size}",
        f"cpu_s = {cpu_s:.4g}",
        f"step_check_deg set by the {where}",
    ]
