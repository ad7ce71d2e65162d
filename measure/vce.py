import re

from measure import MeasureError
from measure.netlist import leaf_instances, read_netlist

RATED_DBM = -15.0

# window (ns) of each case in the vce bench's run, as benches/element/vce.sp drives it: the
# element held in reset, each state, the enable-low write with its transition, and the
# enable-high write after the element has been disabled
CASES = [
    ("reset", 9.0, 9.73),
    ("state_0", 84.3, 84.93),
    ("state_1", 104.3, 104.93),
    ("state_3", 124.3, 124.93),
    ("state_2", 144.3, 144.93),
    ("enable_low", 165.0, 167.5),
    ("enable_high", 184.2, 185.6),
]

# windows (ns) with no tone, settled, where the channel's bench reads every HBT's DC collector-emitter
# voltage: in reset, enabled in state 0 before its tone, and disabled after the enable-low write
DC_WINDOWS = [
    ("dc_reset", 3.0, 8.9),
    ("dc_enabled", 80.0, 84.2),
    ("dc_disabled", 178.0, 184.1),
]

# the tone is on over each case's window, except over the first 1.2 ns of the enable-low
# transition, where the bias still holds and the element is still in state 0
TONE_WINDOWS = [(start, stop) if name != "enable_low" else (166.2, stop) for name, start, stop in CASES]

HBT_COUNT = re.compile(r"^hbt_count\s*=\s*(\d+)\s*$", re.MULTILINE)
VCE_MAX = re.compile(r"^vce_max_v\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def case_peaks(log):
    """Largest collector-emitter voltage of each case, as the vce script prints it, by case name."""
    peaks = {}
    for name, _, _ in CASES:
        found = re.findall(rf"^vce_{name}_v\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"run.log has {len(found)} vce_{name}_v lines, expected 1")
        value = float(found[0])
        if value <= 0:
            raise MeasureError(f"the {name} case has no time points in its window")
        peaks[name] = value
    return peaks


def checked_hbt_count(netlist, log):
    """Number of npn13G2 that ran, checked against the count in the log of the vce script.

    The script's device list is built from the cells before the run, so a
    cell that gained or lost an HBT since then fails here.
    """
    devices = leaf_instances(netlist, ["npn13g2"])
    if not devices:
        raise MeasureError("the netlist has no npn13G2")
    counts = HBT_COUNT.findall(log)
    if len(counts) != 1:
        raise MeasureError(f"run.log has {len(counts)} hbt_count lines, expected 1")
    if int(counts[0]) != len(devices):
        raise MeasureError(f"the vce script covers {counts[0]} HBTs, the netlist has {len(devices)}")
    if not VCE_MAX.search(log):
        raise MeasureError("run.log has no vce_max_v")
    return len(devices)


def read_run(folder):
    """Netlist that ran (the deck and the cells that signoff supplied) and the log of a vce run."""
    netlist = read_netlist(folder / "run.sp")
    if (folder / "cells.spice").is_file():
        netlist += "\n" + read_netlist(folder / "cells.spice")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return netlist, log.read_text(errors="replace")
