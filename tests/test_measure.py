import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import (MeasureError, crossings, first_crossing, mean_between, read_wrdata,  # noqa: E402
                     tone, worst)

CASES = Path(__file__).resolve().parent / "cases"


def uneven_time(stop, points=5000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_tone_known_amplitude_and_phase():
    time = uneven_time(1e-3)
    value = 1.65 + 0.35 * np.sin(2 * math.pi * 10e3 * time) + 0.1 * np.sin(2 * math.pi * 40e3 * time)
    amplitude = tone(time, value, 10e3, 0.2e-3, 0.6e-3)
    assert abs(amplitude) == pytest.approx(0.35, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(-math.pi / 2, abs=1e-3)
    assert abs(tone(time, value, 40e3, 0.2e-3, 0.6e-3)) == pytest.approx(0.1, rel=1e-3)


def test_tone_needs_whole_periods():
    time = uneven_time(1e-3)
    with pytest.raises(MeasureError):
        tone(time, np.sin(2 * math.pi * 5e3 * time), 5e3, 0.1e-3, 0.35e-3)


def test_tone_window_inside_waveform():
    time = uneven_time(1e-3)
    with pytest.raises(MeasureError):
        tone(time, np.sin(2 * math.pi * 5e3 * time), 5e3, 0.8e-3, 1.2e-3)


def test_crossing_edges_are_not_swapped():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 7), 1.0, 0.0)
    assert first_crossing(time, value, 0.5, rising=True) == pytest.approx(2.0, abs=0.02)
    assert first_crossing(time, value, 0.5, rising=False) == pytest.approx(7.0, abs=0.02)
    assert crossings(time, value, 0.5).size == 1
    with pytest.raises(MeasureError):
        first_crossing(time, value, 0.5, rising=True, after=3)


def test_mean_between():
    time = np.linspace(0, 1, 101)
    assert mean_between(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("values,lowest,expected", [
    ([61.0, 48.0], True, 48.0), ([48.0, 61.0], True, 48.0),
    ([1.0, 3.0], False, 3.0), ([3.0, 1.0], False, 3.0)])
def test_worst_in_both_orders(values, lowest, expected):
    assert worst(values, lowest) == expected


def test_worst_with_a_missing_figure_fails():
    with pytest.raises(MeasureError):
        worst([55.0, None])
    with pytest.raises(MeasureError):
        worst([])


def test_read_wrdata_case():
    columns = read_wrdata(CASES / "wrdata_small.txt")
    assert list(columns) == ["time", "v(out)", "v(vref)"]
    assert columns["v(out)"][2] == pytest.approx(1.66)


def test_read_wrdata_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_garbled.txt")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")
