import math
import re

from measure import MeasureError
from measure.netlist import leaf_instances
from measure.worst import pick_worst

# stage currents that the bias_sag bench reads, each as the voltage across its own resistor
STAGES = ("ce_i", "ce_q", "sel_i", "sel_q", "diff_tail", "gilbert_tail", "gilbert_sink_a",
          "gilbert_sink_b", "switch_sel", "switch_invert")
RUNS = ("nominal", "sag")

# a bias device that carries less than this is off (leakage is picoamps, the shift's feed ten microamps)
CONDUCTING_A = 1e-6

# the die supply of the sag run, and how far the bench may leave it
SAG_VCC_V = 2.30
SAG_VCC_TOLERANCE_V = 0.002

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
STAGE_LINE = re.compile(rf"^stage (\w+) (\w+) = (\S+)\s*$", re.MULTILINE)
HBT_LINE = re.compile(rf"^bias_hbt (\w+) vce = (\S+) ic = (\S+)\s*$", re.MULTILINE)


def _number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"{what} is {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def _single(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"run.log has {len(found)} {name} lines, expected 1")
    return _number(found[0], name)


def stage_readings(log):
    """Voltage across each stage's resistor in each run, as {run: {stage: volts}}."""
    readings = {run: {} for run in RUNS}
    for run, stage, value in STAGE_LINE.findall(log):
        if run not in readings:
            raise MeasureError(f"run.log names a run {run!r}")
        if stage not in STAGES:
            raise MeasureError(f"run.log names a stage {stage!r}")
        if stage in readings[run]:
            raise MeasureError(f"run.log gives the {run} {stage} twice")
        readings[run][stage] = _number(value, f"the {run} {stage}")
    for run in RUNS:
        missing = [stage for stage in STAGES if stage not in readings[run]]
        if missing:
            raise MeasureError(f"run.log has no {run} reading of {', '.join(missing)}")
    return readings


def stage_shifts(nominal, sag, scale):
    """Change of each stage current from the nominal run to the sag run, in percent, less the reference's own change.

    A stage that collapses or reverses reads as a shift of -100% or beyond.
    """
    if not scale > 0:
        raise MeasureError(f"the reference scale {scale} is not positive")
    shifts = {}
    for stage in STAGES:
        if stage not in nominal or stage not in sag:
            raise MeasureError(f"no reading of {stage} in both runs")
        if not nominal[stage] > 0:
            raise MeasureError(f"the nominal {stage} reads {nominal[stage]} V, so the stage is off at the corner's own supply")
        shifts[stage] = 100.0 * (sag[stage] / (nominal[stage] * scale) - 1.0)
    return shifts


def largest_shift(shifts):
    """Magnitude of the largest stage shift and the stage that sets it."""
    value, stage = pick_worst({stage: abs(shift) for stage, shift in shifts.items()}, "max")
    return value, stage


def bias_devices(netlist):
    """ngspice paths of every npn13G2 in the element's bias cell."""
    devices = [path for path, _, _ in leaf_instances(netlist, ["npn13g2"]) if ".xbias.xref." in path]
    if not devices:
        raise MeasureError("the netlist has no npn13G2 in the bias cell")
    return devices


def hbt_readings(log):
    """Collector-emitter voltage and collector current of each bias device, by instance name."""
    readings = {}
    for name, vce, current in HBT_LINE.findall(log):
        if name in readings:
            raise MeasureError(f"run.log gives bias device {name} twice")
        readings[name] = (_number(vce, f"the vce of {name}"), _number(current, f"the collector current of {name}"))
    return readings


def smallest_conducting_vce(devices, readings):
    """Smallest collector-emitter voltage of a bias device that conducts, and that device.

    Every device of the bias cell must have a reading, so a device added to the cell and not to
    the bench fails here.
    """
    names = [path.rsplit(".", 1)[-1] for path in devices]
    missing = [name for name in names if name not in readings]
    if missing:
        raise MeasureError(f"the bench reads no vce of {', '.join(missing)}")
    unknown = [name for name in readings if name not in names]
    if unknown:
        raise MeasureError(f"the bench reads {', '.join(unknown)}, which the bias cell does not have")
    conducting = {name: readings[name][0] for name in names if readings[name][1] > CONDUCTING_A}
    if not conducting:
        raise MeasureError("no bias device conducts")
    return pick_worst(conducting, "min")


def sag_figures(netlist, log):
    """Figures of one bias_sag run: stage_shift_max_pct, iref_headroom_sag_v, bias_vce_min_v and what sets them."""
    die = _single(log, "vcc_die_sag_v")
    if abs(die - SAG_VCC_V) > SAG_VCC_TOLERANCE_V:
        raise MeasureError(f"the sag run held the die at {die:.4f} V, not {SAG_VCC_V} V")
    scale = _single(log, "iref_scale_sag")
    headroom = _single(log, "iref_headroom_sag_v")
    readings = stage_readings(log)
    shifts = stage_shifts(readings["nominal"], readings["sag"], scale)
    shift, stage = largest_shift(shifts)
    vce, device = smallest_conducting_vce(bias_devices(netlist), hbt_readings(log))
    return {"stage_shift_max_pct": shift, "stage_shift_stage": stage, "shifts": shifts,
            "iref_headroom_sag_v": headroom, "bias_vce_min_v": vce, "bias_vce_device": device}
