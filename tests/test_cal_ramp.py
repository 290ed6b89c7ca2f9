import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402
from post import cal_ramp  # noqa: E402
from converter_holds import converter  # noqa: E402

VDDD = 1.2


def run(t_bias=800e-6, t_done=1605e-6, after_mv=-0.7, stop=1.85e-3):
    """Columns of the calibration part of benches/response.sp: OUT 5 mV off until DONE, then after_mv."""
    time = np.linspace(0, stop, 18501)
    vref = np.full(time.size, 1.65)
    out = vref + np.where(time < t_done + 20e-6, 5e-3, after_mv * 1e-3)
    track, sample = converter(time, out)
    return {"time": time, "v(out)": out, "v(vref)": vref, "v(track)": track, "v(sample)": sample,
            "v(done)": np.where(time > t_done, VDDD, 0.0), "v(en)": np.minimum(time / 1e-3, 1) * VDDD,
            "v(xdut.biasok)": np.where(time > t_bias, VDDD, 0.0)}


def test_known_answer():
    figures = cal_ramp(run())
    assert figures["biasok_us"] == pytest.approx(800, abs=0.2)
    assert figures["done_after_biasok_us"] == pytest.approx(805, abs=0.3)
    assert figures["offset_after_mv"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("t_bias, t_done", [(700e-6, 1605e-6), (900e-6, 1605e-6)])
def test_done_counts_from_biasok(t_bias, t_done):
    figures = cal_ramp(run(t_bias, t_done))
    assert figures["done_after_biasok_us"] == pytest.approx((t_done - t_bias) * 1e6, abs=0.3)


def test_done_missing_fails():
    with pytest.raises(MeasureError):
        cal_ramp(run(t_done=2e-3))


def test_run_ending_too_soon_fails():
    with pytest.raises(MeasureError):
        cal_ramp(run(t_done=1.8e-3, stop=1.85e-3))


def test_missing_column_fails():
    columns = run()
    del columns["v(xdut.biasok)"]
    with pytest.raises(MeasureError):
        cal_ramp(columns)


def test_offset_is_what_the_converter_holds():
    columns = run()
    phase = np.mod(columns["time"], 2e-6)
    columns["v(out)"] = columns["v(out)"] + np.where(phase < 1.2e-6, 2e-3, 0.0)
    figures = cal_ramp(columns)
    assert figures["offset_after_mv"] == pytest.approx(0.7, abs=0.01)
    assert figures["offset_after_mean_mv"] == pytest.approx(0.5, abs=0.02)


def test_too_few_holds_fail():
    columns = run()
    columns["v(track)"] = np.where(columns["time"] < 1.65e-3, columns["v(track)"], 0.0)
    with pytest.raises(MeasureError):
        cal_ramp(columns)
