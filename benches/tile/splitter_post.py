#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.post import run  # noqa: E402
from measure.splitter import splitter_report  # noqa: E402


def main(folder):
    print("\n".join(splitter_report(folder)))


if __name__ == "__main__":
    run("splitter_post", main)
