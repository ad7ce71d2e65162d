import math
import re
from pathlib import Path

import numpy as np
import skrf

from measure import MeasureError

TOUCHSTONE_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def _read_numeric_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    rows = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if width is None:
            width = len(fields)
        elif len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where earlier lines have {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def _check_increasing(path, axis, name):
    if axis.size > 1 and not np.all(np.diff(axis) > 0):
        bad = int(np.argmax(np.diff(axis) <= 0)) + 1
        raise MeasureError(f"{path}: {name} does not increase at point {bad}")


def _shared_axis(path, columns, name):
    """The sweep axis that every vector of a wrdata file repeats, checked equal and increasing."""
    if not np.all(columns == columns[:, :1]):
        raise MeasureError(f"{path}: {name} columns differ between vectors")
    axis = columns[:, 0].copy()
    _check_increasing(path, axis, name)
    return axis


def read_sp_wrdata(path, ports=3):
    """Read ngspice wrdata output of every S_i_j of an sp analysis.

    The vectors must be written in row order (S_1_1 S_1_2 ... S_n_n), each as
    frequency, real and imaginary columns. Returns the frequencies in Hz and
    S with shape (points, ports, ports).
    """
    table = _read_numeric_table(path)
    expected = 3 * ports * ports
    if table.shape[1] != expected:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {expected} for a {ports}-port")

    frequency = _shared_axis(path, table[:, 0::3], "frequency")

    s = table[:, 1::3] + 1j * table[:, 2::3]
    return frequency, s.reshape(-1, ports, ports)


def read_complex_wrdata(path, vectors):
    """Read ngspice wrdata output of complex vectors of an ac analysis.

    Each vector is written as frequency, real and imaginary columns. Returns
    the frequencies in Hz and the values with shape (vectors, points).
    """
    table = _read_numeric_table(path)
    width = table.shape[1]
    if width != 3 * vectors:
        raise MeasureError(f"{path}: {width} columns, expected {3 * vectors} for {vectors} complex vectors")

    frequency = _shared_axis(path, table[:, 0::3], "frequency")

    return frequency, (table[:, 1::3] + 1j * table[:, 2::3]).T.copy()


def read_real_wrdata(path, vectors=None):
    """Read ngspice wrdata output of real vectors (time, value pairs).

    Returns the time points and the values with shape (vectors, points).
    """
    table = _read_numeric_table(path)
    width = table.shape[1]
    if width % 2:
        raise MeasureError(f"{path}: odd column count {width}, expected time and value pairs")
    if vectors is not None and width != 2 * vectors:
        raise MeasureError(f"{path}: {width // 2} vectors, expected {vectors}")

    time = _shared_axis(path, table[:, 0::2], "time")

    return time, table[:, 1::2].T.copy()


def write_touchstone(path, frequency, s, z0=50.0):
    """Write S-parameters as Touchstone with scikit-rf and return the file path."""
    path = Path(path)
    ports = s.shape[1]
    if path.suffix.lower() != f".s{ports}p":
        raise MeasureError(f"{path}: extension does not match a {ports}-port")

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)
    network.write_touchstone(filename=path.stem, dir=str(path.parent))
    return path


def _touchstone_line_lengths(ports):
    if ports <= 2:
        return [1 + 2 * ports * ports]
    row = [2 * min(4, ports - start) for start in range(0, ports, 4)]
    lengths = row * ports
    lengths[0] += 1
    return lengths


def read_touchstone(path, ports=None, z0=50.0):
    """Read a Touchstone file with scikit-rf after checking it is whole.

    scikit-rf reads some truncated files without complaint, so the data lines
    are counted against the layout of the format first: every point must be
    complete, every line the length the format gives it, and the file must end
    on a full line. The scikit-rf result is then compared with the values
    parsed here.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    match = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not match:
        raise MeasureError(f"{path}: not a Touchstone .sNp file")
    file_ports = int(match.group(1))
    if ports is not None and file_ports != ports:
        raise MeasureError(f"{path}: {file_ports}-port file, expected {ports}")

    text = path.read_text()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: file ends in the middle of a line")

    # option line
    options = None
    data_lines = []
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if options is not None or data_lines:
                raise MeasureError(f"{path}:{number}: option line repeated or after data")
            options = content[1:].lower().split()
            continue
        if content.startswith("["):
            raise MeasureError(f"{path}:{number}: Touchstone 2 keywords are not supported")
        data_lines.append((number, content.split()))

    if options is None:
        raise MeasureError(f"{path}: no option line")
    unit = next((word for word in options if word in TOUCHSTONE_UNITS), "ghz")
    form = next((word for word in options if word in ("ri", "ma", "db")), "ma")
    if "s" not in options:
        raise MeasureError(f"{path}: not S-parameters")
    if "r" in options:
        reference = float(options[options.index("r") + 1])
        if not math.isclose(reference, z0):
            raise MeasureError(f"{path}: reference impedance {reference} ohm, expected {z0}")

    # layout of the points
    lengths = _touchstone_line_lengths(file_ports)
    if not data_lines:
        raise MeasureError(f"{path}: no data")
    if len(data_lines) % len(lengths):
        raise MeasureError(f"{path}: truncated, {len(data_lines)} data lines is not a whole number of points")
    for index, (number, fields) in enumerate(data_lines):
        if len(fields) != lengths[index % len(lengths)]:
            raise MeasureError(f"{path}:{number}: {len(fields)} values, expected {lengths[index % len(lengths)]}")

    try:
        values = np.array([float(field) for _, fields in data_lines for field in fields])
    except ValueError:
        raise MeasureError(f"{path}: non-numeric value in the data") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: NaN or infinite value")

    points = values.reshape(-1, 1 + 2 * file_ports * file_ports)
    frequency = points[:, 0] * TOUCHSTONE_UNITS[unit]
    _check_increasing(path, frequency, "frequency")
    first, second = points[:, 1::2], points[:, 2::2]
    if form == "ri":
        s = first + 1j * second
    else:
        magnitude = first if form == "ma" else 10 ** (first / 20)
        s = magnitude * np.exp(1j * np.radians(second))
    s = s.reshape(-1, file_ports, file_ports)
    if file_ports == 2:
        s = s.transpose(0, 2, 1)

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf cannot read it ({error})") from None
    if network.nports != file_ports or len(network.f) != len(frequency):
        raise MeasureError(f"{path}: scikit-rf read {len(network.f)} points of a {network.nports}-port")
    if not np.allclose(network.f, frequency, rtol=1e-12, atol=0):
        raise MeasureError(f"{path}: scikit-rf frequencies differ from the file")
    if not np.allclose(network.s, s, rtol=1e-9, atol=1e-12):
        raise MeasureError(f"{path}: scikit-rf values differ from the file")
    if not np.allclose(network.z0, z0):
        raise MeasureError(f"{path}: scikit-rf reference impedance is not {z0} ohm")
    return network


def round_trip_touchstone(path, frequency, s, z0=50.0):
    """Write S-parameters as Touchstone, read them back and check that nothing was lost."""
    path = write_touchstone(path, frequency, s, z0)
    network = read_touchstone(path, ports=s.shape[1], z0=z0)
    if len(network.f) != len(frequency) or not np.allclose(network.f, frequency, rtol=1e-12, atol=0):
        raise MeasureError(f"{path}: frequencies read back differ from those written")
    if not np.allclose(network.s, s, rtol=1e-9, atol=1e-12):
        raise MeasureError(f"{path}: values read back differ from those written")
    return network
