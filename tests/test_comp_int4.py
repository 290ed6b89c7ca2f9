import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402
from post import COMP_RAMPS, best_threshold, comp_int4  # noqa: E402

VDD = 3.3


def run(trip_mv, lean_mv, stop=980e-6, step=20e-9, ripple_mv=0.0):
    """Columns of benches/comp_int4.sp for a comparator with a trip point and a lean away from
    its last decision: PH1 falls at every even us, OUT - VREF follows the deck's X3 ramps. A
    ripple raises OUT by ripple_mv for 1 us from 0.1 us after each fall, and the comparator,
    like the preamplifier, decides on OUT averaged over the period."""
    time = np.arange(0, stop, step)
    ph1 = np.where(np.mod(time - 1e-6, 2e-6) < 1e-6, VDD, 0.0)     # high from 2k+1 to 2k+2 us
    ramp = np.interp(time, [0, 150e-6, 550e-6, 570e-6, 970e-6, 1], [-6, -6, 6, 6, -6, -6]) + 1.6
    offset = ramp + np.where(np.abs(np.mod(time, 2e-6) - 0.6e-6) < 0.5e-6, ripple_mv, 0.0)
    vref = np.full(time.size, VDD / 2)
    out = vref + offset * 1e-3
    cmp_ = np.zeros(time.size)
    falls = np.nonzero((ph1[:-1] > VDD / 2) & (ph1[1:] <= VDD / 2))[0] + 1
    last = False
    for k, start in enumerate(falls):
        level = ramp[start - 1] + ripple_mv / 2 - trip_mv + (lean_mv if not last else -lean_mv)
        last = level > 0
        end = falls[k + 1] if k + 1 < falls.size else time.size
        cmp_[start + 10:end + 10] = VDD if last else 0.0
    return {"time": time, "v(out)": out, "v(vref)": vref, "v(cmpa)": cmp_, "v(ph1)": ph1}


@pytest.mark.parametrize("trip", [0.3, -0.3])
def test_known_trip(trip):
    figures = comp_int4(run(trip, 0.0))
    assert figures["trip_mv"] == pytest.approx(trip, abs=0.04)
    assert figures["trip_up_mv"] == pytest.approx(trip, abs=0.04)
    assert figures["trip_down_mv"] == pytest.approx(trip, abs=0.04)
    assert figures["disagree_up"] == 0 and figures["disagree_down"] == 0


@pytest.mark.parametrize("ripple", [2.0, -2.0])
def test_ripple_parts_held_and_period_trip(ripple):
    figures = comp_int4(run(0.3, 0.0, ripple_mv=ripple))
    assert figures["trip_period_mv"] == pytest.approx(0.3, abs=0.06)
    assert figures["trip_mv"] == pytest.approx(0.3 - ripple / 2, abs=0.06)


def test_alternating_decisions_still_centre_on_the_trip():
    figures = comp_int4(run(0.3, 0.4))
    assert figures["trip_mv"] == pytest.approx(0.3, abs=0.2)
    assert figures["disagree_up"] > 0


@pytest.mark.parametrize("flip", [False, True])
def test_best_threshold_in_both_orders(flip):
    inputs = np.array([-2.0, -1.0, 0.5, 1.0, 2.0])
    decisions = inputs > -0.4
    order = np.arange(5)[::-1] if flip else np.arange(5)
    trip, count = best_threshold(np.tile(inputs[order], 3), np.tile(decisions[order], 3))
    assert count == 0
    assert trip == pytest.approx(-0.25)


def test_best_threshold_counts_disagreements():
    inputs = np.linspace(-1, 1, 21)
    decisions = inputs > 0.05
    decisions[3] = True                      # one wrong decision far below the trip point
    trip, count = best_threshold(inputs, decisions)
    assert count == 1
    assert trip == pytest.approx(0.05, abs=0.06)


def test_every_decision_alike_fails():
    columns = run(9.0, 0.0)          # trip point beyond the ramps
    with pytest.raises(MeasureError):
        comp_int4(columns)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        comp_int4(run(0.3, 0.8, stop=900e-6))


def test_missing_column_fails():
    columns = run(0.3, 0.8)
    del columns["v(cmpa)"]
    with pytest.raises(MeasureError):
        comp_int4(columns)


def test_ramps_are_the_decks():
    deck = (ROOT / "benches" / "comp_int4.sp").read_text()
    for start, stop in COMP_RAMPS.values():
        assert f"{start * 1e6:.0f}u" in deck and f"{stop * 1e6:.0f}u" in deck
