import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from measure.post import run as run_post
from measure.sparams import read_states, sparams_report

ROOT = Path(__file__).resolve().parent.parent
STATES = ROOT / "tests" / "cases" / "sparams_states"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

NAMES = (
    ["phase_rms_deg", "gain_rms_db", "gain_min_db", "s11_max_db", "tilt_db", "peaking_db", "k_min", "delta_max"]
    + [f"phase_error_s{k}_deg" for k in range(4)]
    + [f"gain_s{k}_db" for k in range(4)]
    + ["k_min_dd", "k_min_cc", "delta_max_dd", "delta_max_cc"]
)


def post(folder):
    """What the sparams bench's post script prints."""
    print("\n".join(sparams_report(read_states(folder))))


@pytest.fixture
def run(monkeypatch, capsys):
    """Run the post on a folder through measure.post.run, as signoff would with SIGNOFF_DIR set."""
    def run_in(folder, cwd=ROOT):
        with monkeypatch.context() as patch:
            if folder is None:
                patch.delenv("SIGNOFF_DIR", raising=False)
            else:
                patch.setenv("SIGNOFF_DIR", str(folder))
            patch.chdir(cwd)
            try:
                run_post("sparams_post", post)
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


@pytest.fixture
def run_folder(tmp_path):
    for path in STATES.glob("sp_state*.txt"):
        shutil.copy(path, tmp_path)
    return tmp_path


def test_ideal_shifter(run_folder, run):
    # tests/cases/sparams_states/shifter.cir: states 1 and 3 take a path of
    # 80 deg instead of 90, state 2 has 1.2 times the gain (+1.58 dB), and the
    # common-mode reverse path is far stronger than the differential one
    result = run(run_folder)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == NAMES

    errors = [figures[f"phase_error_s{k}_deg"] for k in range(4)]
    assert errors == pytest.approx([0, -10, 0, -10], abs=0.1)
    assert figures["phase_rms_deg"] == pytest.approx(math.sqrt(50), abs=0.05)

    # state 0: 10 mS into 100 ohm, then 10 mS into 60 ohm parallel to the port,
    # so Sds21 = 2 x 2 x 0.545 x 0.1488 / sqrt(2) = 0.421 (-7.52 dB); the
    # reverse paths lift it by less than 0.1 dB
    assert figures["gain_s0_db"] == pytest.approx(-7.52, abs=0.15)
    assert figures["gain_s2_db"] - figures["gain_s0_db"] == pytest.approx(20 * math.log10(1.2), abs=0.02)
    # gains 0, 0, 1.58, 0 dB about their mean give 0.686 dB RMS
    assert figures["gain_rms_db"] == pytest.approx(0.686, abs=0.01)
    assert figures["gain_min_db"] == min(figures[f"gain_s{k}_db"] for k in range(4))

    # 60 ohm at a 50 ohm port reflects 0.0909 (-20.8 dB) before the reverse paths
    assert figures["s11_max_db"] == pytest.approx(-20.8, abs=1.5)

    # the inductive path's 17.4 + j omega 142.5 pH gives 0.766 dB from 105 to 115 GHz
    # and 5.10 dB more at 200 GHz than at 110 GHz; the resistive path is flat
    assert figures["tilt_db"] == pytest.approx(0.766, abs=0.01)
    assert figures["peaking_db"] == pytest.approx(5.10, abs=0.01)
    assert re.search(r"^tilt_db set by state [13], 115 GHz against 105 GHz$", result.stdout, re.M)
    assert re.search(r"^peaking_db set by state [13] at 200 GHz$", result.stdout, re.M)

    assert figures["k_min"] == figures["k_min_cc"] < figures["k_min_dd"]
    assert figures["delta_max"] == max(figures["delta_max_dd"], figures["delta_max_cc"])
    assert "k_min set by common mode" in result.stdout

    for k in range(4):
        assert (run_folder / f"state{k}.s3p").is_file()


def test_runs_from_another_folder(run_folder, run, tmp_path_factory):
    elsewhere = tmp_path_factory.mktemp("elsewhere")
    result = run(run_folder, cwd=elsewhere)
    assert result.returncode == 0, result.stderr
    assert "phase_rms_deg" in figures_of(result.stdout)


def check_failure(result, text):
    assert result.returncode != 0
    assert text in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_missing_state_fails(run_folder, run):
    (run_folder / "sp_state2.txt").unlink()
    check_failure(run(run_folder), "sp_state2.txt")


def test_garbled_state_fails(run_folder, run):
    path = run_folder / "sp_state3.txt"
    lines = path.read_text().splitlines()
    lines[57] = lines[57].replace("e+10", "e+1O", 1)
    path.write_text("\n".join(lines) + "\n")
    check_failure(run(run_folder), "non-numeric")


def test_ragged_state_fails(run_folder, run):
    path = run_folder / "sp_state1.txt"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:20])
    path.write_text("\n".join(lines) + "\n")
    check_failure(run(run_folder), "fields")


def test_unset_folder_fails(run):
    check_failure(run(None), "SIGNOFF_DIR")
