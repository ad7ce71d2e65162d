import re
from typing import NamedTuple

import numpy as np

from measure import MeasureError
from measure.files import read_real_wrdata
from measure.netlist import leaf_instances
from measure.worst import pick_worst

# stage currents that the bias_sag bench reads, each as the voltage across its own resistor:
# the node above it and the node below it (None for ground)
STAGE_NODES = {
    "ce_i": ("xdut.xsteer.xbuffer_i.e", None),
    "ce_q": ("xdut.xsteer.xbuffer_q.e", None),
    "sel_i": ("xdut.xbalun_net.ret_feed", "xdut.xbalun_net.balun_ret"),
    "sel_q": ("xdut.vcc_front", "xdut.xsteer.dump"),
    "diff_tail": ("xdut.xdiff_stage.xdiff.tail", None),
    "gilbert_tail": ("xdut.xgilbert_stage.xgilbert.tail_e", None),
    "gilbert_sink_a": ("xdut.xgilbert_stage.xgilbert.sink_a", None),
    "gilbert_sink_b": ("xdut.xgilbert_stage.xgilbert.sink_b", None),
    "switch_sel": ("xdut.xbias.xdriver_sel.tail_e", None),
    "switch_invert": ("xdut.xbias.xdriver_invert.tail_e", None),
}
STAGES = tuple(STAGE_NODES)
BIAS_PATH = ".xbias.xref."


class Plan(NamedTuple):
    """What a bias bench reads: stages by the voltage across a resistor, bias cells by path,
    stages read by the collector current of every HBT under a path, and the reference pins."""

    stage_nodes: dict
    bias_paths: tuple
    current_stage_path: str = ""
    pins: tuple = ("iref",)


# the element alone, as benches/element/bias_sag.sp instantiates it
ELEMENT = Plan(STAGE_NODES, (BIAS_PATH,))

# the channel, as benches/channel/channel_supply.sp instantiates it: the element's stages under
# its own instance, and each signal HBT of the driver as a stage of its own, read by its current
DRIVER_PATH = "xdut.xdriver."
DRIVER_BIAS_PATH = ".xdriver.xbias."
CHANNEL = Plan(
    {stage: tuple(node and node.replace("xdut.", "xdut.xelement.", 1) for node in nodes)
     for stage, nodes in STAGE_NODES.items()},
    (".xelement" + BIAS_PATH, DRIVER_BIAS_PATH),
    DRIVER_PATH,
    ("iref", "iref_drv"),
)
PLANS = {"element": ELEMENT, "channel": CHANNEL}

# every figure is the mean over the last 2 ns of its 40 ns run
WINDOW_S = (38e-9, 40e-9)

# a bias device that carries less than this is off (leakage is picoamps, the shift's feed ten microamps)
CONDUCTING_A = 1e-6

# the die supply of the sag run, and how far the bench may leave it
SAG_VCC_V = 2.30
SAG_VCC_TOLERANCE_V = 0.002
SAG_IREF_SCALE = 1.15


def _voltage(net):
    return "0" if net == "0" else f"v({net})"


def _current(path):
    return f"@q.{path}.qnpn13g2[ic]"


def _device_name(path, plan):
    """A bias device's name: the instance alone for one bias cell, with its cell's path for more."""
    if len(plan.bias_paths) == 1:
        return path.rsplit(".", 1)[-1]
    return path.split(".", 1)[-1]


def bias_devices(netlist, plan=ELEMENT):
    """(name, collector vector, emitter vector, current vector) of every npn13G2 in the plan's bias cells."""
    devices = []
    found = set()
    for path, _, pins in leaf_instances(netlist, ["npn13g2"]):
        for bias_path in plan.bias_paths:
            if bias_path in path:
                devices.append((_device_name(path, plan), _voltage(pins[0]), _voltage(pins[2]), _current(path)))
                found.add(bias_path)
                break
    for bias_path in plan.bias_paths:
        if bias_path not in found:
            raise MeasureError(f"the netlist has no npn13G2 in the bias cell under {bias_path.strip('.')}")
    return devices


def stage_devices(netlist, plan=ELEMENT):
    """(name, collector vector, emitter vector, current vector) of every HBT under the plan's
    current_stage_path that is in no bias cell; each is a stage read by its current."""
    if not plan.current_stage_path:
        return []
    devices = []
    for path, _, pins in leaf_instances(netlist, ["npn13g2"]):
        if path.startswith(plan.current_stage_path) and not any(bias in path for bias in plan.bias_paths):
            devices.append((path[len("xdut."):], _voltage(pins[0]), _voltage(pins[2]), _current(path)))
    if not devices:
        raise MeasureError(f"the netlist has no npn13G2 under {plan.current_stage_path.rstrip('.')}")
    return devices


def columns(netlist, plan=ELEMENT):
    """The vectors that the bench writes after each run, in order: supply, pins, stages, bias devices."""
    vectors = ["v(vcc)"] + [f"v({pin})" for pin in plan.pins]
    for plus, minus in plan.stage_nodes.values():
        vectors += [f"v({plus})"] + ([f"v({minus})"] if minus else [])
    for _, collector, emitter, current in stage_devices(netlist, plan) + bias_devices(netlist, plan):
        vectors += [vector for vector in (collector, emitter) if vector != "0"] + [current]
    unique = []
    for vector in vectors:
        if vector not in unique:
            unique.append(vector)
    return unique


def window_means(path, vectors, window=WINDOW_S):
    """Time-weighted mean of each vector of a wrdata file over the window, by vector."""
    time, values = read_real_wrdata(path, len(vectors))
    start, stop = window
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{path}: the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    means = {}
    for vector, trace in zip(vectors, values):
        samples = np.interp(grid, time, trace)
        means[vector] = float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))
    return means


def stage_voltages(means, plan=ELEMENT, stages=()):
    """Each stage's reading from the window means: the voltage across its resistor, or, for each of
    stages (from stage_devices), the collector current of a stage read by its current."""
    result = {}
    for stage, (plus, minus) in plan.stage_nodes.items():
        result[stage] = means[f"v({plus})"] - (means[f"v({minus})"] if minus else 0.0)
    for stage, _, _, current in stages:
        result[stage] = means[current]
    return result


def stage_shifts(nominal, sag, scale, stages=STAGES):
    """Change of each stage current from the nominal run to the sag run, in percent, less the reference's own change.

    A stage that collapses or reverses reads as a shift of -100% or beyond.
    """
    if not scale > 0:
        raise MeasureError(f"the reference scale {scale} is not positive")
    shifts = {}
    for stage in stages:
        if stage not in nominal or stage not in sag:
            raise MeasureError(f"no reading of {stage} in both runs")
        if not nominal[stage] > 0:
            raise MeasureError(f"the nominal {stage} reads {nominal[stage]} V, so the stage is off at the corner's own supply")
        shifts[stage] = 100.0 * (sag[stage] / (nominal[stage] * scale) - 1.0)
    return shifts


def largest_shift(shifts):
    """Magnitude of the largest stage shift and the stage that sets it."""
    return pick_worst({stage: abs(shift) for stage, shift in shifts.items()}, "max")


def smallest_conducting_vce(devices, means):
    """Smallest collector-emitter voltage of a bias device that conducts, and that device."""
    conducting = {}
    for name, collector, emitter, current in devices:
        vce = means.get(collector, 0.0) - means.get(emitter, 0.0)
        if means[current] > CONDUCTING_A:
            conducting[name] = vce
    if not conducting:
        raise MeasureError("no bias device conducts")
    return pick_worst(conducting, "min")


def check_columns(log, vectors, runs=2):
    """The bench echoes the vectors that it writes after each run; they must be the ones that the netlist gives."""
    found = re.findall(r"^bias_sag_columns\s*=\s*(.*)$", log, re.MULTILINE)
    if len(found) != runs:
        raise MeasureError(f"run.log has {len(found)} bias_sag_columns lines, expected {runs}")
    for line in found:
        written = line.split()
        if written == vectors:
            continue
        missing = [vector for vector in vectors if vector not in written]
        extra = [vector for vector in written if vector not in vectors]
        raise MeasureError(f"the bench writes other vectors than the netlist needs (missing {missing}, extra {extra})")


def sag_figures(netlist, log, nominal_path, sag_path, plan=ELEMENT):
    """Figures of one bias_sag run: stage_shift_max_pct, iref_headroom_sag_v, bias_vce_min_v and what sets them.

    With more than one reference pin, iref_headroom_sag_v is the least of them and
    headrooms holds each. With stages read by their current, stage_vce_min is the
    smallest collector-emitter voltage of a conducting one in the nominal run, and its device.
    """
    vectors = columns(netlist, plan)
    check_columns(log, vectors)
    nominal = window_means(nominal_path, vectors)
    sag = window_means(sag_path, vectors)

    die = sag["v(vcc)"]
    if abs(die - SAG_VCC_V) > SAG_VCC_TOLERANCE_V:
        raise MeasureError(f"the sag run held the die at {die:.4f} V, not {SAG_VCC_V} V")

    stages = stage_devices(netlist, plan)
    readings_nominal = stage_voltages(nominal, plan, stages)
    shifts = stage_shifts(readings_nominal, stage_voltages(sag, plan, stages), SAG_IREF_SCALE,
                          tuple(readings_nominal))
    shift, stage = largest_shift(shifts)
    vce, device = smallest_conducting_vce(bias_devices(netlist, plan), nominal)
    stage_vce = smallest_conducting_vce(stages, nominal) if stages else None
    headrooms = {pin: die - sag[f"v({pin})"] for pin in plan.pins}
    headroom, pin = pick_worst(headrooms, "min")
    return {"stage_shift_max_pct": shift, "stage_shift_stage": stage, "shifts": shifts,
            "vcc_die_sag_v": die, "iref_headroom_sag_v": headroom, "iref_headroom_pin": pin,
            "headrooms": headrooms, "bias_vce_min_v": vce, "bias_vce_device": device,
            "stage_vce_min": stage_vce}
