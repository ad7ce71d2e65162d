#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.channel import cm_rejection, element_gains, reflection_change  # noqa: E402
from measure.post import run  # noqa: E402
from measure.sparams import read_states, sparams_report  # noqa: E402
from measure.worst import pick_worst  # noqa: E402


def main(folder):
    # the channel's figures come from the Touchstone files as read back, as the element's do
    networks = read_states(folder)
    print("\n".join(sparams_report(networks)))
    rejection, state = cm_rejection(networks)
    print(f"cm_rejection_db = {rejection:.4g}")
    print(f"cm_rejection_db set by state {state}")
    change, (first, second, hertz) = reflection_change(networks)
    print(f"reflection_change_max = {change:.4g}")
    print(f"reflection_change_max set by states {first} and {second} at {hertz / 1e9:g} GHz")
    gain, state = pick_worst(element_gains((folder / "run.log").read_text(errors="replace")), "min")
    print(f"element_gain_min_db = {gain:.4g}")
    print(f"element_gain_min_db set by state {state}")


if __name__ == "__main__":
    run("channel_sparams_post", main)
