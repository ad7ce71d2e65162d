import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_each_row_gets_the_source_of_its_bench(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(
        HEADER
        + "| RMS phase error over the four states at 110 GHz | at most 10 | 1.5 | deg | tt | 0.8 | 1.5 | met |\n"
        + "| Rollett \\|delta\\| from 1 to 200 GHz, every state, below 1 | at most 1 | 0.8 |  | ff_hot | 0.7 | 0.8 | met |\n"
        + "| Failures of the reset test, any unknown output included | at most 0 | 0 |  | tt | 0 | 0 | met |\n"
    )
    lines = characteristics.characteristics(table).splitlines()
    assert lines[2] == "| RMS phase error over the four states at 110 GHz | at most 10 | 1.5 | deg | tt | schematic, core extracted | met |"
    assert lines[3].startswith("| Rollett \\|delta\\| from 1 to 200 GHz") and "| 0.8 |  | ff_hot |" in lines[3]
    assert "| RTL, Icarus |" in lines[4]


def test_row_unknown_to_the_configuration_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(HEADER + "| Gain of nokit | at least 1 | 2 | dB | tt | 2 | 2 | met |\n")
    with pytest.raises(characteristics.TableError, match="not in orastep.toml"):
        characteristics.characteristics(table)


def test_missing_or_short_table_fails(tmp_path):
    with pytest.raises(characteristics.TableError, match="not found"):
        characteristics.characteristics(tmp_path / "table.md")
    (tmp_path / "table.md").write_text("| Row | Limit |\n")
    with pytest.raises(characteristics.TableError, match="no table"):
        characteristics.characteristics(tmp_path / "table.md")
