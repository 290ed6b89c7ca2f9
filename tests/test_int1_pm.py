import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
from int1_pm import margin  # noqa: E402
from measure import MeasureError, read_wrdata, worst  # noqa: E402
from pm_bench import probe_netlist  # noqa: E402
from post import double_injection, phase_margin  # noqa: E402


def loop_gain(forward, ret, current):
    """The double injection as int1_pm reads its two runs."""
    return double_injection(-ret / forward, current)


def injections(h, z_forward, z_return):
    """Both injections on a break with amplifier input Z_F and a Thevenin return H vF, Z_R."""
    ratio = z_return / z_forward
    forward = 1.0 / (1.0 - h + ratio)
    ret = forward - 1.0
    node = z_return / (1.0 - h + ratio)
    back = node / z_forward - 1.0
    return forward, ret, -back


def two_pole(frequency, crossing, second):
    gain = crossing * math.sqrt(1 + (crossing / second) ** 2)
    return gain / (1j * frequency * (1 + 1j * frequency / second))


# LOOP GAIN
def test_double_injection_gives_the_return_ratio():
    s = 2j * math.pi * np.logspace(3, 8, 200)
    h = -1e4 / (1 + s / (2 * math.pi * 1e3))
    z_forward = 1 / (s * 1e-12)
    z_return = 50e3 / (1 + s * 50e3 * 1e-12)     # as large as Z_F near the crossing
    expected = -h * z_forward / (z_forward + z_return)
    assert np.allclose(loop_gain(*injections(h, z_forward, z_return)), expected, rtol=1e-9)

    forward, ret, _ = injections(h, z_forward, z_return)
    lone = -ret / forward
    assert np.max(np.abs(lone / expected - 1)) > 0.5


def test_double_injection_on_a_simulated_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(CASES / "loop_toy.sp", tmp_path)
    subprocess.run([ngspice, "-b", "loop_toy.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    found, crossing = margin(read_wrdata(tmp_path / "voltage.data"), read_wrdata(tmp_path / "current.data"))

    frequency = np.logspace(3, 8, 20001)
    expected, expected_crossing = phase_margin(
        frequency, 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6)))
    assert expected == pytest.approx(51.8, abs=0.3)
    assert found == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


# PHASE MARGIN
@pytest.mark.parametrize("ratio, expected", [(1 / math.sqrt(3), 60.0), (1.0, 45.0)])
def test_phase_margin_of_two_poles(ratio, expected):
    frequency = np.logspace(3, 9, 1201)
    found, crossing = phase_margin(frequency, two_pole(frequency, 1e6 * ratio, 1e6))
    assert found == pytest.approx(expected, abs=0.1)
    assert crossing == pytest.approx(1e6 * ratio, rel=0.01)


def test_phase_margin_sees_a_flipped_sign():
    frequency = np.logspace(3, 9, 1201)
    found, _ = phase_margin(frequency, -two_pole(frequency, 1e6 / math.sqrt(3), 1e6))
    assert found == pytest.approx(-120.0, abs=0.1)


@pytest.mark.parametrize("phases", [(-100, -100, -150, -150), (-150, -150, -100, -100)])
def test_phase_margin_takes_the_lowest_crossing(phases):
    frequency = np.array([1e5, 2e5, 4e5, 8e5])
    gain = np.array([2.0, 0.5, 2.0, 0.5]) * np.exp(1j * np.radians(phases))
    assert phase_margin(frequency, gain)[0] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("order", [(60.0, 70.0), (70.0, 60.0)])
def test_worst_takes_the_lower(order):
    assert worst(list(order)) == 60.0


def test_phase_margin_without_a_crossing_fails():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(10, 10.0 + 0j))


def test_missing_margin_fails():
    with pytest.raises(MeasureError):
        worst([60.0, None])
    with pytest.raises(MeasureError):
        worst([])


# RUN FILES
def test_garbled_run_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "int1_pm_garbled.data")
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "no_such_run.data")


def test_runs_at_other_frequencies_fail():
    frequency = np.logspace(3, 6, 10)
    voltage = {"frequency": frequency, "f_re": np.ones(10), "f_im": np.zeros(10),
               "r_re": -np.ones(10), "r_im": np.zeros(10)}
    current = {"frequency": frequency * 1.1, "i_re": np.zeros(10), "i_im": np.zeros(10)}
    with pytest.raises(MeasureError):
        margin(voltage, current)


# LOOP BREAK IN THE EXTRACTED NETLIST
def test_probe_moves_only_the_pair_gates():
    text, moved = probe_netlist((CASES / "int1_extracted_small.spice").read_text())
    lines = text.splitlines()
    assert moved == 2
    assert lines[0].split() == [".subckt", "int1_probe", "IN", "X1", "VREF", "PH1", "VDDA", "VSSA", "vg", "PROBE"]
    assert lines[-1] == ".ends int1_probe"
    devices = {line.split()[0]: line.split() for line in lines if line.startswith(("X", "C"))}
    assert devices["X0"][2] == "PROBE" and devices["X1"][2] == "PROBE"
    assert devices["X2"][2] == "VREF"
    assert devices["X3"][1:3] == ["vg", "X1"]
    assert devices["X4"][1:3] == ["vg", "PH1"]
    assert devices["C0"][1] == "vg"


def test_probe_moves_a_merged_half_whole():
    text, moved = probe_netlist((CASES / "int1_extracted_merged.spice").read_text())
    devices = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("X", "C"))}
    assert moved == 1
    assert devices["X22"][1:4] == ["xota_tail", "PROBE", "FOLDB"] and "m=22" in devices["X22"]
    assert devices["X0"][2] == "VREF" and "m=22" in devices["X0"] and "ps=2.068e-05" in devices["X0"]
    assert devices["X43"][3] == "vg" and devices["X5"][1] == "vg" and devices["Cw0"][2] == "vg"


def test_probe_refuses_a_stray_gate():
    with pytest.raises(MeasureError):
        probe_netlist((CASES / "int1_extracted_stray_gate.spice").read_text())


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt int1 A B\nX0 a vg foldb b sg13_hv_pmos w=1u l=1u\n",
                                  ".subckt int1 A B\nX3 vg X1 cap_cmim l=16u w=16u\n.ends\n"])
def test_probe_refuses_a_broken_netlist(text):
    with pytest.raises(MeasureError):
        probe_netlist(text)
