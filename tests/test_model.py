import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.files import read_complex_wrdata
from model.blocks import device_noise, member_noise
from model.chain import BOLTZMANN, SOURCE_OHMS, ModelError, noise_factor, rms_errors, sds21, stage_gains, state_errors

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_noise"


def ideal_blocks(split_q=1j, leak=0.0, crossed=-1.0):
    """A chain with a perfect quadrature, balun, buffer and inverter, unless told otherwise."""
    one = np.ones(3, dtype=complex)
    return {
        "quadrature": {"split_i_0": one, "split_i_1": one, "split_q_0": split_q * one, "split_q_1": split_q * one},
        "selector": {"selected_0": 0.02 * one, "selected_1": 0.02 * one, "leak_0": leak * 0.02 * one, "leak_1": leak * 0.02 * one},
        "balun": {"to_p": 50 * one, "to_n": -50 * one},
        "diff_buffer": {"dd": 2 * one, "dc": 0 * one, "cd": 0 * one, "cc": 0.5 * one},
        "gilbert": {"dd_0": one, "dc_0": 0 * one, "dd_1": crossed * one, "dc_1": 0 * one},
    }


def with_noise(blocks, front=0.0):
    blocks = dict(blocks)
    zero = np.zeros(3)
    blocks["front"] = {"noise_0": front + zero, "noise_1": front + zero}
    blocks["balun"] = dict(blocks["balun"], noise=zero)
    blocks["diff_buffer"] = dict(blocks["diff_buffer"], noise=zero)
    blocks["gilbert"] = dict(blocks["gilbert"], noise_0=zero, noise_1=zero)
    return blocks


def errors_of(blocks):
    return state_errors([sds21(blocks, state) for state in range(4)])


def test_perfect_quadrature_and_inverter_give_no_phase_error():
    errors = errors_of(ideal_blocks())
    assert np.allclose(errors["phase_error_deg"], 0, atol=1e-9)
    assert np.allclose(errors["gain_error_db"], 0, atol=1e-9)


def test_state_steps_are_plus_90_not_minus_90():
    gains = np.array([sds21(ideal_blocks(), state)[0] for state in range(4)])
    steps = np.degrees(np.angle(gains / gains[0]))
    assert np.allclose(steps, [0, 90, 180, -90], atol=1e-9)


def test_q_path_twice_the_i_path_gives_3_db_rms_gain_error():
    errors = errors_of(ideal_blocks(split_q=2j))
    _, gain_rms = rms_errors(errors)
    assert np.allclose(errors["gain_error_db"][:, 0], [-3.0103, 3.0103, -3.0103, 3.0103], atol=1e-4)
    assert gain_rms[0] == pytest.approx(20 * math.log10(2) / 2, abs=1e-9)
    assert np.allclose(errors["phase_error_deg"], 0, atol=1e-9)


def test_leak_moves_states_0_and_1_in_opposite_directions():
    leak = 0.1
    perfect = [sds21(ideal_blocks(), state)[0] for state in (0, 1)]
    leaky = [sds21(ideal_blocks(leak=leak), state)[0] for state in (0, 1)]
    shift = [math.degrees(np.angle(leaky[k] / perfect[k])) for k in (0, 1)]
    assert shift[0] == pytest.approx(math.degrees(math.atan(leak)), abs=1e-9)
    assert shift[1] == pytest.approx(-math.degrees(math.atan(leak)), abs=1e-9)
    errors = errors_of(ideal_blocks(leak=leak))
    assert errors["phase_error_deg"][1, 0] == pytest.approx(-2 * math.degrees(math.atan(leak)), abs=1e-9)


def test_inverter_with_a_phase_error_shows_in_states_2_and_3_only():
    errors = errors_of(ideal_blocks(crossed=-np.exp(1j * math.radians(5))))
    assert np.allclose(errors["phase_error_deg"][:, 0], [0, 0, 5, 5], atol=1e-9)


def test_missing_block_figure_fails():
    blocks = ideal_blocks()
    del blocks["balun"]["to_n"]
    with pytest.raises(ModelError, match="balun.to_n"):
        sds21(blocks, 0)


def test_non_finite_block_figure_fails():
    blocks = ideal_blocks()
    blocks["gilbert"]["dd_1"] = np.array([1, np.nan, 1])
    with pytest.raises(ModelError, match="gilbert.dd_1"):
        sds21(blocks, 2)


def test_state_out_of_range_fails():
    with pytest.raises(ModelError):
        sds21(ideal_blocks(), 4)


def test_noiseless_blocks_give_0_db_and_source_equal_front_noise_gives_3_db():
    kelvin = 300.0
    blocks = with_noise(ideal_blocks())
    assert np.allclose(noise_factor(blocks, 0, kelvin), 1.0)
    front = abs(stage_gains(blocks, 0)["front"][0]) ** 2 * 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    blocks = with_noise(ideal_blocks(), front=front)
    assert np.allclose(10 * np.log10(noise_factor(blocks, 1, kelvin)), 10 * math.log10(2))


def test_missing_noise_figure_fails():
    blocks = with_noise(ideal_blocks())
    del blocks["gilbert"]["noise_1"]
    with pytest.raises(ModelError, match="gilbert.noise_1"):
        noise_factor(blocks, 3, 300.0)


# noise files from ngspice's 'print all'


def test_device_totals_are_kept_and_their_sources_left_out():
    frequency, totals = device_noise(CASES / "two_blocks.txt")
    assert frequency == 110e9
    assert set(totals) == {"q.xfront.xq1.qnpn13g2", "n.xfront.xr1.nr1", "r.xload.r1", "rsrc"}
    _, power = member_noise(CASES / "two_blocks.txt", ("xfront",))
    assert power == pytest.approx(3e-9**2 + 4e-9**2)


def test_noise_that_does_not_add_up_fails():
    with pytest.raises(MeasureError, match="adds up"):
        device_noise(CASES / "not_adding_up.txt")


def test_noise_of_an_absent_block_fails():
    with pytest.raises(MeasureError, match="no noise from"):
        member_noise(CASES / "two_blocks.txt", ("xgilbert_stage",))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        device_noise(tmp_path / "absent.txt")


def test_complex_wrdata_is_read_as_real_and_imaginary(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 1 2 1e9 0 -1\n2e9 3 4 2e9 5 6\n")
    frequency, values = read_complex_wrdata(path, 2)
    assert np.allclose(frequency, [1e9, 2e9])
    assert np.allclose(values, [[1 + 2j, 3 + 4j], [-1j, 5 + 6j]])
    with pytest.raises(MeasureError, match="columns"):
        read_complex_wrdata(path, 3)


# the model's decks instantiate the element's own parts and copy none of its netlist


def _instances(text):
    """Instance lines as (name, last plain word), control blocks and subcircuit bodies left out."""
    text = re.sub(r"\n\.control\n.*?\n\.endc\n", "\n", text.lower(), flags=re.S)
    found = []
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        plain = [word for word in words[1:] if "=" not in word]
        found.append((words[0], plain[-1] if plain else ""))
    return found


def _element_parts():
    text = (ROOT / "cells" / "element.spice").read_text().lower()
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.M)) - {"element"}


def test_model_decks_define_no_subcircuit():
    for deck in sorted((ROOT / "model" / "decks").glob("*")):
        assert ".subckt" not in deck.read_text().lower(), deck.name


def test_model_decks_copy_no_element_line():
    element = (ROOT / "cells" / "element.spice").read_text()
    copied = {name for name, _ in _instances(element)}
    used = set()
    for deck in sorted((ROOT / "model" / "decks").glob("*")):
        text = deck.read_text()
        if deck.suffix == ".sp":
            text = text.partition("\n")[2]
        for name, cell in _instances(text):
            assert name not in copied or cell in _element_parts() | {"element"}, f"{deck.name}: {name}"
            used.add(cell)
    # every part of the element that a block deck needs comes from the element's own netlist
    assert _element_parts() <= used


def test_instances_reads_a_known_deck():
    deck = "title\nxa 1 2 cell w=1u\n+ l=2u\nr1 1 0 50\n.control\nxb 1 2 other\n.endc\n"
    assert _instances(deck.partition("\n")[2]) == [("xa", "cell"), ("r1", "50")]
