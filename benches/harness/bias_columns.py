#!/usr/bin/env python3
"""Build a bias bench's column list from the cells: a save list and an ngspice script that
writes the supply, the reference pins, every stage's resistor nodes or current and every bias-cell npn13G2's collector,
emitter and current after each run (generated, not committed).
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.bias import PLANS, columns  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--saves", required=True, help="include file with the .save lines")
    parser.add_argument("--script", required=True, help="ngspice script that writes the columns of one run")
    parser.add_argument("--plan", choices=sorted(PLANS), default="element",
                        help="what the deck instantiates: the element alone or the channel")
    parser.add_argument("netlists", nargs="+", help="the deck that instantiates the design, then every cell file")
    args = parser.parse_args()

    try:
        vectors = columns("\n".join(Path(name).read_text() for name in args.netlists), PLANS[args.plan])
    except (MeasureError, OSError) as error:
        sys.exit(f"bias_columns: {error}")

    Path(args.saves).write_text("".join(f".save {vector}\n" for vector in vectors))
    script = [
        "*ng_script",
        f"echo \"bias_sag_columns = {' '.join(vectors)}\"",
        f"wrdata $columns_file {' '.join(vectors)}",
    ]
    Path(args.script).write_text("\n".join(script) + "\n")


if __name__ == "__main__":
    main()
