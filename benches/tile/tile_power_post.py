#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.post import run  # noqa: E402
from measure.tile import CHANNELS  # noqa: E402
from measure.worst import pick_worst  # noqa: E402

FIGURE = re.compile(r"^(vcc_die_\d_v) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def main(folder):
    log = (folder / "run.log").read_text(errors="replace")
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    names = [f"vcc_die_{channel}_v" for channel in CHANNELS]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"run.log has no {', '.join(missing)}")
    die, channel = pick_worst({channel: found[f"vcc_die_{channel}_v"] for channel in CHANNELS}, "min")
    print(f"vcc_die_min_v = {die:.4f}")
    print(f"vcc_die_min_v set by channel {channel}")


if __name__ == "__main__":
    run("tile_power_post", main)
