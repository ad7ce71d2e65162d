#!/usr/bin/env python3
"""Gated 110 GHz tone for the write and vce benches (generated include, not committed)."""
import argparse
import math
import sys

CARRIER_HZ = 110e9
RAMP_S = 0.3e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dbm", type=float, default=-25.0, help="available power from 50 ohm")
    parser.add_argument("--loads-ns", default="45,85,105,125,145,165",
                        help="clock edges that load a word, ns")
    parser.add_argument("--before-ns", type=float, default=2.0)
    parser.add_argument("--after-ns", type=float, default=3.5)
    args = parser.parse_args()

    try:
        loads = [float(item) * 1e-9 for item in args.loads_ns.split(",")]
    except ValueError:
        sys.exit(f"write_tone: bad --loads-ns '{args.loads_ns}'")
    if sorted(loads) != loads or len(set(loads)) != len(loads):
        sys.exit("write_tone: loads must be increasing")

    # open-circuit peak of a 50 ohm source with the given available power
    amplitude = math.sqrt(8 * 50 * 10 ** (args.dbm / 10) * 1e-3)

    # gate: zero outside the windows, with 0.3 ns ramps
    points = [(0.0, 0.0)]
    for index, load in enumerate(loads):
        start = load - args.before_ns * 1e-9
        stop = load + args.after_ns * 1e-9
        if start <= points[-1][0] or stop - start < 2 * RAMP_S:
            sys.exit("write_tone: windows overlap or are too short")
        points += [(start, 0.0), (start + RAMP_S, 1.0), (stop - RAMP_S, 1.0), (stop, 0.0)]

    # the sine is evaluated at every time point, so no vertex forces a first-order step
    # inside the windows, and the circuit's own truncation error sets the fine steps there
    print("vtone_gate tone_gate 0 pwl(")
    for time, value in points:
        print(f"+ {time:.6e} {value:g}")
    print("+ )")
    print(f"btone tone_emf 0 v = {amplitude:.6e} * v(tone_gate) * sin({2 * math.pi * CARRIER_HZ:.12e} * time)")


if __name__ == "__main__":
    main()
