import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("write_post", ROOT / "benches" / "element" / "write_post.py")
write_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(write_post)

CARRIER = 110e9
NS = 1e-9
# clock edges with the state each loads, as the write bench drives them
SEQUENCE = [(45, 0), (85, 1), (105, 3), (125, 0), (145, 2), (165, None)]


def synthetic_run(folder, delay_ns=0.4, steps=(0.0, 90.0, 180.0, 270.0), missed=()):
    """A write bench's output with known state phases, switching delay_ns after each clock edge.

    The element ignores the loads at the clock edges in missed.
    """
    coarse = np.arange(0, 169e-9, 50e-12)
    fine = [np.arange((edge - 2) * NS, (edge + 3.5) * NS, 0.25e-12) for edge, _ in SEQUENCE]
    time = np.unique(np.concatenate([coarse] + fine))

    state = np.zeros_like(time)
    for edge, loaded in SEQUENCE:
        if loaded is not None and edge not in missed:
            state[time >= (edge + delay_ns) * NS] = loaded
    phase = np.radians(np.choose(state.astype(int), steps) + 30.0)

    gate = np.zeros_like(time)
    for edge, _ in SEQUENCE:
        gate[(time >= (edge - 2) * NS) & (time <= (edge + 3.5) * NS)] = 1.0
    tone = 0.035 * gate * np.cos(2 * math.pi * CARRIER * time)
    output = 0.2 * gate * np.cos(2 * math.pi * CARRIER * time + phase)

    clock = 1.2 * (((time - 5 * NS) % (20 * NS)) < 10 * NS) * (time >= 5 * NS)
    select = np.where(state.astype(int) % 2 == 1, 0.3, -0.3)
    invert = np.where(state.astype(int) >= 2, 0.3, -0.3)

    columns = []
    for trace in (tone, output, clock, select, invert):
        columns += [time, trace]
    np.savetxt(folder / "write_wave.txt", np.column_stack(columns))
    (folder / "run.log").write_text("Transient analysis time = 12.5\n")


def figures(folder, capsys):
    write_post.main(folder)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def test_known_states_are_all_reached(tmp_path, capsys):
    synthetic_run(tmp_path)
    found = figures(tmp_path, capsys)
    assert found["states_ok"] == 4
    assert found["settle_error_deg"] < 0.5
    assert found["foreign_change_deg"] < 0.5
    assert found["state_1_step_deg"] == pytest.approx(90.0, abs=0.5)
    assert found["state_3_step_deg"] == pytest.approx(-90.0, abs=0.5)
    assert found["driver_delay_ns"] == pytest.approx(0.4, abs=0.02)
    assert found["cpu_s"] == 12.5


def test_swapped_sign_of_the_quadrature_step_is_caught(tmp_path, capsys):
    synthetic_run(tmp_path, steps=(0.0, -90.0, 180.0, 90.0))
    found = figures(tmp_path, capsys)
    assert found["states_ok"] == 2


def test_late_register_moves_the_settling_error(tmp_path, capsys):
    synthetic_run(tmp_path, delay_ns=1.5)
    found = figures(tmp_path, capsys)
    assert found["settle_error_deg"] > 80


def test_load_that_never_happens_reads_the_whole_step(tmp_path, capsys):
    # the state-3 load is lost, so the element stays in state 1, 180 deg from where it should be
    synthetic_run(tmp_path, missed=(105,))
    write_post.main(tmp_path)
    output = capsys.readouterr().out
    found = {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines()) if value}
    assert found["settle_error_deg"] == pytest.approx(180.0, abs=0.5)
    assert "settle_error_deg set by the load at 105 ns" in output
    assert "the load at 105 ns settled off its expected step" in output


def test_lost_quadrature_load_reads_90_degrees(tmp_path, capsys):
    # the state-1 load is lost, so state 0 stays 90 deg short of state 1; state 0 itself is
    # read before that load and is not spoiled by it
    synthetic_run(tmp_path, missed=(85,))
    found = figures(tmp_path, capsys)
    assert found["settle_error_deg"] == pytest.approx(90.0, abs=0.5)


def test_missing_cpu_time_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "run.log").write_text("no time here\n")
    with pytest.raises(MeasureError):
        write_post.main(tmp_path)
