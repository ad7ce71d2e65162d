import math
import re
from pathlib import Path

from measure import MeasureError
from measure.element import CARRIER_HZ
from measure.netlist import leaf_instances
from measure.worst import pick_worst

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


def read_state_noise(path):
    """Output noise densities (V/sqrt(Hz)) by device of one state of the element's noise bench."""
    path = Path(path)
    found = read_noise_print(path)
    for name in ("onoise_rsrc", "onoise_rload_p", "onoise_rload_n"):
        if name not in found:
            raise MeasureError(f"{path.name} has no {name}")
    if not math.isclose(found["frequency"], CARRIER_HZ, rel_tol=1e-6):
        raise MeasureError(f"{path.name} is not at {CARRIER_HZ / 1e9:g} GHz")
    return found


def kit_resistors(netlist):
    """Cell (rppd or rsil) of every kit resistor in a netlist, by instance path."""
    resistors = {path: cell for path, cell, _ in leaf_instances(netlist, ["rppd", "rsil"])}
    if not resistors:
        raise MeasureError("no rppd or rsil in the netlist")
    return resistors


def noise_report(resistors, states):
    """Figure and label lines of the noise bench from each state's densities, state 0 first."""
    lines = []
    figures = []
    for state, noise in enumerate(states):
        source = noise["onoise_rsrc"] ** 2
        load = noise["onoise_rload_p"] ** 2 + noise["onoise_rload_n"] ** 2
        total = noise["onoise_spectrum"] ** 2
        if source <= 0:
            raise MeasureError(f"state {state}: the source resistor gives no output noise")
        if total <= load:
            raise MeasureError(f"state {state}: the loads give all of the output noise")
        figures.append((state, 10 * math.log10((total - load) / source)))

        # the kit resistors must be noisy, or the figure reads low
        if state == 0:
            by_cell = {"rppd": 0.0, "rsil": 0.0}
            for path, cell in resistors.items():
                by_cell[cell] += noise.get(f"onoise_n.{path}.nr1", 0.0) ** 2
            for cell, power in by_cell.items():
                if power <= 0:
                    raise MeasureError(f"no {cell} resistor contributes noise")
                lines.append(f"{cell}_noise_share_pct = {100 * power / (total - load):.4g}")

    nf_db, worst_state = pick_worst(figures, "max")
    lines += [f"nf_s{state}_db = {value:.4g}" for state, value in figures]
    lines.append(f"nf_db = {nf_db:.4g}")
    lines.append(f"nf_db set by state {worst_state}")
    return lines
