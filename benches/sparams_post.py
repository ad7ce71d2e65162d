#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.files import read_sp_wrdata, round_trip_touchstone  # noqa: E402
from measure.sparams import sparams_figures  # noqa: E402

STATES = 4


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    # figures come from the Touchstone files as read back
    networks = []
    for state in range(STATES):
        frequency, s = read_sp_wrdata(folder / f"sp_state{state}.txt")
        networks.append(round_trip_touchstone(folder / f"state{state}.s3p", frequency, s))

    figures, labels = sparams_figures(networks)

    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"{name} set by {where}" for name, where in labels.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"sparams_post: {error}", file=sys.stderr)
        sys.exit(1)
