import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError
from measure.files import read_sp_wrdata
from measure.sparams import mixed_mode, rollett, sparams_figures, wrap_degrees

CASES = Path(__file__).parent / "cases"
GRID = np.array([1e9, 50e9, 105e9, 110e9, 115e9, 200e9])
ROOT2 = math.sqrt(2)


def network(s, frequency=GRID):
    s = np.broadcast_to(np.asarray(s, complex), (len(frequency), 3, 3)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def from_modes(s11, differential, common):
    """3-port with the given mixed-mode two-ports and no mode conversion.

    differential and common are (S12, S21, S22) of each mode, sharing S11.
    """
    sd12, sd21, sd22 = differential
    sc12, sc21, sc22 = common
    return np.array(
        [
            [s11, (sd12 + sc12) / ROOT2, (sc12 - sd12) / ROOT2],
            [(sd21 + sc21) / ROOT2, (sd22 + sc22) / 2, (sc22 - sd22) / 2],
            [(sc21 - sd21) / ROOT2, (sc22 - sd22) / 2, (sd22 + sc22) / 2],
        ]
    )


def shifter(gain_db, phase_deg, reverse=0.01):
    """Matched 3-port whose differential gain at every point is gain_db at phase_deg."""
    sds21 = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    return network(from_modes(0.1, (reverse, sds21, 0.1), (reverse, 0.01, 0.1)))


# mixed-mode conversion

def test_mixed_mode_agrees_with_scikit_rf():
    frequency, s = read_sp_wrdata(CASES / "three_port" / "sp_state0.txt")
    differential, common = mixed_mode(s)

    # scikit-rf wants the pair first: out_p, out_n, then rf_in
    pair_first = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    pair_first.renumber([0, 1, 2], [2, 0, 1])
    pair_first.se2gmm(p=1)
    reference = pair_first.s
    assert np.allclose(differential[:, 1, 0], reference[:, 0, 2], atol=1e-12)
    assert np.allclose(differential[:, 0, 1], reference[:, 2, 0], atol=1e-12)
    assert np.allclose(differential[:, 1, 1], reference[:, 0, 0], atol=1e-12)
    assert np.allclose(common[:, 1, 0], reference[:, 1, 2], atol=1e-12)
    assert np.allclose(common[:, 0, 1], reference[:, 2, 1], atol=1e-12)
    assert np.allclose(common[:, 1, 1], reference[:, 1, 1], atol=1e-12)
    assert np.allclose(differential[:, 0, 0], s[:, 0, 0])


def test_mixed_mode_of_a_pure_differential_drive():
    # S21 = -S31 = 0.5 gives Sds21 = 1/sqrt(2) and no common mode
    s = np.zeros((1, 3, 3), complex)
    s[0, 1, 0], s[0, 2, 0] = 0.5, -0.5
    differential, common = mixed_mode(s)
    assert differential[0, 1, 0] == pytest.approx(1 / ROOT2)
    assert common[0, 1, 0] == pytest.approx(0)


# phase and gain at 110 GHz

def test_plus_90_reads_plus_90():
    figures, _ = sparams_figures([shifter(0, 0), shifter(0, 90)])
    assert figures["phase_error_s1_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["phase_rms_deg"] == pytest.approx(0, abs=1e-9)


def test_minus_90_is_half_a_turn_off():
    figures, _ = sparams_figures([shifter(0, 0), shifter(0, -90)])
    assert abs(figures["phase_error_s1_deg"]) == pytest.approx(180)


def test_lead_in_ngspice_convention():
    # a series capacitor leads (positive phase in e^{+j omega t}); 30 deg more
    # lead than the 90 deg step reads +30, not -30
    figures, _ = sparams_figures([shifter(0, 10), shifter(0, 130)])
    assert figures["phase_error_s1_deg"] == pytest.approx(30)


def test_known_phase_errors():
    # steps of 95, 170 and 280 deg (given as -80) against 90, 180 and 270:
    # errors 0, 5, -10, 10 and RMS sqrt((25 + 100 + 100) / 4) = 7.5
    states = [shifter(0, 20), shifter(0, 115), shifter(0, 190), shifter(0, -60)]
    figures, _ = sparams_figures(states)
    errors = [figures[f"phase_error_s{k}_deg"] for k in range(4)]
    assert errors == pytest.approx([0, 5, -10, 10], abs=1e-9)
    assert figures["phase_rms_deg"] == pytest.approx(7.5)


def test_known_gains():
    # gains 3, 2, 4 and 1 dB: mean 2.5, deviations 0.5, -0.5, 1.5, -1.5,
    # RMS sqrt(1.25) = 1.118 dB, lowest 1 dB in state 3
    states = [shifter(gain, 90 * k) for k, gain in enumerate([3, 2, 4, 1])]
    figures, labels = sparams_figures(states)
    assert [figures[f"gain_s{k}_db"] for k in range(4)] == pytest.approx([3, 2, 4, 1])
    assert figures["gain_rms_db"] == pytest.approx(math.sqrt(1.25))
    assert figures["gain_min_db"] == pytest.approx(1)
    assert labels["gain_min_db"] == "state 3"


def test_wrap_degrees():
    assert wrap_degrees([-350, 190, 180, -180, 0]) == pytest.approx([10, -170, -180, -180, 0])


def test_s11_worst_over_band_and_states():
    quiet = from_modes(0.1, (0.01, 1, 0.1), (0.01, 0.01, 0.1))
    loud = np.broadcast_to(quiet, (len(GRID), 3, 3)).copy()
    loud[2, 0, 0] = 0.5
    loud[0, 0, 0] = 0.9
    figures, labels = sparams_figures([network(quiet), network(loud)])
    # 0.9 at 1 GHz lies outside 105 to 115 GHz, so 20 log10(0.5) = -6.02 dB sets it
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.5))
    assert labels["s11_max_db"] == "state 1 at 105 GHz"


def test_missing_centre_point_fails():
    grid = np.array([1e9, 105e9, 109e9, 111e9, 115e9, 200e9])
    with pytest.raises(MeasureError, match="110 GHz"):
        sparams_figures([network(np.eye(3) * 0.1, grid)] * 2)


def test_short_sweep_fails():
    grid = np.array([1e9, 105e9, 110e9, 115e9, 150e9])
    with pytest.raises(MeasureError, match="span"):
        sparams_figures([network(np.eye(3) * 0.1, grid)] * 2)


# tilt and peaking

def shaped(gains_db, phase_deg=0):
    """Matched 3-port whose differential gain at each point of GRID is the given dB value."""
    points = [
        from_modes(0.1, (0.01, 10 ** (gain / 20) * np.exp(1j * np.radians(phase_deg)), 0.1), (0.01, 0.01, 0.1))
        for gain in gains_db
    ]
    return network(np.array(points))


# gains at 1, 50, 105, 110, 115 and 200 GHz
RISING = [0, 2, 4, 5, 7, 1]
PEAKED = [9, 0, 1, 2, 0, -3]
FLAT_TOP = [1, 2, 3, 4, 3.5, 2]


def test_tilt_and_peaking_of_one_state():
    # 105 to 115 GHz spans 4 to 7 dB, so 3 dB of tilt, and 7 dB at 115 GHz is 2 dB above 110 GHz
    figures, labels = sparams_figures([shaped(RISING), shaped(RISING, 90)])
    assert figures["tilt_db"] == pytest.approx(3.0)
    assert figures["peaking_db"] == pytest.approx(2.0)
    assert labels["tilt_db"] == "state 0, 115 GHz against 105 GHz"
    assert labels["peaking_db"] == "state 0 at 115 GHz"


def test_falling_gain_has_positive_tilt():
    # 2 dB at 110 GHz down to 0 at 115 GHz, and 9 dB at 1 GHz is 7 dB of peaking
    figures, labels = sparams_figures([shaped(PEAKED), shaped(PEAKED, 90)])
    assert figures["tilt_db"] == pytest.approx(2.0)
    assert figures["peaking_db"] == pytest.approx(7.0)
    assert labels["tilt_db"] == "state 0, 110 GHz against 115 GHz"
    assert labels["peaking_db"] == "state 0 at 1 GHz"


def test_peak_at_the_centre_reads_zero():
    figures, labels = sparams_figures([shaped(FLAT_TOP), shaped([0] * len(GRID), 90)])
    assert figures["peaking_db"] == 0
    assert figures["tilt_db"] == pytest.approx(1.0)
    assert labels["peaking_db"] == "state 0 at 110 GHz"


def test_tilt_and_peaking_take_the_worst_state_in_either_order():
    # RISING has the larger tilt (3 against 2 dB), PEAKED the larger peaking (7 against 2 dB)
    for states, rising, peaked in (([RISING, PEAKED], 0, 1), ([PEAKED, RISING], 1, 0)):
        figures, labels = sparams_figures([shaped(gains, 90 * k) for k, gains in enumerate(states)])
        assert figures["tilt_db"] == pytest.approx(3.0)
        assert figures["peaking_db"] == pytest.approx(7.0)
        assert labels["tilt_db"] == f"state {rising}, 115 GHz against 105 GHz"
        assert labels["peaking_db"] == f"state {peaked} at 1 GHz"


def test_tilt_is_taken_on_the_differential_gain():
    # a common-mode gain that swings by 20 dB across the band must not count
    points = []
    for common in (0.01, 0.01, 0.1, 0.01, 1.0, 0.01):
        points.append(from_modes(0.1, (0.01, 1.0, 0.1), (0.01, common, 0.1)))
    figures, _ = sparams_figures([network(np.array(points)), shaped([0] * len(GRID), 90)])
    assert figures["tilt_db"] == pytest.approx(0, abs=1e-9)
    assert figures["peaking_db"] == 0


def test_zero_gain_in_the_band_fails():
    points = [from_modes(0.1, (0.01, gain, 0.1), (0.01, 0.01, 0.1)) for gain in (1, 1, 0, 1, 1, 1)]
    with pytest.raises(MeasureError, match="zero differential gain"):
        sparams_figures([shaped([0] * len(GRID)), network(np.array(points))])


# stability

def test_rollett_known_cases():
    two_ports = np.array(
        [
            # matched 6 dB attenuator: delta = -0.25, K = (1 + 0.0625) / (2 x 0.25) = 2.125
            [[0, 0.5], [0.5, 0]],
            # delta = 0.25 - 0.2 = 0.05, K = (1 - 0.25 - 0.25 + 0.0025) / 0.4 = 1.25625
            [[0.5, 0.1], [2, 0.5]],
            # delta = 0.48j - 0.6, |delta|^2 = 0.5904, K = (1 - 0.64 - 0.36 + 0.5904) / 1.2 = 0.492
            [[0.8j, 0.2], [3, 0.6]],
        ],
        complex,
    )
    k, delta = rollett(two_ports)
    assert k == pytest.approx([2.125, 1.25625, 0.492])
    assert delta == pytest.approx([0.25, 0.05, math.sqrt(0.5904)])


def test_rollett_unilateral_is_infinite():
    k, delta = rollett(np.array([[[0.2, 0], [3, 0.3]]], complex))
    assert k[0] == math.inf
    assert delta[0] == pytest.approx(0.06)


def test_common_mode_k_reported_when_worse():
    # differential: S11 0.5, S12 0.1, S21 2, S22 0.5, so K = 1.25625 and |delta| = 0.05
    # common mode: S11 0.5, S12 0.3, S21 2, S22 0.9, so delta = 0.45 - 0.6 = -0.15
    # and K = (1 - 0.25 - 0.81 + 0.0225) / 1.2 = -0.03125
    good = network(from_modes(0.5, (0.1, 2, 0.5), (0.1, 2, 0.5)))
    bad = network(from_modes(0.5, (0.1, 2, 0.5), (0.3, 2, 0.9)))
    for states, state in (([good, bad], 1), ([bad, good], 0)):
        figures, labels = sparams_figures(states)
        assert figures["k_min"] == pytest.approx(-0.03125)
        assert figures["k_min_cc"] == pytest.approx(-0.03125)
        assert figures["k_min_dd"] == pytest.approx(1.25625)
        assert figures["delta_max"] == pytest.approx(0.15)
        assert labels["k_min"] == f"common mode, state {state} at 1 GHz"
        assert labels["delta_max"].startswith(f"common mode, state {state}")


def test_differential_k_reported_when_worse():
    # the same two-ports with the modes swapped
    bad = network(from_modes(0.5, (0.3, 2, 0.9), (0.1, 2, 0.5)))
    figures, labels = sparams_figures([bad, bad])
    assert figures["k_min"] == pytest.approx(-0.03125)
    assert figures["k_min_dd"] == pytest.approx(-0.03125)
    assert figures["k_min_cc"] == pytest.approx(1.25625)
    assert labels["k_min"].startswith("differential")


def test_nan_in_s_fails():
    s = np.broadcast_to(np.eye(3) * 0.1, (len(GRID), 3, 3)).copy()
    s[1, 1, 1] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        sparams_figures([network(np.eye(3) * 0.1), network(s)])
