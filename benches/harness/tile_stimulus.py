#!/usr/bin/env python3
"""Control words and gated tone of the tile's write bench (generated include, not committed)."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.element import CARRIER_HZ  # noqa: E402
from measure.tile import (CLOCK_PERIOD_NS, FIRST_EDGE_NS, OTHER_TILE_ID, TILE_ID, TONE_FALL,  # noqa: E402
                          TONE_RISE, UPDATES, WRITES, address, source_dbm, tone_windows)

EDGE_NS = 0.05
NS = 1e-9


def levels(values):
    """PWL points (ns, fraction of vddd) of a signal that holds values[edge] around each clock edge.

    A value is set up at the falling clock edge ahead of its rising edge and held to the one after.
    """
    points = [(0.0, values.get(FIRST_EDGE_NS, 0))]
    for edge in range(FIRST_EDGE_NS + CLOCK_PERIOD_NS, UPDATES[-1] + CLOCK_PERIOD_NS, CLOCK_PERIOD_NS):
        value = values.get(edge, 0)
        change = edge - CLOCK_PERIOD_NS / 2
        if value != points[-1][1]:
            points += [(change, points[-1][1]), (change + EDGE_NS, value)]
    return points


def source(name, node, points):
    """A PWL source in units of vddd behind 50 ohm."""
    pairs = [f"{time:.10g}n {{{value}*vddd}}" for time, value in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return f"v{name} {name}_src 0 pwl(" + "\n+ ".join(rows) + f")\nr{name} {name}_src {node} 50"


def main():
    try:
        windows = tone_windows()
    except MeasureError as error:
        sys.exit(f"tile_stimulus: {error}")

    words = {}
    for edge, kind, channel, state in WRITES:
        tile = OTHER_TILE_ID if kind == "foreign" else TILE_ID
        words[edge] = (kind == "broadcast", address(tile, channel or 0), 4 + state)

    lines = ["* control words of the tile's write bench, 50 MHz, 50 ps edges through 50 ohm"]

    # clock: a vertex just past the bridge's upper threshold, so a time point falls on the crossing
    clock = [(0.0, 0)]
    for edge in range(FIRST_EDGE_NS, UPDATES[-1] + 1, CLOCK_PERIOD_NS):
        clock += [(edge, 0), (edge + 0.0276, 0.552), (edge + EDGE_NS, 1), (edge + 10, 1), (edge + 10 + EDGE_NS, 0)]
    lines.append(source("clk", "clk", clock))
    lines.append(source("rst", "rst_n", [(0.0, 0), (2.0, 0), (2.0 + EDGE_NS, 1)]))

    lines.append(source("strobe", "strobe", levels({edge: 1 for edge in words})))
    lines.append(source("broadcast", "broadcast", levels({edge: int(word[0]) for edge, word in words.items()})))
    lines.append(source("update", "update", levels({edge: 1 for edge in UPDATES})))
    for bit in range(4):
        values = {edge: (word[1] >> bit) & 1 for edge, word in words.items()}
        lines.append(source(f"addr{bit}", f"addr{bit}", levels(values)))
    for bit in range(3):
        values = {edge: (word[2] >> bit) & 1 for edge, word in words.items()}
        lines.append(source(f"data{bit}", f"data{bit}", levels(values)))

    lines.append(f"* tile id {TILE_ID}, strapped")
    for bit in range(2):
        rail = "vddd" if (TILE_ID >> bit) & 1 else "0"
        lines.append(f"rtile_id{bit} tile_id{bit} {rail} 50")

    # tone: zero outside the windows, each window at its level
    amplitude = math.sqrt(8 * 50 * 10 ** (source_dbm() / 10) * 1e-3)
    gate = [(0.0, 0.0)]
    for start, stop, level in windows:
        if start <= gate[-1][0]:
            sys.exit("tile_stimulus: tone windows overlap or start at 0")
        gate += [(start, 0.0), (start + TONE_RISE, level), (stop - TONE_FALL, level), (stop, 0.0)]
    lines.append(f"* tone, {source_dbm():.2f} dBm available at the tile input, windows around the read updates")
    pairs = [f"{time:.6e} {value:.6g}" for time, value in gate]
    lines.append("vtone_gate tone_gate 0 pwl(" + "\n+ ".join(" ".join(pairs[start:start + 4])
                                                          for start in range(0, len(pairs), 4)) + ")")
    lines.append(f"btone tone_emf 0 v = {amplitude:.6e} * v(tone_gate) * sin({2 * math.pi * CARRIER_HZ:.12e} * time)")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
