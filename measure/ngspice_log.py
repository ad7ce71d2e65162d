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
