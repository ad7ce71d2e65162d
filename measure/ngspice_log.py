import math
import re
from pathlib import Path

from measure import MeasureError

TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.MULTILINE)


TRANSIENT_POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)


def _rusage_sum(path, pattern, runs, what, convert):
    """Sum of one rusage figure over the transient analyses of an ngspice log, which must report exactly runs of them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    found = pattern.findall(path.read_text(errors="replace"))
    if len(found) != runs:
        raise MeasureError(f"{path.name} has {len(found)} transient {what}s, expected {runs}")
    try:
        values = [convert(value) for value in found]
    except ValueError:
        raise MeasureError(f"{path.name} has a transient {what} that is not a number") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasureError(f"{path.name} has a negative or infinite transient {what}")
    return sum(values)


def transient_seconds(path, runs=1):
    """CPU time of the transient analyses that an ngspice log reports with rusage trantime, summed.

    The log must report exactly runs analyses, so a run that stopped early
    or a deck that lost its rusage line fails.
    """
    return _rusage_sum(path, TRANSIENT_TIME, runs, "analysis time", float)


def transient_points(path, runs=1):
    """Accepted time points of the transient analyses that an ngspice log reports with rusage tranpoints, summed."""
    return _rusage_sum(path, TRANSIENT_POINTS, runs, "time point count", int)
