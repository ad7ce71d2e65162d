#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.post import run  # noqa: E402
from measure.demod import crossing_time, relative_phase  # noqa: E402
from measure.files import read_real_wrdata  # noqa: E402
from measure.sparams import wrap_degrees  # noqa: E402
from measure.worst import pick_worst  # noqa: E402

CARRIER_HZ = 110e9
NS = 1e-9

# clock edges that take a word, and the state each one loads; None is the foreign address
LOADS = [(45, 0), (85, 1), (105, 3), (125, 0), (145, 2), (165, None)]
SETTLE_AT = 1 * NS
SETTLED_AT = 3 * NS
BEFORE = 1 * NS
STATE_STEP_DEG = 90.0
STATE_TOLERANCE_DEG = 15.0


def load_times(time, clock):
    level = 0.5 * (clock.min() + clock.max())
    return [crossing_time(time, clock, level, "rising", (edge - 1) * NS) for edge, _ in LOADS]


def driver_delay(time, difference, load, before, after):
    """Clock crossing to the switch driver's output crossing, for a driver that flips at this load."""
    if (before > 0) == (after > 0):
        return None
    direction = "rising" if after > 0 else "falling"
    return crossing_time(time, difference, 0.0, direction, load) - load


def cpu_seconds(folder):
    log = (folder / "run.log").read_text(errors="replace")
    match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise MeasureError("run.log has no transient analysis time")
    return float(match.group(1))


def main(folder):
    time, (tone, output, clock, select, invert) = read_real_wrdata(folder / "write_wave.txt", vectors=5)
    loads = load_times(time, clock)

    def phase(start):
        return relative_phase(time, output, tone, CARRIER_HZ, start)

    settled = {edge: phase(load + SETTLED_AT) for (edge, _), load in zip(LOADS, loads)}

    # settling of the four state loads against the new state's phase
    # a settled phase more than 15 degrees off its step from state 0 is not trusted, and the
    # step itself is the target instead, so that a missed or late load reads as the whole step
    first_state = phase(loads[1] - BEFORE)
    settle = {}
    held = []
    for (edge, state), load in zip(LOADS[1:], loads[1:]):
        if state is None:
            continue
        expected = first_state + STATE_STEP_DEG * state
        target = settled[edge]
        if abs(float(wrap_degrees(target - expected))) > STATE_TOLERANCE_DEG:
            target = expected
            held.append(edge)
        settle[edge] = abs(float(wrap_degrees(phase(load + SETTLE_AT) - target)))
    settle_error, settle_edge = pick_worst(settle, "max")

    # states against the second state-0 load; state 0 itself is the enable write's state,
    # read 39 ns after it, just before the state-1 load, once the bias has settled
    reference = settled[125]
    measured = {state: settled[edge] for edge, state in LOADS[1:] if state not in (None, 0)}
    measured[0] = phase(loads[1] - BEFORE)
    reached = {}
    for state in sorted(measured):
        step = float(wrap_degrees(measured[state] - reference))
        reached[state] = abs(float(wrap_degrees(step - STATE_STEP_DEG * state))) <= STATE_TOLERANCE_DEG
        print(f"state_{state}_step_deg = {step:.4g}")
    states_ok = sum(reached.values())

    # foreign address
    foreign_load = loads[-1]
    before = phase(foreign_load - BEFORE)
    foreign_change = max(abs(float(wrap_degrees(phase(foreign_load + at) - before))) for at in (SETTLE_AT, SETTLED_AT))

    # clock to switch driver
    delays = []
    for index in range(1, len(LOADS)):
        load = loads[index]
        for name, trace in (("sel", select), ("sw", invert)):
            ahead = float(trace[time.searchsorted(load - 0.2 * NS)])
            behind = float(trace[time.searchsorted(load + 2 * NS)])
            delay = driver_delay(time, trace, load, ahead, behind)
            if delay is not None:
                delays.append(((name, LOADS[index][0]), delay))
    if not delays:
        raise MeasureError("no switch driver changed state")
    delay, delay_where = pick_worst(delays, "max")

    print(f"settle_error_deg = {settle_error:.4g}")
    print(f"states_ok = {states_ok}")
    print(f"foreign_change_deg = {foreign_change:.4g}")
    print(f"driver_delay_ns = {delay / NS:.4g}")
    print(f"accepted_points = {time.size}")
    print(f"cpu_s = {cpu_seconds(folder):.4g}")
    print(f"settle_error_deg set by the load at {settle_edge} ns")
    for edge in held:
        print(f"the load at {edge} ns settled off its expected step, so it is held to the expected phase")
    print(f"driver_delay_ns set by the {delay_where[0]} driver at {delay_where[1]} ns")


if __name__ == "__main__":
    run("write_post", main)
