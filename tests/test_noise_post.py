import math

import pytest

from measure import MeasureError
from measure.noise import kit_resistors, noise_report, read_state_noise

NETLIST = """
xdut a b element
.subckt element a b
xr_top a mid gnd rppd w=1u l=4u
xr_bottom mid b gnd rsil w=1u l=4u
.ends
"""


def write_state(path, rppd=math.sqrt(2), rsil=1.0, frequency=110e9, skip=()):
    """A noise print whose source gives 1 nV/sqrt(Hz) at the output and each load as much again."""
    values = {
        "frequency": frequency,
        "onoise_rsrc": 1e-9,
        "onoise_rload_p": 1e-9,
        "onoise_rload_n": 1e-9,
        "onoise_n.xdut.xr_top.nr1": rppd * 1e-9,
        "onoise_n.xdut.xr_bottom.nr1": rsil * 1e-9,
    }
    total = math.sqrt(sum(value**2 for name, value in values.items() if name != "frequency"))
    values["onoise_spectrum"] = total
    lines = [f"{name} = {value:.10e}" for name, value in values.items() if name not in skip]
    lines.append("onoise_n.xdut.xr_top.nr1_body thermal noise = 1.0e-09")
    path.write_text("\n".join(lines) + "\n")
    return path


def report(tmp_path, **state):
    states = [read_state_noise(write_state(tmp_path / f"noise_state{k}.txt", **state)) for k in range(4)]
    lines = noise_report(kit_resistors(NETLIST), states)
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines) if value}, lines


def test_known_noise_figure_and_shares(tmp_path):
    # the resistors add 2 and 1 to the source's 1, so F is 4 (6.02 dB), and rppd has half of it
    found, lines = report(tmp_path)
    assert found["nf_db"] == pytest.approx(10 * math.log10(4), abs=0.001)
    assert found["nf_s3_db"] == found["nf_db"]
    assert found["rppd_noise_share_pct"] == pytest.approx(50, abs=0.01)
    assert found["rsil_noise_share_pct"] == pytest.approx(25, abs=0.01)
    assert "nf_db set by state 0" in lines


def test_quiet_resistor_cell_fails(tmp_path):
    with pytest.raises(MeasureError, match="no rsil resistor contributes noise"):
        report(tmp_path, rsil=0.0)


def test_netlist_without_kit_resistors_fails():
    with pytest.raises(MeasureError, match="no rppd or rsil"):
        kit_resistors("xdut a b element\n.subckt element a b\nr1 a b 50\n.ends\n")


def test_print_without_the_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="has no onoise_rsrc"):
        read_state_noise(write_state(tmp_path / "noise_state0.txt", skip=("onoise_rsrc",)))


def test_print_at_another_frequency_fails(tmp_path):
    with pytest.raises(MeasureError, match="not at 110 GHz"):
        read_state_noise(write_state(tmp_path / "noise_state0.txt", frequency=100e9))


def test_missing_print_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        read_state_noise(tmp_path / "noise_state0.txt")
