#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.channel import power_report, read_power_states  # noqa: E402
from measure.element import STATES  # noqa: E402
from measure.ngspice_log import transient_points, transient_seconds  # noqa: E402
from measure.post import run  # noqa: E402


def small_signal_gains(log):
    gains = {}
    for state in STATES:
        found = re.findall(rf"^small_signal_gain_s{state}_db\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"run.log has {len(found)} small-signal gains of state {state}, expected 1")
        gains[state] = float(found[0])
    return gains


def main(folder):
    log = (folder / "run.log").read_text(errors="replace")
    print("\n".join(power_report(read_power_states(folder), small_signal_gains(log))))
    print(f"cpu_s = {transient_seconds(folder / 'run.log', runs=len(STATES)):.4g}")
    print(f"tran_points = {transient_points(folder / 'run.log', runs=len(STATES))}")


if __name__ == "__main__":
    run("channel_power_post", main)
