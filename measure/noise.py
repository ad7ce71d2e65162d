import re
from pathlib import Path

from measure import MeasureError

# a device's own sources print with spaces in their names, and are not matched
LINE = re.compile(r"^(onoise_\S+|inoise_spectrum|frequency)\s*=\s*([-+0-9.eE]+)\s*$")


def read_noise_print(path):
    """Values by name from an ngspice 'print all' of a single-point noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for name in ("onoise_spectrum", "frequency"):
        if name not in found:
            raise MeasureError(f"{path.name} has no {name}")
    return found
