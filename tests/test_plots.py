import importlib.util
import shutil
from pathlib import Path

import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

CASE = ROOT / "tests" / "cases" / "model_errors" / "model_errors.csv"
CORNERS = ("tt", "ss_hot", "ff_cold")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def model_run(folder, text=None):
    for corner in CORNERS:
        target = folder / "spec" / "model" / corner
        target.mkdir(parents=True)
        if text is None:
            shutil.copy(CASE, target / "model_errors.csv")
        else:
            (target / "model_errors.csv").write_text(text)
    return folder


def draw(run, out, only):
    return plots.main([str(run), "--out", str(out), "--run-name", "test run", "--only", only])


def garbled(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    lines = edit(lines)
    path = tmp_path / "model_errors.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# model_errors reader

def test_model_errors_known_values():
    # the case's transistors state 3 has a phase error of 2.5 deg at 110 GHz, rising
    # 0.3 deg a GHz, and a gain 0.15 dB below the mean at 110 GHz
    frequency, table = plots.read_model_errors(CASE)
    assert list(frequency) == list(range(105, 116))
    transistors = table["transistors"]
    assert transistors["phase_error_deg"][3, 5] == pytest.approx(2.5)
    assert transistors["phase_error_deg"][3, 10] == pytest.approx(4.0)
    assert transistors["gain_error_db"][3, 5] == pytest.approx(-0.15)
    assert transistors["gain_db"][3, 5] == pytest.approx(15.45)
    assert table["model"]["phase_error_deg"][0] == pytest.approx([0.0] * 11)


def test_model_errors_missing_column(tmp_path):
    def drop_last(lines):
        return [line.rsplit(",", 1)[0] for line in lines]
    with pytest.raises(MeasureError, match="header"):
        plots.read_model_errors(garbled(tmp_path, drop_last))


def test_model_errors_short_row(tmp_path):
    def cut_row(lines):
        lines[7] = lines[7].rsplit(",", 1)[0]
        return lines
    with pytest.raises(MeasureError, match=":8: 6 fields"):
        plots.read_model_errors(garbled(tmp_path, cut_row))


def test_model_errors_non_number(tmp_path):
    def spoil(lines):
        fields = lines[12].split(",")
        fields[4] = "abc"
        lines[12] = ",".join(fields)
        return lines
    with pytest.raises(MeasureError, match=":13: non-numeric"):
        plots.read_model_errors(garbled(tmp_path, spoil))


def test_model_errors_missing_row(tmp_path):
    with pytest.raises(MeasureError, match="87 rows of the 88"):
        plots.read_model_errors(garbled(tmp_path, lambda lines: lines[:-1]))


def test_model_errors_inconsistent_error(tmp_path):
    def shift(lines):
        fields = lines[20].split(",")
        fields[6] = f"{float(fields[6]) + 1.0:.4f}"
        lines[20] = ",".join(fields)
        return lines
    with pytest.raises(MeasureError, match="phase_error_deg of model state 1"):
        plots.read_model_errors(garbled(tmp_path, shift))


def test_model_errors_empty(tmp_path):
    path = tmp_path / "model_errors.csv"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        plots.read_model_errors(path)


# command line

def test_model_error_plot_written(tmp_path):
    out = tmp_path / "plots"
    assert draw(model_run(tmp_path / "run"), out, "model_error") == 0
    image = (out / "model_error.png").read_bytes()
    assert image.startswith(PNG_SIGNATURE)
    assert len(image) < 150_000
    assert [path.name for path in out.iterdir()] == ["model_error.png"]


def test_missing_run_folder(tmp_path, capsys):
    assert draw(tmp_path / "absent", tmp_path / "plots", "model_error") == 1
    assert "run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_missing_file_writes_nothing(tmp_path, capsys):
    # the model plot could be drawn, but the missing S-parameters stop every plot
    out = tmp_path / "plots"
    assert draw(model_run(tmp_path / "run"), out, "model_error,gain_phase") == 1
    assert "sparams/tt/state0.s3p: file not found" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_file_fails(tmp_path, capsys):
    run = model_run(tmp_path / "run", "source,state,freq_ghz\nmodel,0,105\n")
    assert draw(run, tmp_path / "plots", "model_error") == 1
    assert "model/tt/model_errors.csv:1: header" in capsys.readouterr().err


def test_unknown_plot_name(tmp_path):
    with pytest.raises(SystemExit) as stop:
        draw(model_run(tmp_path / "run"), tmp_path / "plots", "model_error,bode")
    assert stop.value.code == 2
