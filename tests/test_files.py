from pathlib import Path

import numpy as np
import pytest

import measure.files as files
from measure import MeasureError
from measure.files import read_real_wrdata, read_sp_wrdata, read_touchstone, round_trip_touchstone

CASES = Path(__file__).parent / "cases"
THREE_PORT = CASES / "three_port" / "sp_state0.txt"
RC_STEP = CASES / "rc_step" / "rc_step.txt"


def three_port_s(frequency):
    # nodal admittance of tests/cases/three_port/three_port.cir, whose elements
    # all sit between port nodes, so S = (I + Z0 Y)^-1 (I - Z0 Y) exactly
    omega = 2 * np.pi * frequency
    yc = 1j * omega * 20e-15
    yl = 1 / (1j * omega * 100e-12)
    y = np.zeros((len(frequency), 3, 3), complex)
    y[:, 0] = np.stack([1 / 80 + yc + yl, -yc, -yl], -1)
    y[:, 1] = np.stack([-yc - 5e-3, yc + np.full_like(yc, 1 / 150), np.full_like(yc, -1 / 150)], -1)
    y[:, 2] = np.stack([-yl, np.full_like(yc, -1 / 150), yl + 1 / 150 + 1 / 75], -1)
    identity = np.eye(3)
    return np.linalg.solve(identity + 50 * y, identity - 50 * y)


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ngspice sp output

def test_sp_columns_match_the_circuit():
    frequency, s = read_sp_wrdata(THREE_PORT)
    assert np.allclose(frequency, [100e9, 105e9, 110e9, 115e9, 120e9])
    assert s.shape == (5, 3, 3)
    assert np.allclose(s, three_port_s(frequency), atol=1e-8)
    # the transconductance from port 1 to port 2 makes S21 and S12 differ
    assert abs(s[2, 1, 0] - s[2, 0, 1]) > 0.1


def test_sp_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_sp_wrdata(tmp_path / "sp_state0.txt")


def test_sp_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="no data"):
        read_sp_wrdata(write_lines(tmp_path / "sp.txt", []))


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda rows: rows[:2] + [rows[2][:-1]] + rows[3:], "fields"),
        (lambda rows: rows[:2] + [rows[2][:5] + ["0.1x"] + rows[2][6:]] + rows[3:], "non-numeric"),
        (lambda rows: rows[:2] + [rows[2][:5] + ["nan"] + rows[2][6:]] + rows[3:], "NaN"),
        (lambda rows: [rows[1], rows[0]] + rows[2:], "does not increase"),
        (lambda rows: [row[:3] + ["1.2e11"] + row[4:] for row in rows], "differ"),
        (lambda rows: [row[:18] for row in rows], "columns"),
    ],
    ids=["ragged", "non-numeric", "nan", "not-increasing", "frequencies-differ", "two-port"],
)
def test_sp_garbled(tmp_path, garble, message):
    rows = [line.split() for line in THREE_PORT.read_text().splitlines()]
    path = write_lines(tmp_path / "sp.txt", [" ".join(row) for row in garble(rows)])
    with pytest.raises(MeasureError, match=message):
        read_sp_wrdata(path)


# Touchstone

def test_touchstone_round_trip(tmp_path):
    frequency, s = read_sp_wrdata(THREE_PORT)
    network = round_trip_touchstone(tmp_path / "state0.s3p", frequency, s)
    assert network.nports == 3
    assert np.array_equal(network.f, frequency)
    assert np.allclose(network.s, s, rtol=0, atol=1e-15)
    assert np.allclose(network.z0, 50)


def test_two_port_order(tmp_path):
    # Touchstone 1 lists a 2-port as S11 S21 S12 S22 on one line
    frequency = np.array([1e9, 2e9])
    s = np.array([[[0.1, 0.2j], [3.0, -0.4]]] * 2)
    path = files.write_touchstone(tmp_path / "pair.s2p", frequency, s)
    assert path.read_text().splitlines()[-1].split()[1:5:2] == ["0.1", "3.0"]
    assert np.allclose(read_touchstone(path, ports=2).s, s)


@pytest.mark.parametrize(
    "cut",
    [
        lambda text: text[: text.rstrip().rfind("\n") + 1],
        lambda text: "".join(text.splitlines(keepends=True)[:-2]),
        lambda text: text.rstrip()[:-7],
        lambda text: text[: len(text) // 2],
    ],
    ids=["last-line", "two-lines", "mid-number", "half"],
)
def test_truncated_touchstone_fails(tmp_path, cut):
    frequency, s = read_sp_wrdata(THREE_PORT)
    path = files.write_touchstone(tmp_path / "state0.s3p", frequency, s)
    path.write_text(cut(path.read_text()))
    with pytest.raises(MeasureError):
        read_touchstone(path, ports=3)


def test_touchstone_missing_and_wrong_ports(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_touchstone(tmp_path / "state0.s3p")
    frequency, s = read_sp_wrdata(THREE_PORT)
    path = files.write_touchstone(tmp_path / "state0.s3p", frequency, s)
    with pytest.raises(MeasureError, match="expected 2"):
        read_touchstone(path, ports=2)


def test_touchstone_wrong_reference(tmp_path):
    frequency, s = read_sp_wrdata(THREE_PORT)
    path = files.write_touchstone(tmp_path / "state0.s3p", frequency, s, z0=75.0)
    with pytest.raises(MeasureError, match="reference impedance"):
        read_touchstone(path, ports=3)


def test_lost_point_found_on_read_back(tmp_path, monkeypatch):
    # a file short of whole points still has a valid layout, so only the
    # comparison with what was written can find it
    write = files.write_touchstone

    def write_short(path, frequency, s, z0=50.0):
        path = write(path, frequency, s, z0)
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:-3]))
        return path

    monkeypatch.setattr(files, "write_touchstone", write_short)
    frequency, s = read_sp_wrdata(THREE_PORT)
    with pytest.raises(MeasureError, match="read back"):
        round_trip_touchstone(tmp_path / "state0.s3p", frequency, s)


# ngspice transient output

def test_real_wrdata_reads_the_rc_step():
    time, values = read_real_wrdata(RC_STEP, vectors=2)
    assert values.shape == (2, time.size)
    assert time[0] == 0 and time[-1] == pytest.approx(12e-9)
    # one time constant (1 ns) after the step ends, v(out) is 1 - 1/e
    assert np.interp(2.0015e-9, time, values[1]) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert np.interp(3e-9, time, values[0]) == 1.0


def test_real_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_real_wrdata(tmp_path / "tran.txt")


@pytest.mark.parametrize(
    "lines, message",
    [
        (["0 1 0 2", "1e-12 1 1e-12", "2e-12 1 2e-12 2"], "fields"),
        (["0 1 0 2", "1e-12 one 1e-12 2"], "non-numeric"),
        (["0 1 0 2", "1e-12 NaN 1e-12 2"], "NaN"),
        (["0 1 0 2", "2e-12 1 2e-12 2", "1e-12 1 1e-12 2"], "does not increase"),
        (["0 1 0 2", "1e-12 1 1e-12 2", "1e-12 1 1e-12 2"], "does not increase"),
        (["0 1 0 2", "1e-12 1 1.5e-12 2"], "differ"),
        (["0 1 0", "1e-12 1 1e-12"], "odd"),
    ],
    ids=["ragged", "non-numeric", "nan", "backwards", "repeated", "times-differ", "odd"],
)
def test_real_wrdata_garbled(tmp_path, lines, message):
    with pytest.raises(MeasureError, match=message):
        read_real_wrdata(write_lines(tmp_path / "tran.txt", lines))


def test_real_wrdata_vector_count(tmp_path):
    with pytest.raises(MeasureError, match="expected 3"):
        read_real_wrdata(RC_STEP, vectors=3)
