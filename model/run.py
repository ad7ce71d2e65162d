#!/usr/bin/env python3
import csv
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.files import read_sp_wrdata  # noqa: E402
from measure.post import run  # noqa: E402
from measure.sparams import mixed_mode  # noqa: E402
from measure.worst import pick_worst  # noqa: E402
from model.blocks import FREQUENCIES_GHZ, check_sweep, read_blocks  # noqa: E402
from model.chain import STATES, noise_factor, rms_errors, sds21, state_errors  # noqa: E402

BLOCK_DECKS = ("front", "balun", "diff_buffer", "gilbert")
CENTRE = FREQUENCIES_GHZ.index(110)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# an ngspice log line that voids a run
FAILURES = ("error", "simulation interrupted", "aborted", "no such vector", "not found")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def spiceinit(pdk):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in OSDI:
        path = pdk / "libs.tech" / "ngspice" / "osdi" / model
        if not path.is_file():
            raise MeasureError(f"{path}: file not found")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def simulate(deck, folder, header, netlist, stdcells, init):
    """Run one deck of model/decks in its own folder, with the corner's header and netlist, and return its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    source = (ROOT / "model" / "decks" / f"{deck}.sp").read_text()
    title, _, body = source.partition("\n")
    text = "\n".join([title, f".include {header}", f".include {netlist}", f".include {stdcells}", body])
    (folder / "run.sp").write_text(text.replace("$ROOT", str(Path.cwd())))
    (folder / ".spiceinit").write_text(init)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "ROOT": str(Path.cwd())})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on the {deck} deck, see {folder / 'run.log'}")
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if any(word in line.lower() for word in FAILURES):
            raise MeasureError(f"{deck} deck: {line.strip()}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def transistor_gains(folder):
    gains = []
    for state in range(STATES):
        path = folder / f"element_state{state}.txt"
        frequency, s = read_sp_wrdata(path)
        check_sweep(path, frequency)
        differential, _ = mixed_mode(s)
        gains.append(differential[:, 1, 0])
    return np.array(gains)


def write_errors(path, by_source):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "state", "freq_ghz", "gain_db", "phase_deg", "gain_error_db", "phase_error_deg"])
        for source, errors in by_source.items():
            for state in range(STATES):
                for index, ghz in enumerate(FREQUENCIES_GHZ):
                    writer.writerow(
                        [source, state, ghz]
                        + [f"{errors[name][state, index]:.6g}" for name in ("gain_db", "phase_deg", "gain_error_db", "phase_error_deg")]
                    )


def block_lines(blocks):
    """Block figures at 110 GHz, for the log and the datasheet."""
    quadrature = blocks["quadrature"]
    selector = blocks["selector"]
    balun = blocks["balun"]
    buffer = blocks["diff_buffer"]
    gilbert = blocks["gilbert"]
    at = CENTRE
    split = quadrature["split_q_0"][at] / quadrature["split_i_0"][at]
    imbalance = balun["to_p"][at] / balun["to_n"][at]
    values = {
        "quadrature_ratio_db": 20 * np.log10(abs(split)),
        "quadrature_phase_deg": np.degrees(np.angle(split)),
        "selector_leak_s0_db": 20 * np.log10(abs(selector["leak_0"][at] / selector["selected_0"][at])),
        "selector_leak_s1_db": 20 * np.log10(abs(selector["leak_1"][at] / selector["selected_1"][at])),
        "balun_amplitude_imbalance_db": 20 * np.log10(abs(imbalance)),
        "balun_phase_imbalance_deg": np.degrees(np.angle(-imbalance)),
        "diff_buffer_gain_db": 20 * np.log10(abs(buffer["dd"][at])),
        "gilbert_straight_db": 20 * np.log10(abs(gilbert["dd_0"][at])),
        "gilbert_crossed_db": 20 * np.log10(abs(gilbert["dd_1"][at])),
        "gilbert_polarity_error_deg": np.degrees(np.angle(-gilbert["dd_1"][at] / gilbert["dd_0"][at])),
    }
    return [f"{name} = {value:.6g}" for name, value in values.items()]


def main(folder):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    pdk = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
    stdcells = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise MeasureError(f"{stdcells}: file not found")
    init = spiceinit(pdk)

    # block simulations, then the model
    folders = {deck: folder / deck for deck in BLOCK_DECKS}
    block_cpu = sum(simulate(deck, folders[deck], header, netlist, stdcells, init) for deck in BLOCK_DECKS)
    start = time.process_time()
    blocks = read_blocks(folders)
    model = state_errors([sds21(blocks, state) for state in range(STATES)])
    noise_db = np.array([10 * np.log10(noise_factor(blocks, state, kelvin)) for state in range(STATES)])
    model_cpu = time.process_time() - start

    # the element's own four states
    element_cpu = simulate("element", folder / "element", header, netlist, stdcells, init)
    transistors = state_errors(transistor_gains(folder / "element"))

    model_phase_rms, model_gain_rms = rms_errors(model)
    transistor_phase_rms, transistor_gain_rms = rms_errors(transistors)
    gap = abs(model_phase_rms[CENTRE] - transistor_phase_rms[CENTRE])
    nf_db, nf_state = pick_worst({state: noise_db[state, CENTRE] for state in range(STATES)}, "max")

    write_errors(folder / "model_errors.csv", {"model": model, "transistors": transistors})

    lines = [
        f"phase_rms_gap_deg = {gap:.6g}",
        f"phase_rms_deg = {model_phase_rms[CENTRE]:.6g}",
        f"gain_rms_db = {model_gain_rms[CENTRE]:.6g}",
        f"nf_db = {nf_db:.6g}",
        f"transistor_phase_rms_deg = {transistor_phase_rms[CENTRE]:.6g}",
        f"transistor_gain_rms_db = {transistor_gain_rms[CENTRE]:.6g}",
        f"phase_rms_band_max_deg = {model_phase_rms.max():.6g}",
        f"transistor_phase_rms_band_max_deg = {transistor_phase_rms.max():.6g}",
    ]
    for state in range(STATES):
        lines.append(f"phase_error_s{state}_deg = {model['phase_error_deg'][state, CENTRE]:.6g}")
        lines.append(f"transistor_phase_error_s{state}_deg = {transistors['phase_error_deg'][state, CENTRE]:.6g}")
        lines.append(f"gain_s{state}_db = {model['gain_db'][state, CENTRE]:.6g}")
        lines.append(f"transistor_gain_s{state}_db = {transistors['gain_db'][state, CENTRE]:.6g}")
        lines.append(f"nf_s{state}_db = {noise_db[state, CENTRE]:.6g}")
    lines += block_lines(blocks)
    lines += [
        f"block_sim_cpu_s = {block_cpu:.4g}",
        f"model_cpu_s = {model_cpu:.4g}",
        f"element_sim_cpu_s = {element_cpu:.4g}",
        f"nf_db set by state {nf_state}",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    run("model", main)
