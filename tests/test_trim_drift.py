import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
from measure import MeasureError, read_wrdata  # noqa: E402
from trim_drift import drift  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def figures(name, cal_temp):
    return drift(read_wrdata(CASES / name), cal_temp)


def test_known_drift_after_a_cold_calibration():
    result = figures("trim_drift_linear.data", -40)
    assert result["residual_mv"] == pytest.approx(0.5, abs=1e-4)
    assert result["drift_mv"] == pytest.approx(2.5, abs=1e-4)
    assert result["drift_uv_per_k"] == pytest.approx(20.0, rel=1e-4)
    assert result["held_m40_mv"] == pytest.approx(0.5, abs=1e-4)
    assert result["held_85_mv"] == pytest.approx(3.0, abs=1e-4)
    assert result["held_worst_mv"] == pytest.approx(3.0, abs=1e-4)
    assert result["retrim_4mv_k"] == pytest.approx(175.0, rel=1e-3)
    assert result["retrim_2mv_k"] == pytest.approx(75.0, rel=1e-3)


def test_known_step_against_temperature():
    result = figures("trim_drift_linear.data", -40)
    assert result["step_27_mv"] == pytest.approx(1.5, rel=1e-4)
    assert result["step_m40_mv"] == pytest.approx(1.5 * (1 - 0.0033 * 67), rel=1e-4)
    # against the step at 27 C, the cold end is the farther
    assert result["step_spread_pct"] == pytest.approx(100 * 0.0033 * 67, rel=1e-3)


@pytest.mark.parametrize("name", ["trim_drift_cold_worst.data", "trim_drift_hot_worst.data"])
def test_worst_end_in_both_orders(name):
    result = figures(name, 27)
    assert result["residual_mv"] == pytest.approx(0.2, abs=1e-4)
    assert result["drift_mv"] == pytest.approx(3.0, abs=1e-4)
    worst_slope = 3.0 / 67 if "cold" in name else 3.0 / 58
    assert result["drift_uv_per_k"] == pytest.approx(1e3 * worst_slope, rel=1e-4)


def test_residual_beyond_the_limit_leaves_no_margin():
    result = figures("trim_drift_linear.data", 85)
    assert result["residual_mv"] == pytest.approx(3.0, abs=1e-4)
    assert result["retrim_2mv_k"] == 0
    assert result["retrim_4mv_k"] == pytest.approx(1.0 / 0.02, rel=1e-3)


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        figures("trim_drift_swapped.data", -40)


def test_false_operating_point_fails():
    # a held code 75 mV off at -40 C, beyond codes 0 and 31, as the ladder once gave at ff
    with pytest.raises(MeasureError):
        figures("trim_drift_false_point.data", 85)


def test_calibration_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        figures("trim_drift_linear.data", 125)


@pytest.mark.parametrize("name", ["trim_drift_garbled.data", "trim_drift_no_code0.data", "trim_drift_absent.data"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(MeasureError):
        figures(name, 27)


def test_post_script_needs_the_corner_temperature(tmp_path):
    (tmp_path / "trim_drift.data").write_text((CASES / "trim_drift_linear.data").read_text())
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(BENCHES / "trim_drift.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    environment["SIGNOFF_TEMP"] = "-40"
    done = subprocess.run([sys.executable, str(BENCHES / "trim_drift.py")], env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert "drift_mv = 2.5\n" in done.stdout
