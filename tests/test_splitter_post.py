import importlib.util
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import MeasureError
from measure.post import run as run_post
from measure.splitter import splitter_figures

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("splitter_post", ROOT / "benches" / "tile" / "splitter_post.py")
splitter_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(splitter_post)

FIGURE = re.compile(r"^(\w+) = (\S+)$")
NAMES = ["loss_db", "isolation_min_db", "balance_db", "balance_deg", "input_s11_max_db"] + [
    f"gain_out{k}_db" for k in range(4)]


def made_up(frequency):
    """A splitter 1 dB beyond division, output 2 another 0.1 dB down and 1.5 deg late, outputs 1 and 3
    coupled at -22 dB at 106 GHz, and a reflection that rises from 105 to 115 GHz."""
    s = np.zeros((len(frequency), 5, 5), dtype=complex)
    delay = np.exp(-2j * np.pi * frequency * 20e-12)
    for k in range(4):
        gain = 0.5 * 10 ** (-1 / 20) * (10 ** (-0.1 / 20) * np.exp(-1j * np.radians(1.5)) if k == 2 else 1)
        s[:, k + 1, 0] = s[:, 0, k + 1] = gain * delay
        s[:, k + 1, k + 1] = 0.05
    for first in range(1, 5):
        for second in range(first + 1, 5):
            s[:, first, second] = s[:, second, first] = 10 ** (-30 / 20)
    s[:, 2, 4] = s[:, 4, 2] = 10 ** (-22 / 20) * np.where(np.isclose(frequency, 106e9), 1, 0.5)
    s[:, 0, 0] = 0.02 + 0.08 * (frequency - 105e9) / 10e9
    return s


def write_wrdata(path, frequency, s):
    lines = []
    for index, hertz in enumerate(frequency):
        fields = []
        for row in range(5):
            for column in range(5):
                value = s[index, row, column]
                fields += [f"{hertz:.10e}", f"{value.real:.12e}", f"{value.imag:.12e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def frequency():
    return np.linspace(105e9, 115e9, 101)


@pytest.fixture
def run_folder(tmp_path, frequency):
    write_wrdata(tmp_path / "sp_splitter.txt", frequency, made_up(frequency))
    return tmp_path


@pytest.fixture
def run(monkeypatch, capsys):
    def run_in(folder):
        with monkeypatch.context() as patch:
            patch.setenv("SIGNOFF_DIR", str(folder))
            try:
                run_post("splitter_post", splitter_post.main)
                code = 0
            except SystemExit as stop:
                code = stop.code
        output = capsys.readouterr()
        return SimpleNamespace(returncode=code, stdout=output.out, stderr=output.err)
    return run_in


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert " = " not in line, f"label line looks like a figure: {line!r}"
    return figures


def test_made_up_splitter(run_folder, run):
    result = run(run_folder)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == NAMES
    assert figures["loss_db"] == pytest.approx(1.1, abs=1e-4)
    assert figures["balance_db"] == pytest.approx(0.1, abs=1e-4)
    assert figures["balance_deg"] == pytest.approx(1.5, abs=1e-4)
    assert figures["isolation_min_db"] == pytest.approx(22, abs=1e-4)
    assert figures["input_s11_max_db"] == pytest.approx(20 * math.log10(0.1), abs=1e-4)
    assert "loss_db set by output 2" in result.stdout
    assert "isolation_min_db set by outputs 1 and 3 at 106 GHz" in result.stdout
    assert re.search(r"^balance_db set by outputs [0-3] and [0-3]$", result.stdout, re.M)
    assert "2" in re.search(r"^balance_deg set by outputs (\d) and (\d)$", result.stdout, re.M).groups()
    assert "input_s11_max_db set by 115 GHz" in result.stdout
    assert (run_folder / "splitter.s5p").is_file()


def test_isolation_takes_the_weaker_direction(frequency):
    s = made_up(frequency)
    s[:, 3, 1] = 10 ** (-18 / 20)
    figures, labels = splitter_figures(frequency, s)
    assert figures["isolation_min_db"] == pytest.approx(18)
    assert labels["isolation_min_db"].startswith("outputs 0 and 2")


def test_phase_spread_wraps(frequency):
    # outputs 0 and 1 at 179.5 deg, output 2 at 178 deg and output 3 past the wrap at -179.5 deg
    s = made_up(frequency)
    turn = np.exp(1j * np.radians(179.5)) / np.exp(1j * np.angle(s[:, 1, 0]))
    for k in range(4):
        s[:, k + 1, 0] *= turn * (np.exp(1j * np.radians(1.0)) if k == 3 else 1)
    figures, _ = splitter_figures(frequency, s)
    assert figures["balance_deg"] == pytest.approx(2.5, abs=1e-6)


def check_failure(result, text):
    assert result.returncode != 0
    assert text in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_missing_data_fails(run_folder, run):
    (run_folder / "sp_splitter.txt").unlink()
    check_failure(run(run_folder), "sp_splitter.txt")


def test_short_data_fails(run_folder, run):
    path = run_folder / "sp_splitter.txt"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:30])
    path.write_text("\n".join(lines) + "\n")
    check_failure(run(run_folder), "fields")


def test_a_three_port_fails(tmp_path, run, frequency):
    s = made_up(frequency)[:, :3, :3]
    lines = [" ".join(f"{hertz:.10e} {value.real:.12e} {value.imag:.12e}" for value in s[index].ravel())
             for index, hertz in enumerate(frequency)]
    (tmp_path / "sp_splitter.txt").write_text("\n".join(lines) + "\n")
    check_failure(run(tmp_path), "expected 75")


def test_a_sweep_without_the_carrier_fails(tmp_path, run):
    frequency = np.linspace(105.05e9, 115.05e9, 101)
    write_wrdata(tmp_path / "sp_splitter.txt", frequency, made_up(frequency))
    check_failure(run(tmp_path), "110 GHz is not a point of the sweep")


def test_a_sweep_short_of_the_band_fails(tmp_path, run):
    frequency = np.linspace(106e9, 114e9, 81)
    write_wrdata(tmp_path / "sp_splitter.txt", frequency, made_up(frequency))
    check_failure(run(tmp_path), "does not span")


def test_a_dead_output_fails(frequency):
    s = made_up(frequency)
    s[:, 4, 0] = 0
    with pytest.raises(MeasureError, match="output 3"):
        splitter_figures(frequency, s)
