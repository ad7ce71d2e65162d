import pytest

from measure import MeasureError
from measure.ngspice_log import transient_seconds

# as ngspice prints rusage traniter trantime after each tran
LOG = """Initial Transient Solution
--------------------------
vcc                                    2.49716

Transient iterations = 1012942
Transient analysis time = {first}
Transient iterations = 88201
Transient analysis time = {second}
"""


def log(tmp_path, first="30.5", second="31.5"):
    path = tmp_path / "run.log"
    path.write_text(LOG.format(first=first, second=second))
    return path


def test_both_runs_are_summed(tmp_path):
    assert transient_seconds(log(tmp_path), runs=2) == pytest.approx(62.0)


def test_run_count_must_match(tmp_path):
    with pytest.raises(MeasureError, match="2 transient analysis times, expected 1"):
        transient_seconds(log(tmp_path))
    with pytest.raises(MeasureError, match="expected 3"):
        transient_seconds(log(tmp_path), runs=3)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        transient_seconds(tmp_path / "run.log")


def test_log_without_rusage_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Initial Transient Solution\nno time here\n")
    with pytest.raises(MeasureError, match="0 transient analysis times"):
        transient_seconds(path)


@pytest.mark.parametrize("value", ["3O.5", "nan", "-2.0", "inf"])
def test_garbled_time_fails(tmp_path, value):
    with pytest.raises(MeasureError, match="transient analysis time"):
        transient_seconds(log(tmp_path, first=value), runs=2)
