import math
import re
from pathlib import Path

from measure import MeasureError

TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.MULTILINE)


def transient_seconds(path, runs=1):
    """CPU time of the transient analyses that an ngspice log reports with rusage trantime, summed.

    The log must report exactly runs analyses, so a run that stopped early
    or a deck that lost its rusage line fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    found = TRANSIENT_TIME.findall(path.read_text(errors="replace"))
    if len(found) != runs:
        raise MeasureError(f"{path.name} has {len(found)} transient analysis times, expected {runs}")
    try:
        seconds = [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"{path.name} has a transient analysis time that is not a number") from None
    if not all(math.isfinite(value) and value >= 0 for value in seconds):
        raise MeasureError(f"{path.name} has a negative or infinite transient analysis time")
    return sum(seconds)


TRANSIENT_POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)


def transient_points(path, runs=1):
    """Accepted time points of the transient analyses that an ngspice log reports with rusage tranpoints, summed.

    The log must report exactly runs analyses.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    found = TRANSIENT_POINTS.findall(path.read_text(errors="replace"))
    if len(found) != runs:
        raise MeasureError(f"{path.name} has {len(found)} transient time point counts, expected {runs}")
    try:
        points = [int(value) for value in found]
    except ValueError:
        raise MeasureError(f"{path.name} has a transient time point count that is not a whole number") from None
    if any(value < 0 for value in points):
        raise MeasureError(f"{path.name} has a negative transient time point count")
    return sum(points)
