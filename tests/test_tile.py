import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import tile
from measure.element import CARRIER_HZ as CARRIER

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9


def test_tile_starting_guesses_are_the_elements_under_each_channel():
    def guesses(path):
        return dict(re.findall(r"v\(([^)]+)\)=([0-9.]+)", (ROOT / path).read_text()))
    element = {node.replace("xdut.", ""): value for node, value in guesses("benches/element/nodeset.inc").items()}
    found = guesses("benches/tile/nodeset.inc")
    for channel in tile.CHANNELS:
        expected = {(f"iref{channel}" if node == "iref" else f"xdut.xch{channel}.xelement.{node}"): value
                    for node, value in element.items()}
        assert {node: value for node, value in found.items() if node in expected} == expected


def test_schedule_moves_every_channel_through_two_states_and_holds_the_victim():
    after = tile.expected_states()
    assert after[tile.UPDATES[0]] == {channel: 0 for channel in tile.CHANNELS}
    for channel in tile.CHANNELS:
        assert len({after[update][channel] for update in tile.UPDATES}) >= 2
    moved = [(update, channel) for update, channel, _ in tile.targets()]
    assert (tile.COUPLING_UPDATE, tile.VICTIM) not in moved
    assert {channel for update, channel in moved if update == tile.COUPLING_UPDATE} == {1, 2, 3}
    foreign = [(channel, state) for _, kind, channel, state in tile.WRITES if kind == "foreign"]
    assert foreign == [(tile.VICTIM, foreign[0][1])]
    assert tile.expected_states()[tile.BAD_WRITE_UPDATE][tile.VICTIM] != foreign[0][1]
    assert [kind for _, kind, _, _ in tile.WRITES].count("broadcast") == 1


def test_write_on_an_update_edge_reaches_the_channel_one_update_later():
    after = tile.expected_states()
    # channel 0 is written on the enable update's edge, and moves on the next update
    assert after[tile.UPDATES[0]][0] == 0
    assert after[tile.UPDATES[1]][0] == 1


def test_deck_runs_to_the_schedules_end():
    deck = (ROOT / "benches/tile/tile_write.sp").read_text()
    stop = re.search(r"^tran \S+ (\S+)n ", deck, re.MULTILINE).group(1)
    assert float(stop) == pytest.approx(tile.STOP_NS)
    assert tile.STOP_NS * NS >= max(stop for _, stop, _ in tile.tone_windows())


def stimulus():
    return subprocess.run([sys.executable, str(ROOT / "benches/harness/tile_stimulus.py")], check=True,
                          capture_output=True, text=True).stdout


def pwl(text, name):
    found = re.search(rf"^v{name} \S+ 0 pwl\((.*?)\)\n", text, re.MULTILINE | re.DOTALL)
    pairs = found.group(1).replace("\n+", " ").split()
    return [(float(time.rstrip("n")), float(value.strip("{}").split("*")[0])) for time, value in
            zip(pairs[0::2], pairs[1::2])]


def level(points, at):
    times, values = zip(*points)
    return float(np.interp(at, times, values))


def test_stimulus_presents_each_word_on_its_edge():
    text = stimulus()
    for edge, kind, channel, state in tile.WRITES:
        owner = tile.OTHER_TILE_ID if kind == "foreign" else tile.TILE_ID
        address = sum(int(level(pwl(text, f"addr{bit}"), edge)) << bit for bit in range(4))
        data = sum(int(level(pwl(text, f"data{bit}"), edge)) << bit for bit in range(3))
        assert level(pwl(text, "strobe"), edge) == 1
        assert level(pwl(text, "broadcast"), edge) == (kind == "broadcast")
        assert address >> 2 == owner
        if kind != "broadcast":
            assert address & 3 == channel
        assert data == 4 + state
    for edge in range(tile.FIRST_EDGE_NS, tile.UPDATES[-1] + 1, tile.CLOCK_PERIOD_NS):
        assert level(pwl(text, "update"), edge) == (edge in tile.UPDATES)
    assert level(pwl(text, "rst"), 1.0) == 0 and level(pwl(text, "rst"), 3.0) == 1


def test_stimulus_sets_the_tone_for_each_element_and_gates_it():
    text = stimulus()
    amplitude = float(re.search(r"v = (\S+) \* v\(tone_gate\)", text).group(1))
    assert 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3) == pytest.approx(tile.source_dbm(), abs=0.01)
    gate = re.search(r"^vtone_gate tone_gate 0 pwl\((.*?)\)\n", text, re.MULTILINE | re.DOTALL).group(1)
    values = [float(word) for word in gate.replace("\n+", " ").split()]
    points = list(zip(values[0::2], values[1::2]))
    for (update, name), (_, _, carrier) in tile.READS.items():
        expected = 10 ** ((tile.RATED_DBM - tile.NOMINAL_DBM) / 20) if carrier == "rated" else 1.0
        at = tile.read_time(update, name)
        assert level(points, at) == pytest.approx(expected)
        assert level(points, at + 0.04 * NS) == pytest.approx(expected)
        assert level(points, at - 0.5 * NS) == 0 and level(points, at + 0.5 * NS) == 0


def test_overlapping_reads_fail(monkeypatch):
    reads = dict(tile.READS)
    reads[145, "settle"] = (145, -3.9, "rated")
    monkeypatch.setattr(tile, "READS", reads)
    with pytest.raises(MeasureError, match="overlaps"):
        tile.tone_windows()


def wave(steps, moved_gain=None, late=None):
    """A tone and four outputs; steps maps (update, channel) to the phase change in degrees at the update."""
    time = np.arange(0, tile.STOP_NS * NS, 0.25e-12)
    tone = np.cos(2 * np.pi * CARRIER * time)
    clock = np.zeros_like(time)
    for update in tile.UPDATES:
        clock[(time >= update * NS) & (time < (update + 10) * NS)] = 1.0
    outputs = []
    for channel in tile.CHANNELS:
        phase = np.zeros_like(time)
        gain = np.ones_like(time)
        for update in tile.UPDATES:
            switch = update * NS + (late or 0.3 * NS)
            phase[time >= switch] += np.radians(steps.get((update, channel), 0.0))
            if moved_gain and channel == tile.VICTIM and update == tile.COUPLING_UPDATE:
                gain[time >= switch] *= moved_gain
        outputs.append(gain * np.cos(2 * np.pi * CARRIER * time + phase))
    return time, tone, outputs, clock


def figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line and " set by" not in line)}


def test_a_tile_that_follows_its_writes_meets_every_target():
    steps = {(update, channel): step for update, channel, step in tile.targets()}
    found = figures(tile.write_report(*wave(steps), cpu_s=1.0))
    assert found["targets_ok"] == found["targets_total"] == len(tile.targets())
    assert found["targets_missed"] == 0
    assert found["settle_error_deg"] == pytest.approx(0, abs=0.01)
    assert found["coupling_rated_phase_deg"] == pytest.approx(0, abs=0.01)
    assert found["bad_write_change_deg"] == pytest.approx(0, abs=0.01)


def test_a_channel_that_misses_its_write_is_counted_and_named():
    steps = {(update, channel): step for update, channel, step in tile.targets()}
    steps[145, 2] = 0.0
    lines = tile.write_report(*wave(steps), cpu_s=1.0)
    assert figures(lines)["targets_missed"] == 1
    assert any(line.startswith("missed: channel 2 at the update at 145 ns") for line in lines)


def test_late_settling_and_victim_gain_show_in_their_figures():
    steps = {(update, channel): step for update, channel, step in tile.targets()}
    found = figures(tile.write_report(*wave(steps, moved_gain=0.9, late=1.2 * NS), cpu_s=1.0))
    assert found["settle_error_deg"] == pytest.approx(180, abs=0.5)
    assert found["coupling_rated_gain_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)
    assert found["targets_missed"] == 0


def test_a_bad_write_that_moves_a_channel_shows_its_change():
    steps = {(update, channel): step for update, channel, step in tile.targets()}
    steps[tile.BAD_WRITE_UPDATE, tile.VICTIM] = 5.0
    found = figures(tile.write_report(*wave(steps), cpu_s=1.0))
    assert found["bad_write_change_deg"] == pytest.approx(5, abs=0.1)
    assert found["coupling_rated_phase_deg"] == pytest.approx(5, abs=0.1)


def test_element_reflection_from_the_input_wire():
    frequency = np.array([105e9, 110e9])
    load = np.array([30 + 10j, 70 - 5j])
    inductance = 40e-12
    current = 1.0 / load
    line = load * current - 2j * np.pi * frequency * inductance * current
    found = tile.element_reflection(frequency, load * current, line, inductance)
    assert found == pytest.approx((load - 50) / (load + 50))


def pattern_file(path, s11, victim_gain, reflection):
    frequency = np.array([105e9, 110e9, 115e9])
    columns = []
    ports = [(1 + s11) / 2] + [value for channel in tile.CHANNELS for value in
                                ((victim_gain if channel == tile.VICTIM else 1.0) / math.sqrt(2) / 2,
                                 -(victim_gain if channel == tile.VICTIM else 1.0) / math.sqrt(2) / 2)]
    for value in ports:
        columns.append(np.full(3, value, dtype=complex))
    for channel in tile.CHANNELS:
        gamma = reflection.get(channel, 0.2)
        impedance = 50 * (1 + gamma) / (1 - gamma)
        pin = np.full(3, 1.0 + 0j)
        current = pin / impedance
        columns += [pin, pin - 2j * np.pi * frequency * 40e-12 * current]
    table = np.column_stack([part for column in columns for part in (frequency, column.real, column.imag)])
    np.savetxt(path, table)


def test_sparams_report_reads_coupling_match_and_reflection_change(tmp_path):
    patterns = {}
    for victim in tile.STATES:
        for aggressor in tile.STATES:
            path = tmp_path / tile.ac_file(victim, aggressor)
            gain = 1.0 * np.exp(1j * np.radians(0.5 * aggressor)) if victim == 1 else 1.0
            reflection = {tile.VICTIM: 0.2 + 0.01 * victim, 3: 0.2 + 0.03 * (aggressor == 2)}
            pattern_file(path, -0.2 if (victim, aggressor) == (2, 3) else 0.05, gain, reflection)
            patterns[victim, aggressor] = tile.read_pattern(path, 40e-12)
    found = figures(tile.sparams_report(patterns))
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert found["coupling_phase_deg"] == pytest.approx(1.5, abs=1e-6)
    assert found["coupling_gain_db"] == pytest.approx(0, abs=1e-6)
    assert found["reflection_change_max"] == pytest.approx(0.03, abs=1e-6)


def test_sparams_report_needs_every_pattern(tmp_path):
    path = tmp_path / "one.txt"
    pattern_file(path, 0.05, 1.0, {})
    with pytest.raises(MeasureError, match="patterns missing"):
        tile.sparams_report({(0, 0): tile.read_pattern(path, 40e-12)})
