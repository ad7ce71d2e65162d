#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.post import run  # noqa: E402
from measure.sparams import read_states, sparams_report  # noqa: E402


def main(folder):
    # figures come from the Touchstone files as read back
    networks = read_states(folder)
    print("\n".join(sparams_report(networks)))


if __name__ == "__main__":
    run("sparams_post", main)
