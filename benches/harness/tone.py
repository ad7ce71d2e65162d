#!/usr/bin/env python3
"""Gated 110 GHz tone for the write, write_step and vce benches (generated include, not committed)."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.element import CARRIER_HZ  # noqa: E402
from measure.vce import RATED_DBM, TONE_WINDOWS  # noqa: E402
from measure.write import TONE_DBM, TONE_FALL, TONE_RISE, step_read_times, tone_windows, write_tone_windows  # noqa: E402

NS = 1e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--step", action="store_true", help="the write_step bench's tone (default: the write bench's)")
    choice.add_argument("--vce", action="store_true", help="the vce bench's rated tone")
    args = parser.parse_args()

    dbm = TONE_DBM
    try:
        if args.vce:
            dbm = RATED_DBM
            windows = [(start * NS, stop * NS) for start, stop in TONE_WINDOWS]
        elif args.step:
            windows = tone_windows(step_read_times())
        else:
            windows = write_tone_windows()
    except MeasureError as error:
        sys.exit(f"tone: {error}")

    # gate: zero outside the windows, with a short rise and a shorter fall
    points = [(0.0, 0.0)]
    for start, stop in windows:
        if start <= points[-1][0] or stop - start <= TONE_RISE + TONE_FALL:
            sys.exit("tone: windows overlap, start at 0 or are too short")
        points += [(start, 0.0), (start + TONE_RISE, 1.0), (stop - TONE_FALL, 1.0), (stop, 0.0)]

    # open-circuit peak of a 50 ohm source with the given available power
    amplitude = math.sqrt(8 * 50 * 10 ** (dbm / 10) * 1e-3)

    # the sine is evaluated at every time point, so no vertex forces a first-order step
    # inside the windows, and the circuit's own truncation error sets the fine steps there
    print("vtone_gate tone_gate 0 pwl(")
    for time, value in points:
        print(f"+ {time:.6e} {value:g}")
    print("+ )")
    print(f"btone tone_emf 0 v = {amplitude:.6e} * v(tone_gate) * sin({2 * math.pi * CARRIER_HZ:.12e} * time)")


if __name__ == "__main__":
    main()
