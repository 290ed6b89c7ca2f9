import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from ladder import gain_db, ideal_gain, peak_gains, scaled_ladder  # noqa: E402
from noise import K_BOLTZMANN, Equivalent, Ota, equivalent_resistance, integrate  # noqa: E402
from ota_figures import FigureError, ota_model, read_figures  # noqa: E402

CHOSEN = (Fraction(2, 3), Fraction(2, 3), Fraction(1))
QUIET = Ota(thermal=1e-12, flicker_10hz=1e-12, dc_gain=1e6, unity_gain=2e6)


@pytest.fixture
def ladder():
    return scaled_ladder(CHOSEN)


def test_rc_gives_kt_over_c():
    resistance, capacitance, temperature = 1e6, 1e-12, 27.0
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(0, math.log10(corner) + 5, 4000)
    density = 4 * K_BOLTZMANN * 300.15 * resistance / (1 + (frequency / corner) ** 2)
    expected = K_BOLTZMANN * 300.15 / capacitance
    assert integrate(density, frequency) == pytest.approx(expected, rel=0.01)


def test_equivalent_resistance():
    assert equivalent_resistance(0.5e-12) == pytest.approx(4e6)


def test_rounded_set_is_the_reviewed_one(ladder):
    assert ladder.integrating == {1: 18, 2: 44, 3: 29, 4: 6}
    assert [(b.source, b.target, b.units, b.sign) for b in ladder.branches] == [
        ("in", 1, 4, 1), ("x1", 1, 3, -1), ("x2", 1, 3, -1), ("x1", 2, 3, 1), ("x3", 2, 2, -1),
        ("x2", 3, 3, 1), ("x4", 3, 2, -1), ("x3", 4, 1, 1), ("x4", 4, 1, -1)]
    assert ladder.units == 119


def test_rounded_set_response(ladder):
    assert abs(gain_db(ladder, [1.0])[0]) < 0.01
    error_5k = gain_db(ladder, [5e3])[0] - 20 * math.log10(ideal_gain(5e3))
    assert abs(error_5k) < 0.05
    assert -gain_db(ladder, [40e3])[0] > 45


def test_node_peaks_within_swing(ladder):
    assert 0.5 * peak_gains(ladder).max() < 0.65


def test_offset_gains_of_noninverting_branches(ladder):
    gains = Equivalent(ladder, 0.5e-12, [QUIET] * 4).offset_gains()
    assert gains == pytest.approx([2.5, 1.25, 1.25, 1.0], rel=0.01)


def test_offset_gain_sign_catches_negative_resistor_model(ladder):
    # writing a non-inverting branch as a negative resistor would give 0.5, 0.25, 0.25, 0
    gains = Equivalent(ladder, 0.5e-12, [QUIET] * 4).offset_gains()
    assert gains[0] > 2 and gains[3] > 0.9


def test_capacitor_noise_scales_as_kt_over_c(ladder):
    small = Equivalent(ladder, 0.25e-12, [QUIET] * 4).output_noise(27.0)[0]
    large = Equivalent(ladder, 1e-12, [QUIET] * 4).output_noise(27.0)[0]
    assert small / large == pytest.approx(2.0, rel=0.02)


def test_aliased_term():
    ota = Ota(thermal=40e-9, flicker_10hz=40e-9, dc_gain=1e4, unity_gain=2e6)
    nbw = 2 * (math.pi / 2) * 2e6 / 500e3
    assert ota.noise_bandwidth == pytest.approx(nbw)
    assert ota.density(1e3) == pytest.approx((40e-9) ** 2 * nbw)


def test_reads_ota_figures():
    figures = read_figures("dc_gain_db = 80\nugf_mhz = 2.0\nvn_thermal_nv = 40\nvn_10hz_nv = 900\n")
    ota = ota_model(figures)
    assert ota.thermal == pytest.approx(40e-9)
    assert ota.dc_gain == pytest.approx(1e4)
    assert ota.unity_gain == pytest.approx(2e6)


def test_missing_figure_fails():
    with pytest.raises(FigureError):
        ota_model(read_figures("dc_gain_db = 80\nugf_mhz = 2.0\nvn_thermal_nv = 40\n"))


def test_garbled_figure_fails():
    with pytest.raises(FigureError):
        read_figures("dc_gain_db = 8o\n")
    with pytest.raises(FigureError):
        read_figures("ugf_mhz = nan\n")
