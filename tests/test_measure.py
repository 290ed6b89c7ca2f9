import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import (MeasureError, crossings, first_crossing, mean_between, read_wrdata,  # noqa: E402
                     tone, worst, wrong_decisions)
from converter_holds import converter  # noqa: E402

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


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in r) for r in rows) + "\n")


def tone_schedule(time, tones, vref=1.65, lag=5e-6):
    """IN and OUT for tones in turn, each from zero phase; tones are (frequency, start, gain).

    OUT changes tone a little after IN, as the filter's output cannot jump.
    """
    def segments(delay):
        frequency, start, gain = (np.zeros_like(time) for _ in range(3))
        for f, t0, g in tones:
            frequency = np.where(time >= t0 + delay, f, frequency)
            start = np.where(time >= t0 + delay, t0, start)
            gain = np.where(time >= t0 + delay, g, gain)
        return 2 * math.pi * frequency * (time - start), gain
    phase_in, _ = segments(0.0)
    phase_out, gain = segments(lag)
    return {"v(out)": vref + 0.5 * gain * np.sin(phase_out - 0.3), "v(in)": vref + 0.5 * np.sin(phase_in)}


def filter_figures(folder, gains_db):
    """Figures of a filter run whose tones, in their order, pass with these gains."""
    import post
    time = np.linspace(0, 1.35e-3, 135001)
    starts = (100e-6, 0.55e-3, 0.95e-3)
    tones = [(f, t0, 10 ** (g / 20)) for f, t0, g in zip((10e3, 5e3, 40e3), starts, gains_db)]
    write_columns(folder / "filter.data", {"time": time, **tone_schedule(time, tones)})
    return post.filtering(post.read_wrdata(folder / "filter.data"))


def test_filter_figures_from_known_tones(tmp_path):
    import post
    figures = filter_figures(tmp_path, (-3.2, -0.1, -45.0))
    assert figures["gain_10k_err_db"] == pytest.approx(-3.2 - post.IDEAL_10K_DB, abs=0.01)
    assert figures["gain_5k_err_db"] == pytest.approx(-0.1 - post.IDEAL_5K_DB, abs=0.01)
    assert figures["atten_40k_db"] == pytest.approx(45.0, abs=0.05)


def test_filter_tones_are_not_swapped(tmp_path):
    import post
    figures = filter_figures(tmp_path, (-45.0, -3.2, -0.1))
    assert figures["gain_10k_err_db"] == pytest.approx(-45.0 - post.IDEAL_10K_DB, abs=0.05)
    assert figures["gain_5k_err_db"] == pytest.approx(-3.2 - post.IDEAL_5K_DB, abs=0.01)
    assert figures["atten_40k_db"] == pytest.approx(0.1, abs=0.01)


def test_filter_short_run_fails(tmp_path):
    import post
    time = np.linspace(0, 1.2e-3, 12001)
    columns = {"time": time, **tone_schedule(time, [(10e3, 100e-6, 0.7)])}
    write_columns(tmp_path / "filter.data", columns)
    with pytest.raises(MeasureError):
        post.filtering(post.read_wrdata(tmp_path / "filter.data"))


def response_run(t_bias=825e-6, t_done=1663e-6, tone_from=1.78e-3, gain_db=-2.8, stop=2.14e-3, points=214001):
    """Columns of benches/response.sp: OUT 5 mV off until 20 us after DONE, then 0.7 mV off, and
    a 10 kHz tone from tone_from on, through a gain of gain_db; the converter holds every 2 us."""
    time = np.linspace(0, stop, points)
    vref = np.full(time.size, 1.65)
    tones = tone_schedule(time, [(10e3, tone_from, 10 ** (gain_db / 20))])
    out = np.where(time < tone_from, vref, tones["v(out)"]) + np.where(time < t_done + 20e-6, 5e-3, 0.7e-3)
    source = np.where(time < tone_from, vref, tones["v(in)"])
    track, sample = converter(time, out)
    return {"time": time, "v(out)": out, "v(in)": source, "v(vref)": vref,
            "v(done)": np.where(time > t_done, 1.2, 0.0), "v(en)": np.minimum(time / 1e-3, 1) * 1.2,
            "v(xdut.biasok)": np.where(time > t_bias, 1.2, 0.0), "v(sample)": sample, "v(track)": track}


def run_response(tmp_path, monkeypatch, columns):
    import post
    write_columns(tmp_path / "response.data", columns)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    return post.response(post.read_wrdata(tmp_path / "response.data"))


def test_response_figures_from_a_known_tone(tmp_path, monkeypatch):
    import post
    figures = run_response(tmp_path, monkeypatch, response_run())
    assert figures["gain_10k_err_db"] == pytest.approx(-2.8 - post.IDEAL_10K_DB, abs=0.01)
    assert figures["done_us"] == pytest.approx(1663, abs=1)
    assert figures["tone_us"] == pytest.approx(1780, abs=1)
    assert figures["done_after_biasok_us"] == pytest.approx(838, abs=1)
    assert figures["offset_after_mv"] == pytest.approx(0.7, abs=0.01)


def test_response_gain_is_read_at_the_tone(tmp_path, monkeypatch):
    import post
    figures = run_response(tmp_path, monkeypatch, response_run(gain_db=-3.5))
    assert figures["gain_10k_err_db"] == pytest.approx(-3.5 - post.IDEAL_10K_DB, abs=0.01)


@pytest.mark.parametrize("t_done", [1.71e-3, 1.79e-3])
def test_response_tone_inside_the_residual_window_fails(tmp_path, monkeypatch, t_done):
    with pytest.raises(MeasureError):
        run_response(tmp_path, monkeypatch, response_run(t_done=t_done))


def test_response_late_tone_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run_response(tmp_path, monkeypatch, response_run(tone_from=1.8e-3))


def test_response_without_a_tone_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run_response(tmp_path, monkeypatch, response_run(tone_from=3e-3))


def cal_run(flip_from=None, flip_to=None, gain=1.0):
    """A calibration run with known figures: strobes every 2 us, a comparator tripping at +0.4 mV.

    OUT sits 3 mV above VREF at the mid code, 9 mV below it on the bit-3 trial, 1 mV above it until
    DONE and 0.5 mV below it after; IN steps by 20 mV 90 us after DONE. CMP is inverted between
    flip_from and flip_to. The converter tracks OUT from 1.3 to 1.98 us of every period."""
    import post
    clock = post.CLOCK
    en_time, reset_end = 30e-6, 70e-6
    done_time = reset_end + post.CHECK_DECISION * clock
    step_time = done_time + 90e-6
    time = np.arange(0, step_time + 230e-6, 20e-9)
    msb, bit3 = reset_end + post.DECISIONS[0] * clock, reset_end + post.DECISIONS[1] * clock
    offset = np.where(time < msb + 1e-6, 3e-3, np.where(time < bit3 + 1e-6, -9e-3,
                      np.where(time < done_time, 1e-3, -0.5e-3)))
    step = np.where(time > step_time, 20e-3, 0.0)
    phase = np.mod(time, clock)
    ph1 = np.where(phase < 0.9e-6, 3.3, 0.0)
    strobe_index = np.floor((time - 0.9e-6) / clock)
    last_strobe = strobe_index * clock + 0.9e-6
    cmp = np.interp(last_strobe, time, offset) > 0.4e-3
    if flip_from is not None:
        cmp ^= (time > flip_from) & (time < flip_to)
    out = 1.65 + offset + gain * step
    track, sample = converter(time, out)
    columns = {"v(track)": track, "v(sample)": sample, "time": time, "v(out)": out, "v(vref)": np.full_like(time, 1.65),
               "v(in)": 1.65 + step, "v(done)": np.where(time > done_time, 1.2, 0.0),
               "v(en)": np.where(time > en_time, 1.2, 0.0), "v(xdut.biasok)": np.where(time > 15e-6, 1.2, 0.0),
               "v(xdut.int_reset)": np.where((time > 38e-6) & (time < reset_end), 1.2, 0.0),
               "v(xdut.cal)": np.where((time > 32e-6) & (time < done_time), 1.2, 0.0),
               "v(xdut.cmp)": np.where(cmp, 1.2, 0.0), "v(xdut.xcore.ph1)": ph1}
    return columns, en_time, done_time


def cal_figures(folder, monkeypatch, **run):
    import post
    columns, en_time, done_time = cal_run(**run)
    write_columns(folder / "cal.data", columns)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return post.cal(post.read_wrdata(folder / "cal.data")), en_time, done_time


def test_cal_figures_from_a_known_run(tmp_path, monkeypatch):
    figures, en_time, done_time = cal_figures(tmp_path, monkeypatch)
    assert figures["done_us"] == pytest.approx((done_time - en_time) * 1e6, abs=0.2)
    assert figures["biasok_us"] == pytest.approx(15, abs=0.2)
    assert figures["decision_bit4_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["decision_bit3_mv"] == pytest.approx(-9.0, abs=0.01)
    assert figures["trim_step_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["offset_before_mv"] == pytest.approx(2.25, abs=0.01)
    assert figures["offset_after_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["wrong_decisions"] == 0
    assert -9.0 < figures["comp_trip_mv"] < 1.0
    assert figures["handback_gain_err"] == pytest.approx(0.0, abs=1e-3)
    assert figures["out_settle_uv"] < 1.0


def test_cal_decision_margins(tmp_path, monkeypatch):
    figures, _, _ = cal_figures(tmp_path, monkeypatch)
    trip = figures["decision_trip_mv"]
    assert -9.0 < trip < 1.0
    assert figures["margin_bit4_mv"] == pytest.approx(3.0 - trip, abs=0.01)
    assert figures["margin_bit3_mv"] == pytest.approx(trip + 9.0, abs=0.01)
    assert figures["margin_check_mv"] == pytest.approx(1.0 - trip, abs=0.01)
    assert figures["decision_errors"] == 0


def test_cal_counts_a_wrong_msb_decision(tmp_path, monkeypatch):
    import post
    # the strobes that the MSB decision reads resolve low with OUT 3 mV above VREF
    read = 70e-6 + (post.DECISIONS[0] - post.CMP_LATENCY) * post.CLOCK
    figures, _, _ = cal_figures(tmp_path, monkeypatch, flip_from=read - 3 * post.CLOCK, flip_to=read + 0.5e-6)
    assert figures["margin_bit4_mv"] == pytest.approx(figures["decision_trip_mv"] - 3.0, abs=0.01)
    assert figures["decision_errors"] == 1


def test_cal_offsets_as_the_converter_holds_them(tmp_path, monkeypatch):
    import post
    columns, en_time, done_time = cal_run()
    # OUT rings by +-2 mV inside PH2, where the converter never holds it
    phase = np.mod(columns["time"], post.CLOCK)
    columns["v(out)"] = columns["v(out)"] + np.where(phase < 1.2e-6, 2e-3, 0.0)
    write_columns(tmp_path / "cal.data", columns)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    figures = post.cal(post.read_wrdata(tmp_path / "cal.data"))
    assert figures["offset_after_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["offset_after_mean_mv"] == pytest.approx(abs(-0.5 + 2.0 * 0.6), abs=0.02)


def test_cal_reads_vref_at_the_hold(tmp_path, monkeypatch):
    import post
    columns, _, _ = cal_run()
    # the CLK fall 20 ns after each hold kicks VREF by +0.5 mV for 200 ns
    since_hold = np.mod(columns["time"] - 1.98e-6, post.CLOCK)
    columns["v(vref)"] = columns["v(vref)"] + np.where((since_hold > 20e-9) & (since_hold < 220e-9), 0.5e-3, 0.0)
    write_columns(tmp_path / "cal.data", columns)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    figures = post.cal(post.read_wrdata(tmp_path / "cal.data"))
    assert figures["offset_after_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["offset_before_mv"] == pytest.approx(2.25, abs=0.01)


def test_held_samples_less_the_reference_at_the_hold():
    from measure import held_samples
    time = np.arange(0, 21e-6, 5e-9)
    phase = np.mod(time, 2e-6)
    track = np.where((phase > 1.3e-6) & (phase < 1.98e-6), 1.0, 0.0)
    value = 1.0 + 0.1 * np.floor(time / 2e-6)
    reference = np.where((phase > 2e-9) & (phase < 0.5e-6), 0.5, 0.2)
    held = held_samples(time, track, value, 0.0, 20e-6, 10, reference)
    assert held == pytest.approx(0.8 + 0.1 * np.arange(10) + 0.1, abs=1e-6)
    assert held_samples(time, track, value, 0.0, 20e-6, 10)[0] == pytest.approx(1.1, abs=1e-6)


def test_cal_takes_the_step_after_the_kick_at_done(tmp_path, monkeypatch):
    import post
    columns, _, done_time = cal_run()
    # the input mux kicks IN by 11 mV for 40 ns when CAL falls
    kick = (columns["time"] > done_time) & (columns["time"] < done_time + 40e-9)
    columns["v(in)"] = columns["v(in)"] + np.where(kick, 11e-3, 0.0)
    write_columns(tmp_path / "cal.data", columns)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    figures = post.cal(post.read_wrdata(tmp_path / "cal.data"))
    assert figures["handback_gain_err"] == pytest.approx(0.0, abs=1e-3)


def test_cal_without_converter_holds_fails(tmp_path, monkeypatch):
    import post
    columns, _, _ = cal_run()
    columns["v(track)"] = np.zeros_like(columns["time"])
    write_columns(tmp_path / "cal.data", columns)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(MeasureError):
        post.cal(post.read_wrdata(tmp_path / "cal.data"))


def test_decision_margins_known_signs_in_both_orders():
    from measure import decision_margins
    margins = decision_margins([1.5, -0.2, 0.1, 2.0], [True, True, False, False], 0.5)
    assert margins == pytest.approx([1.0, -0.7, 0.4, -1.5])
    assert decision_margins([2.0, 0.1], [False, False], 0.5) == pytest.approx([-1.5, 0.4])


def test_decision_margins_garbled_input_fails():
    from measure import decision_margins
    with pytest.raises(MeasureError):
        decision_margins([1.0, float("nan")], [True, False], 0.0)
    with pytest.raises(MeasureError):
        decision_margins([1.0], [True, False], 0.0)


def test_cal_counts_wrong_decisions(tmp_path, monkeypatch):
    import post
    # four strobes on the bit-3 trial (9 mV below VREF) decide high
    start = 70e-6 + 100 * post.CLOCK
    figures, _, _ = cal_figures(tmp_path, monkeypatch, flip_from=start, flip_to=start + 4 * post.CLOCK)
    assert figures["wrong_decisions"] == 4


def test_cal_handback_with_half_gain(tmp_path, monkeypatch):
    figures, _, _ = cal_figures(tmp_path, monkeypatch, gain=0.5)
    assert figures["handback_gain_err"] == pytest.approx(-0.5, abs=1e-3)


def test_cal_without_cmp_fails(tmp_path, monkeypatch):
    import post
    columns, _, _ = cal_run()
    del columns["v(xdut.cmp)"]
    write_columns(tmp_path / "cal.data", columns)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    with pytest.raises(MeasureError):
        post.cal(post.read_wrdata(tmp_path / "cal.data"))


def test_wrong_decisions_known_trip_in_both_orders():
    inputs = np.linspace(-5.0, 5.0, 101)
    decisions = inputs > 0.7
    assert wrong_decisions(inputs, decisions, 1.0, 3.0)[0] == 0
    assert wrong_decisions(inputs, decisions, 0.05, 3.0)[1] == pytest.approx(0.7, abs=0.1)
    flipped = decisions.copy()
    flipped[[10, 90]] = ~flipped[[10, 90]]          # -4 mV high, +4 mV low
    assert wrong_decisions(inputs, flipped, 1.0, 3.0)[0] == 2
    assert wrong_decisions(inputs[::-1], flipped[::-1], 1.0, 3.0)[0] == 2
    near = decisions.copy()
    near[62] = not near[62]                          # +1.2 mV, inside the margin of the trip
    assert wrong_decisions(inputs, near, 1.0, 3.0)[0] == 0
    offset = inputs > 4.5                            # a trip beyond the limit counts as wrong decisions
    assert wrong_decisions(inputs, offset, 1.0, 3.0)[0] == 5


def test_wrong_decisions_with_the_sign_swapped():
    inputs = np.linspace(-5.0, 5.0, 101)
    count, _ = wrong_decisions(inputs, inputs < 0.0, 1.0, 3.0)
    assert count > 30


def test_wrong_decisions_garbled_input_fails():
    with pytest.raises(MeasureError):
        wrong_decisions([], [], 1.0, 3.0)
    with pytest.raises(MeasureError):
        wrong_decisions([1.0, 2.0], [True], 1.0, 3.0)
    with pytest.raises(MeasureError):
        wrong_decisions([1.0, float("nan")], [True, False], 1.0, 3.0)
