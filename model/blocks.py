import math

import numpy as np

from measure import MeasureError
from measure.files import read_complex_wrdata
from measure.noise import read_noise_print
from measure.sparams import FREQUENCY_TOLERANCE

FREQUENCIES_GHZ = list(range(105, 116))

# the devices of each block, by the first instance name of their path in the block's deck
MEMBERS = {
    "front": ("xsplit", "xsteer"),
    "balun": ("xbalun_network",),
    "diff_buffer": ("xdiff_stage",),
    "gilbert": ("xgilbert_stage",),
}

def check_sweep(path, frequency):
    expected = np.array(FREQUENCIES_GHZ) * 1e9
    if frequency.shape != expected.shape or np.any(np.abs(frequency - expected) > FREQUENCY_TOLERANCE * expected):
        raise MeasureError(f"{path}: sweep is not 105 to 115 GHz in 1 GHz steps")


def _table(path, vectors):
    frequency, values = read_complex_wrdata(path, vectors)
    check_sweep(path, frequency)
    return values


def _solve(inputs_a, inputs_b, outputs_a, outputs_b):
    """Coefficients (x, y) of output = x in_1 + y in_2 from two runs a and b."""
    (a1, a2), (b1, b2) = inputs_a, inputs_b
    det = a1 * b2 - b1 * a2
    if np.any(np.abs(det) < 1e-12 * np.abs(a1 * b2)):
        raise MeasureError("the two drive runs are not independent")
    return (outputs_a * b2 - outputs_b * a2) / det, (a1 * outputs_b - b1 * outputs_a) / det


def _modes(positive, negative):
    return positive - negative, (positive + negative) / 2


def device_noise(path):
    """Output noise densities (V/sqrt(Hz)) of every device from an ngspice 'print all' of a noise1 plot.

    Only each device's total is kept; a source of a device (qnpn13g2_ib, or a
    name with spaces) is left out. The totals must add up to onoise_spectrum.
    """
    found = read_noise_print(path)
    names = [name for name in found if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        stem, _, _ = name.rpartition("_")
        if stem in found and stem != "onoise":
            continue
        totals[name[len("onoise_"):]] = found[name]
    if not totals:
        raise MeasureError(f"{path}: no device noise")
    total = sum(value**2 for value in totals.values())
    spectrum = found["onoise_spectrum"] ** 2
    if not math.isclose(total, spectrum, rel_tol=0.01):
        raise MeasureError(f"{path}: device noise adds up to {total:.4g}, spectrum is {spectrum:.4g} V^2/Hz")
    return found["frequency"], totals


def member_noise(path, members):
    """Sum of the squared output noise densities (V^2/Hz) of the devices under the given instances."""
    frequency, totals = device_noise(path)
    power = 0.0
    count = 0
    for name, value in totals.items():
        instance_path = name.split(".", 1)[1] if "." in name else name
        if instance_path.split(".")[0] in members:
            power += value**2
            count += 1
    if count == 0:
        raise MeasureError(f"{path}: no noise from {', '.join(members)}")
    return frequency, power


def _noise_sweep(folder, stem, members):
    powers = []
    for ghz in FREQUENCIES_GHZ:
        path = folder / f"{stem}_{ghz}.txt"
        frequency, power = member_noise(path, members)
        if not math.isclose(frequency, ghz * 1e9, rel_tol=1e-6):
            raise MeasureError(f"{path}: noise at {frequency:g} Hz")
        powers.append(power)
    return np.array(powers)


def front_figures(folder):
    """Quadrature split at each buffer base, selector paths to the balun, and the front's own noise current."""
    quadrature, selector, noise = {}, {}, {}
    for select in (0, 1):
        base_i, base_q, current, node = _table(folder / f"front_sel{select}_source.txt", 4)
        quadrature[f"split_i_{select}"] = base_i
        quadrature[f"split_q_{select}"] = base_q
        load = node / current

        runs = [_table(folder / f"front_sel{select}_base_{path}.txt", 4) for path in ("i", "q")]
        gain_i, gain_q = _solve(runs[0][:2], runs[1][:2], runs[0][2], runs[1][2])
        selector[f"selected_{select}"], selector[f"leak_{select}"] = (gain_i, gain_q) if select == 0 else (gain_q, gain_i)

        voltage = _noise_sweep(folder, f"front_sel{select}_noise", MEMBERS["front"])
        noise[f"noise_{select}"] = voltage / np.abs(load) ** 2
    return quadrature, selector, noise


def balun_figures(folder):
    current, positive, negative = _table(folder / "balun.txt", 3)
    figures = {"to_p": positive / current, "to_n": negative / current}
    figures["noise"] = _noise_sweep(folder, "balun_noise", MEMBERS["balun"])
    return figures


def _two_mode(folder, stem):
    """Mixed-mode gains of a differential block from its differential and common-mode drive runs."""
    runs = []
    for drive in ("dm", "cm"):
        in_p, in_n, out_p, out_n = _table(folder / f"{stem}_{drive}.txt", 4)
        runs.append((_modes(in_p, in_n), _modes(out_p, out_n)))
    (in_a, out_a), (in_b, out_b) = runs
    dd, dc = _solve(in_a, in_b, out_a[0], out_b[0])
    cd, cc = _solve(in_a, in_b, out_a[1], out_b[1])
    return dd, dc, cd, cc


def diff_buffer_figures(folder):
    dd, dc, cd, cc = _two_mode(folder, "diff_buffer")
    figures = {"dd": dd, "dc": dc, "cd": cd, "cc": cc}
    figures["noise"] = _noise_sweep(folder, "diff_buffer_noise", MEMBERS["diff_buffer"])
    return figures


def gilbert_figures(folder):
    figures = {}
    for invert in (0, 1):
        dd, dc, _, _ = _two_mode(folder, f"gilbert_inv{invert}")
        figures[f"dd_{invert}"] = dd
        figures[f"dc_{invert}"] = dc
        figures[f"noise_{invert}"] = _noise_sweep(folder, f"gilbert_inv{invert}_noise", MEMBERS["gilbert"])
    return figures


def read_blocks(folders):
    """Every block figure, from the run folders of the front, balun, diff_buffer and gilbert decks."""
    quadrature, selector, front_noise = front_figures(folders["front"])
    balun = balun_figures(folders["balun"])
    diff_buffer = diff_buffer_figures(folders["diff_buffer"])
    gilbert = gilbert_figures(folders["gilbert"])
    return {
        "quadrature": quadrature,
        "selector": selector,
        "front": front_noise,
        "balun": balun,
        "diff_buffer": diff_buffer,
        "gilbert": gilbert,
    }
