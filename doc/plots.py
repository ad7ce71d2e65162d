#!/usr/bin/env python3
"""Draw the datasheet's plots from the output folder of one sign-off run of the element."""
import argparse
import io
import math
import sys
from contextlib import contextmanager
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import LogLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import compression as compression_bench  # noqa: E402
from measure import write as write_bench  # noqa: E402
from measure.demod import relative_phase  # noqa: E402
from measure.element import CARRIER_HZ, STATES  # noqa: E402
from measure.files import read_real_wrdata, read_touchstone  # noqa: E402
from measure.sparams import (  # noqa: E402
    CENTRE_HZ,
    STABILITY_BAND_HZ,
    STATE_STEP_DEG,
    band_indices,
    frequency_index,
    mixed_mode,
    rollett,
    wrap_degrees,
)


GHZ = 1e9
NS = 1e-9
PS = 1e-12

CORNERS = ("tt", "ss_hot", "ff_cold")
COMPRESSION_CORNERS = ("tt", "ff_cold")
GAIN_BAND_HZ = (90e9, 130e9)
MATCH_BAND_HZ = STABILITY_BAND_HZ

# the load at 125 ns takes the element from state 3 to state 0, so both switch drivers flip
WRITE_CORNER = "tt"

MODEL_COLUMNS = ["source", "state", "freq_ghz", "gain_db", "phase_deg", "gain_error_db", "phase_error_deg"]
MODEL_SOURCES = ("transistors", "model")
MODEL_FREQUENCIES_GHZ = np.linspace(105.0, 115.0, 11)
MODEL_FREQUENCY_TOLERANCE_GHZ = 1e-6
# the error columns are checked against the gain and phase columns to this, so the
# file must carry at least three decimals
MODEL_CONSISTENCY = 0.01

FIGURE_INCHES = (6.4, 4.0)
FIGURE_DPI = 100
LARGEST_PNG_BYTES = 150_000

CORNER_STYLES = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
SOURCE_STYLES = {"transistors": "-", "model": "--"}
STATE_COLOURS = ["C0", "C1", "C2", "C3"]

plt.rcParams.update({
    "font.size": 8,
    "axes.titlesize": 8,
    "legend.fontsize": 7,
    "lines.linewidth": 1.0,
    "axes.grid": True,
    "grid.linewidth": 0.4,
    "grid.alpha": 0.5,
})


def need(path):
    """Path of a file that the run must hold, checked present and not empty."""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: file is empty")
    return path


def decibels(value):
    value = np.abs(value)
    if np.any(value == 0):
        raise MeasureError("zero magnitude, which has no level in dB")
    return 20 * np.log10(value)


# readers

@contextmanager
def about(path):
    """Name the file in any error of the measurement code, which knows only the arrays."""
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def sparams_path(run, corner, state):
    return run / "spec" / "sparams" / corner / f"state{state}.s3p"


def read_states(run, corner):
    return [read_touchstone(need(sparams_path(run, corner, state)), ports=3) for state in STATES]


def read_model_errors(path):
    """Model and transistor errors from a model_errors.csv.

    Returns the frequencies in GHz and, for each source, a dict of the four
    value columns, each an array of shape (states, frequencies).
    """
    lines = need(path).read_text().splitlines()
    header = [field.strip() for field in lines[0].split(",")]
    if header != MODEL_COLUMNS:
        raise MeasureError(f"{path}:1: header {','.join(header)!r}, expected {','.join(MODEL_COLUMNS)!r}")

    values = MODEL_COLUMNS[3:]
    table = {source: {name: np.full((len(STATES), MODEL_FREQUENCIES_GHZ.size), np.nan) for name in values}
             for source in MODEL_SOURCES}
    seen = set()
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(MODEL_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(MODEL_COLUMNS)}")

        source, state, *numbers = fields
        if source not in MODEL_SOURCES:
            raise MeasureError(f"{path}:{number}: source {source!r}, expected model or transistors")
        if not state.isdigit() or int(state) not in STATES:
            raise MeasureError(f"{path}:{number}: state {state!r}, expected 0 to 3")
        try:
            numbers = [float(field) for field in numbers]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")

        frequency, *row = numbers
        hits = np.flatnonzero(np.abs(MODEL_FREQUENCIES_GHZ - frequency) <= MODEL_FREQUENCY_TOLERANCE_GHZ)
        if hits.size == 0:
            raise MeasureError(f"{path}:{number}: {frequency:g} GHz is not one of the 11 points from 105 to 115 GHz")
        key = (source, int(state), int(hits[0]))
        if key in seen:
            raise MeasureError(f"{path}:{number}: {source} state {state} at {frequency:g} GHz repeated")
        seen.add(key)
        for name, value in zip(values, row):
            table[source][name][int(state), hits[0]] = value

    expected = len(MODEL_SOURCES) * len(STATES) * MODEL_FREQUENCIES_GHZ.size
    if len(seen) != expected:
        raise MeasureError(f"{path}: {len(seen)} rows of the {expected} that every source, state and frequency need")

    # error columns against the gain and phase columns
    for source, columns in table.items():
        gain = columns["gain_db"]
        gain_error = gain - gain.mean(axis=0)
        phase = columns["phase_deg"]
        steps = STATE_STEP_DEG * np.arange(len(STATES))[:, None]
        phase_error = wrap_degrees(phase - phase[0] - steps)
        checks = (
            ("gain_error_db", gain_error - columns["gain_error_db"]),
            ("phase_error_deg", wrap_degrees(phase_error - columns["phase_error_deg"])),
        )
        for name, difference in checks:
            state, point = np.unravel_index(np.argmax(np.abs(difference)), difference.shape)
            if abs(difference[state, point]) > MODEL_CONSISTENCY:
                raise MeasureError(
                    f"{path}: {name} of {source} state {state} at {MODEL_FREQUENCIES_GHZ[point]:g} GHz "
                    f"differs by {difference[state, point]:.4g} from the gain and phase columns"
                )
        if np.any(np.abs(columns["phase_error_deg"]) > 180.0):
            raise MeasureError(f"{path}: {source} phase_error_deg is not wrapped to +-180 deg")
    return MODEL_FREQUENCIES_GHZ.copy(), table


# data of each plot

def load_gain_phase(run):
    curves = {}
    for corner in CORNERS:
        networks = read_states(run, corner)
        differential = [mixed_mode(network.s)[0][:, 1, 0] for network in networks]
        reference = None
        for state, (network, sds21) in enumerate(zip(networks, differential)):
            with about(sparams_path(run, corner, state)):
                band = band_indices(network.f, *GAIN_BAND_HZ)
                centre = frequency_index(network.f, CENTRE_HZ)
                gain = decibels(sds21[band])
            if reference is None:
                reference = sds21[centre]

            # each curve is moved by whole turns so that state k reads near k x 90 deg at 110 GHz
            phase = np.degrees(np.unwrap(np.angle(sds21[band] / reference)))
            at_centre = phase[np.searchsorted(band, centre)]
            phase -= 360.0 * math.floor((at_centre + 45.0) / 360.0)
            curves[corner, state] = (network.f[band] / GHZ, gain, phase)
    return curves


def load_match(run):
    curves = {}
    for corner in CORNERS:
        for state, network in enumerate(read_states(run, corner)):
            differential = mixed_mode(network.s)[0]
            with about(sparams_path(run, corner, state)):
                band = band_indices(network.f, *MATCH_BAND_HZ)
                curves[corner, state] = (
                    network.f[band] / GHZ,
                    decibels(differential[band, 0, 0]),
                    decibels(differential[band, 1, 1]),
                )
    return curves


def load_stability(run):
    curves = {}
    for corner in CORNERS:
        for state, network in enumerate(read_states(run, corner)):
            path = sparams_path(run, corner, state)
            with about(path):
                band = band_indices(network.f, *STABILITY_BAND_HZ)
            k, delta = rollett(mixed_mode(network.s)[0][band])
            if not np.all(np.isfinite(k)):
                raise MeasureError(f"{path}: Rollett K is infinite, as S12 S21 is zero")
            curves[corner, state] = (network.f[band] / GHZ, k, delta)
    return curves


def load_write_phase(run):
    """Phase of each state load 1 ns and 3 ns after it, against the expected step from state 0."""
    path = need(run / "spec" / "write" / WRITE_CORNER / "write_wave.txt")
    time, (tone, output, clock, _, _) = read_real_wrdata(path, vectors=5)
    with about(path):
        loads = dict(zip((edge for edge, _ in write_bench.LOADS), write_bench.load_times(time, clock)))
        first = relative_phase(time, output, tone, CARRIER_HZ, loads[write_bench.FIRST_STATE_EDGE] - write_bench.BEFORE)
        reads = []
        for (edge, state), (_, previous) in zip(write_bench.LOADS[1:], write_bench.LOADS):
            if state is None:
                continue
            expected = first + STATE_STEP_DEG * state
            errors = [float(wrap_degrees(relative_phase(time, output, tone, CARRIER_HZ, loads[edge] + at) - expected))
                      for at in (write_bench.SETTLE_AT, write_bench.SETTLED_AT)]
            reads.append((edge, previous, state, errors))
    return reads


def load_compression(run):
    curves = {}
    for corner in COMPRESSION_CORNERS:
        for state in compression_bench.STATES:
            path = need(run / "spec" / "compression" / corner / f"compression_state{state}.txt")
            time, (emf, output) = read_real_wrdata(path, vectors=2)
            with about(path):
                steps = compression_bench.step_levels(time, emf, output)
            levels = [level for level, _, _ in steps]
            gains = [gain for _, gain, _ in steps]
            point, reached = compression_bench.one_db_point(levels, gains)
            curves[corner, state] = (np.array(levels), np.array(gains), point, reached)
    return curves


def load_model_error(run):
    return {corner: read_model_errors(run / "spec" / "model" / corner / "model_errors.csv") for corner in CORNERS}


# drawing

def new_figure(title, run_name, rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_INCHES, dpi=FIGURE_DPI, **options)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, f"Run: {run_name}", fontsize=6.5, color="0.35")
    return figure, axes


def state_corner_legend(figure, corners):
    handles = [Line2D([], [], color=STATE_COLOURS[state], label=f"state {state}") for state in STATES]
    handles += [Line2D([], [], color="0.3", linestyle=CORNER_STYLES[corner], label=corner) for corner in corners]
    figure.legend(handles=handles, loc="center right", frameon=False)


def draw_gain_phase(curves, run_name):
    figure, (gain_axes, phase_axes) = new_figure(
        "Differential gain and phase, four states", run_name, 2, 1, sharex=True)
    for (corner, state), (frequency, gain, phase) in curves.items():
        style = dict(color=STATE_COLOURS[state], linestyle=CORNER_STYLES[corner])
        gain_axes.plot(frequency, gain, **style)
        phase_axes.plot(frequency, phase, **style)
    gain_axes.set_ylabel("Sds21 (dB)")
    phase_axes.set_ylabel("phase from state 0\nat 110 GHz (deg)")
    phase_axes.set_yticks(np.arange(-180, 541, 90))
    phase_axes.set_xlabel("frequency (GHz)")
    phase_axes.set_xlim(GAIN_BAND_HZ[0] / GHZ, GAIN_BAND_HZ[1] / GHZ)
    state_corner_legend(figure, CORNERS)
    figure.subplots_adjust(left=0.12, right=0.83, bottom=0.14, top=0.92, hspace=0.1)
    return figure


def draw_match(curves, run_name):
    figure, (input_axes, output_axes) = new_figure("Input and output match", run_name, 2, 1, sharex=True)
    for (corner, state), (frequency, s11, sdd22) in curves.items():
        style = dict(color=STATE_COLOURS[state], linestyle=CORNER_STYLES[corner])
        input_axes.plot(frequency, s11, **style)
        output_axes.plot(frequency, sdd22, **style)
    input_axes.set_ylabel("S11 (dB)")
    output_axes.set_ylabel("Sdd22 (dB)")
    output_axes.set_xlabel("frequency (GHz)")
    output_axes.set_xlim(MATCH_BAND_HZ[0] / GHZ, MATCH_BAND_HZ[1] / GHZ)
    state_corner_legend(figure, CORNERS)
    figure.subplots_adjust(left=0.1, right=0.83, bottom=0.14, top=0.92, hspace=0.1)
    return figure


def draw_stability(curves, run_name):
    figure, (k_axes, delta_axes) = new_figure(
        "Stability of the single-ended to differential two-port", run_name, 2, 1, sharex=True)
    for (corner, state), (frequency, k, delta) in curves.items():
        style = dict(color=STATE_COLOURS[state], linestyle=CORNER_STYLES[corner])
        k_axes.plot(frequency, k, **style)
        delta_axes.plot(frequency, delta, **style)

    # a K at or below zero would vanish from a log axis, so symlog takes over then
    if all(np.all(k > 0) for _, k, _ in curves.values()):
        k_axes.set_yscale("log")
        k_axes.yaxis.set_major_locator(LogLocator(numticks=6))
    else:
        k_axes.set_yscale("symlog", linthresh=1.0)
    for axes in (k_axes, delta_axes):
        axes.axhline(1.0, color="0.2", linewidth=0.6)
    k_axes.set_ylabel("Rollett K")
    delta_axes.set_ylabel("|delta|")
    delta_axes.set_ylim(0, max(1.1, max(delta.max() for _, _, delta in curves.values()) * 1.05))
    delta_axes.set_xlabel("frequency (GHz)")
    delta_axes.set_xlim(STABILITY_BAND_HZ[0] / GHZ, STABILITY_BAND_HZ[1] / GHZ)
    state_corner_legend(figure, CORNERS)
    figure.subplots_adjust(left=0.1, right=0.83, bottom=0.14, top=0.92, hspace=0.1)
    return figure


def draw_write_phase(reads, run_name):
    figure, axes = new_figure(f"Output phase after each write, against the new state's step, {WRITE_CORNER}", run_name)
    places = np.arange(len(reads))
    for offset, index, label, colour in ((-0.1, 0, "1 ns after the load", "C3"), (0.1, 1, "3 ns after the load", "C0")):
        axes.plot(places + offset, [errors[index] for _, _, _, errors in reads], "o", color=colour, label=label)
    axes.axhline(0.0, color="0.2", linewidth=0.6)
    axes.set_xticks(places)
    axes.set_xticklabels([f"{edge} ns\nstate {previous} to {state}" for edge, previous, state, _ in reads])
    axes.set_ylabel("phase less the expected step (deg)")
    axes.legend(loc="best", fontsize="small")
    figure.subplots_adjust(left=0.12, right=0.97, bottom=0.2, top=0.92)
    return figure


def draw_compression(curves, run_name):
    figure, axes = new_figure("Gain compression at 110 GHz", run_name)
    drop = compression_bench.COMPRESSION_DB
    for (corner, state), (levels, gains, point, reached) in curves.items():
        colour = STATE_COLOURS[state]
        if reached:
            label = f"state {state}, {corner}, 1 dB point {point:.1f} dBm"
        else:
            label = f"state {state}, {corner}, 1 dB point above {levels[-1]:.0f} dBm"
        axes.plot(levels, gains, color=colour, linestyle=CORNER_STYLES[corner], marker=".", markersize=4,
                  label=label)
        if reached:
            axes.plot([point], [gains[0] - drop], "o", color=colour, markersize=6, markerfacecolor="none")
        else:
            axes.plot([levels[-1]], [gains[-1]], ">", color=colour, markersize=6, markerfacecolor="none")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("transducer gain into 100 ohm (dB)")
    axes.legend(loc="lower left", frameon=False)
    axes.text(0.99, 0.97, "circles mark the input 1 dB compression point", transform=axes.transAxes,
              ha="right", va="top", fontsize=7, color="0.3")
    figure.subplots_adjust(left=0.1, right=0.97, bottom=0.16, top=0.92)
    return figure


def draw_model_error(tables, run_name):
    figure, axes = new_figure("Model against transistors, per-state errors", run_name,
                              2, len(CORNERS), sharex=True, sharey="row")
    for column, corner in enumerate(CORNERS):
        frequency, table = tables[corner]
        for source in MODEL_SOURCES:
            for state in STATES:
                style = dict(color=STATE_COLOURS[state], linestyle=SOURCE_STYLES[source])
                axes[0, column].plot(frequency, table[source]["phase_error_deg"][state], **style)
                axes[1, column].plot(frequency, table[source]["gain_error_db"][state], **style)
        axes[0, column].set_title(corner)
        axes[1, column].set_xlabel("frequency (GHz)")
    axes[0, 0].set_ylabel("phase error (deg)")
    axes[1, 0].set_ylabel("gain error (dB)")
    axes[1, 0].set_xlim(MODEL_FREQUENCIES_GHZ[0] - 0.5, MODEL_FREQUENCIES_GHZ[-1] + 0.5)
    axes[1, 0].set_xticks(MODEL_FREQUENCIES_GHZ[::5])

    handles = [Line2D([], [], color=STATE_COLOURS[state], label=f"state {state}") for state in STATES]
    handles += [Line2D([], [], color="0.3", linestyle=SOURCE_STYLES[source], label=source)
                for source in MODEL_SOURCES]
    figure.legend(handles=handles, loc="center right", frameon=False)
    figure.subplots_adjust(left=0.1, right=0.83, bottom=0.14, top=0.88, hspace=0.12, wspace=0.12)
    return figure


PLOTS = {
    "gain_phase": (load_gain_phase, draw_gain_phase),
    "match": (load_match, draw_match),
    "stability": (load_stability, draw_stability),
    "write_phase": (load_write_phase, draw_write_phase),
    "compression": (load_compression, draw_compression),
    "model_error": (load_model_error, draw_model_error),
}


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    plt.close(figure)
    return buffer.getvalue()


def selected(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(
            f"unknown plot {', '.join(unknown) or repr(text)}; choose from {', '.join(PLOTS)}")
    return list(dict.fromkeys(names))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="output folder of signoff run signoff/orastep.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots", help="folder for the PNG files")
    parser.add_argument("--run-name", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--only", type=selected, default=list(PLOTS),
                        help=f"comma-separated plots to draw, from {','.join(PLOTS)}")
    args = parser.parse_args(argv)

    try:
        if not args.run_name.strip():
            raise MeasureError("--run-name is blank")
        if not args.run.is_dir():
            raise MeasureError(f"{args.run}: run folder not found")

        # every plot is read and drawn before any file is written, so a failure leaves no figure
        data = {name: PLOTS[name][0](args.run) for name in args.only}
        images = {name: render(PLOTS[name][1](data[name], args.run_name.strip())) for name in args.only}
        for name, image in images.items():
            if len(image) > LARGEST_PNG_BYTES:
                raise MeasureError(f"{name}.png would be {len(image)} bytes, more than {LARGEST_PNG_BYTES}")

        args.out.mkdir(parents=True, exist_ok=True)
        for name, image in images.items():
            path = args.out / f"{name}.png"
            path.write_bytes(image)
            print(f"{path} {len(image)} bytes")
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
