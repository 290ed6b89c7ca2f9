#!/usr/bin/env python3
"""Figures from the waveforms that the whole-IP decks write (run as a bench's post script)."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, column, crossings, decision_margins, first_crossing, held_samples,  # noqa: E402
                     mean_between, read_wrdata, tone, worst, wrong_decisions)

IDEAL_5K_DB = 20 * math.log10(1 / math.sqrt(1 + 0.5 ** 8))
IDEAL_10K_DB = 20 * math.log10(1 / math.sqrt(2))
CLOCK = 2e-6
DECISIONS = (80, 144, 208, 272, 336)   # cycles from the end of INT_RESET to each bit's decision, MSB first
CHECK_DECISION = 400                   # the one-code check after bit 0
CMP_LATENCY = 2                        # cycles of the logic's synchroniser ahead of each decision

# tone schedules: frequency, start and stop of the measured window
RESPONSE_TONE = (10e3, 2.03e-3, 2.13e-3)                                  # benches/response.sp
FILTER_TONES = {"10k": (10e3, 0.35e-3, 0.55e-3), "5k": (5e3, 0.75e-3, 0.95e-3),
                "40k": (40e3, 1.25e-3, 1.35e-3)}                        # benches/filter.sp
DECISION_MARGIN_MV = 1.0
TRIP_LIMIT_MV = 3.0     # the comparator's own trip point, within about four sigma of its offset
STEADY_STROBES = 15
STEADY_MV = 0.5
SETTLE_SPAN = 300e-9   # OUT's change over the last 300 ns of PH1 bounds its settling error at the strobe
RESIDUAL_AFTER_DONE = (40e-6, 80e-6)
CONVERTER_SAMPLES = 20     # the converter holds OUT once a period in the calibration decks
DECISION_ERROR_MV = 0.3
HANDBACK_AFTER_STEP = (160e-6, 180e-6)   # about four envelopes of the slowest pole pair
HANDBACK_STEP_MV = 10.0                    # IN's rise that marks the step
LADDER_DC_GAIN = 1.0
SETTLING = 250e-6      # from the tone's start to its window, about six envelopes of the slowest pole pair
TONE_START_MV = 10.0   # IN's distance from VREF that marks the tone's start
MUX_KICK = 1e-6        # after DONE, past the input mux's kick on IN
TONE_MARK_LAG = 1e-6   # the mark lags the tone's zero phase (0.3 us for 10 mV of a 1 Vpp 10 kHz tone)


def gain_db(columns, frequency, start, stop):
    time = column(columns, "time")
    out = tone(time, column(columns, "v(out)"), frequency, start, stop)
    source = tone(time, column(columns, "v(in)"), frequency, start, stop)
    return 20 * math.log10(abs(out) / abs(source))


def response(columns):
    """benches/response.sp: the calibration through the 1 ms ramp, then the 10 kHz tone.

    The tone starts where IN first lies TONE_START_MV from VREF, from MUX_KICK after DONE on (the
    input mux kicks IN for a few ns as CAL falls). It must start after the residual window that
    follows DONE, and SETTLING before the gain's window."""
    figures = cal_ramp(columns)
    time, vref = column(columns, "time"), column(columns, "v(vref)")
    t_done = (figures["biasok_us"] + figures["done_after_biasok_us"]) * 1e-6
    t_tone = first_crossing(time, np.abs(column(columns, "v(in)") - vref), TONE_START_MV * 1e-3,
                            after=t_done + MUX_KICK)
    if t_tone < t_done + RESIDUAL_AFTER_DONE[1]:
        raise MeasureError(f"the tone starts at {t_tone * 1e6:.0f} us, inside the residual window after DONE "
                           f"at {t_done * 1e6:.0f} us")
    if t_tone - TONE_MARK_LAG > RESPONSE_TONE[1] - SETTLING:
        raise MeasureError(f"the tone starts at {t_tone * 1e6:.0f} us, too late to settle before its window")
    return {**figures, "gain_10k_err_db": gain_db(columns, *RESPONSE_TONE) - IDEAL_10K_DB,
            "done_us": t_done * 1e6, "tone_us": t_tone * 1e6}


def filtering(columns):
    gains = {name: gain_db(columns, *schedule) for name, schedule in FILTER_TONES.items()}
    return {"gain_10k_err_db": gains["10k"] - IDEAL_10K_DB,
            "gain_5k_err_db": gains["5k"] - IDEAL_5K_DB,
            "atten_40k_db": -gains["40k"]}


def cal(columns):
    time = column(columns, "time")
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    out, vref = column(columns, "v(out)"), column(columns, "v(vref)")
    offset = (out - vref) * 1e3
    t_en = first_crossing(time, column(columns, "v(en)"), vddd / 2)
    t_done = first_crossing(time, column(columns, "v(done)"), vddd / 2, after=t_en)
    t_bias = first_crossing(time, column(columns, "v(xdut.biasok)"), vddd / 2)
    t_reset_end = first_crossing(time, column(columns, "v(xdut.int_reset)"), vddd / 2, rising=False, after=t_en)
    figures = {"done_us": (t_done - t_en) * 1e6, "biasok_us": t_bias * 1e6}

    # OFFSET AT EACH BIT'S DECISION
    decision_times = [t_reset_end + cycles * CLOCK for cycles in DECISIONS + (CHECK_DECISION,)]
    names = ("bit4", "bit3", "bit2", "bit1", "bit0", "check")
    for name, decision in zip(names, decision_times):
        figures[f"decision_{name}_mv"] = mean_between(time, offset, decision - 4e-6, decision)

    # WHAT THE CONVERTER SEES
    # The converter holds OUT at the end of each track window. offset_before takes the last 20
    # holds before the MSB decision (40 us, while about 5% of the offset still settles from the
    # reset, so it reads a few percent low) and offset_after the 20 holds of the residual window.
    sample = column(columns, "v(sample)")
    track = column(columns, "v(track)")
    msb = decision_times[0]
    before = 1e3 * held_samples(time, track, sample, msb - CONVERTER_SAMPLES * CLOCK, msb, CONVERTER_SAMPLES, vref)

    # The MSB trial holds the mid code and the bit-3 trial lies eight steps away, so their
    # difference gives the step. The half-step cell lifts OUT by half of it while CAL is high.
    figures["trim_step_mv"] = abs(figures["decision_bit3_mv"] - figures["decision_bit4_mv"]) / 8
    figures["offset_before_mv"] = abs(np.mean(before) - figures["trim_step_mv"] / 2)
    figures["offset_before_mean_mv"] = abs(figures["decision_bit4_mv"] - figures["trim_step_mv"] / 2)
    after_done = (t_done + RESIDUAL_AFTER_DONE[0], t_done + RESIDUAL_AFTER_DONE[1])
    figures["offset_after_mv"] = abs(1e3 * np.mean(held_samples(time, track, sample, *after_done, CONVERTER_SAMPLES, vref)))
    figures["offset_after_mean_mv"] = abs(mean_between(time, offset, *after_done))

    # DECISIONS AGAINST THE INPUT
    # Every strobe (PH1 falling while CAL is high, after the reset) against OUT - VREF over the
    # 200 ns before it; CMP is read 800 ns later. Only strobes after 15 periods of a steady OUT are
    # judged, each against the mean of those 15 periods, and a trip point of the comparator's own
    # is fitted to them.
    t_cal = first_crossing(time, column(columns, "v(xdut.cal)"), vddd / 2, after=t_en)
    strobes = crossings(time, column(columns, "v(xdut.xcore.ph1)"), vdd / 2, rising=False)
    strobes = strobes[(strobes > max(t_cal, t_reset_end) + 2e-6) & (strobes < t_done - 1e-6)]
    if strobes.size < 100:
        raise MeasureError(f"only {strobes.size} strobes between the reset and DONE")
    sampled = np.array([mean_between(time, offset, t - 200e-9, t) for t in strobes])
    comparator = column(columns, "v(xdut.cmp)")
    decisions = np.interp(strobes + 800e-9, time, comparator) > vddd / 2
    windows = np.lib.stride_tricks.sliding_window_view(sampled, STEADY_STROBES)
    steady = np.ptp(windows, axis=1) <= STEADY_MV
    if np.count_nonzero(steady) < 50:
        raise MeasureError(f"only {np.count_nonzero(steady)} strobes follow a steady OUT")
    judged = (windows.mean(axis=1)[steady], decisions[STEADY_STROBES - 1:][steady])
    figures["wrong_decisions"], figures["comp_trip_mv"] = wrong_decisions(*judged, DECISION_MARGIN_MV, TRIP_LIMIT_MV)
    _, figures["decision_trip_mv"] = wrong_decisions(*judged, 0.0, TRIP_LIMIT_MV)
    figures["strobes_judged"] = np.count_nonzero(steady)
    figures["out_settle_uv"] = 1e3 * max(abs(np.interp(t, time, offset) - np.interp(t - SETTLE_SPAN, time, offset))
                                         for t in strobes)

    # MARGIN OF EACH SEARCH DECISION
    # The logic reads CMP through its synchroniser two clock cycles before each decision, so the
    # strobe behind a decision is the last one before that read. The margin is OUT - VREF at that
    # strobe less the trip point that best separates the judged strobes (no margin allowed, so
    # OUT's slow passes across the trip after each code change pin it down), positive where the
    # decision went the right way.
    reads = np.array(decision_times) - CMP_LATENCY * CLOCK - 300e-9
    behind = np.searchsorted(strobes, reads) - 1
    if np.any(behind < 0):
        raise MeasureError("a search decision has no strobe before it")
    margins = decision_margins(sampled[behind], np.interp(reads, time, comparator) > vddd / 2,
                               figures["decision_trip_mv"])
    for name, margin in zip(names, margins):
        figures[f"margin_{name}_mv"] = float(margin)
    figures["decision_errors"] = int(np.count_nonzero(margins < -DECISION_ERROR_MV))

    # SIGNAL PATH AFTER DONE
    # A step on IN after DONE must reach OUT with the ladder's DC gain. The input mux's charge
    # kicks IN by about 11 mV for a few ns when CAL falls, so the step is looked for only from the
    # residual window on.
    source = column(columns, "v(in)")
    t_step = first_crossing(time, source, vdd / 2 + HANDBACK_STEP_MV * 1e-3, after=after_done[0])
    if t_step < after_done[1]:
        raise MeasureError(f"IN steps at {t_step * 1e6:.1f} us, inside the residual window after DONE")
    settled = (t_step + HANDBACK_AFTER_STEP[0], t_step + HANDBACK_AFTER_STEP[1])
    step_in = mean_between(time, source, *settled) - mean_between(time, source, *after_done)
    step_out = mean_between(time, out, *settled) - mean_between(time, out, *after_done)
    if abs(step_in) < 5e-3:
        raise MeasureError(f"IN moved only {step_in * 1e3:.2f} mV after DONE")
    figures["handback_gain_err"] = step_out / step_in - LADDER_DC_GAIN
    return figures


def cal_ramp(columns):
    """The calibration part of benches/response.sp: DONE after the 1 ms supply ramp, and the offset
    after it."""
    time = column(columns, "time")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    offset = (column(columns, "v(out)") - column(columns, "v(vref)")) * 1e3
    t_bias = first_crossing(time, column(columns, "v(xdut.biasok)"), vddd / 2)
    t_done = first_crossing(time, column(columns, "v(done)"), vddd / 2, after=t_bias)
    window = (t_done + RESIDUAL_AFTER_DONE[0], t_done + RESIDUAL_AFTER_DONE[1])
    if time[-1] < window[1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.0f} us, before the window after DONE")
    holds = 1e3 * held_samples(time, column(columns, "v(track)"), column(columns, "v(sample)"), *window,
                               CONVERTER_SAMPLES, column(columns, "v(vref)"))
    return {"biasok_us": t_bias * 1e6, "done_after_biasok_us": (t_done - t_bias) * 1e6,
            "offset_after_mv": abs(float(np.mean(holds))), "offset_after_mean_mv": abs(mean_between(time, offset, *window))}


# benches/comp_int4.sp: OUT rises across VREF, then falls back
COMP_RAMPS = {"up": (150e-6, 550e-6), "down": (570e-6, 970e-6)}


def best_threshold(inputs, decisions):
    """The trip point that the fewest decisions disagree with, as (mid of the best range, count).

    A decision is high where the input lies above the trip point."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, bool)
    if inputs.size < 10 or inputs.size != decisions.size or not np.all(np.isfinite(inputs)):
        raise MeasureError("too few decisions, or inputs and decisions of unequal length")
    if decisions.all() or not decisions.any():
        raise MeasureError("every decision is the same: the ramp never crossed the trip point")
    levels = np.unique(inputs)
    candidates = np.concatenate([[levels[0] - 1.0], (levels[1:] + levels[:-1]) / 2, [levels[-1] + 1.0]])
    counts = np.array([np.count_nonzero((inputs > c) != decisions) for c in candidates])
    best = candidates[counts == counts.min()]
    return float((best.min() + best.max()) / 2), int(counts.min())


def comp_int4(columns):
    """Trip point of the comparator against OUT - VREF at its strobes, behind the real int4.

    Each hold (PH1 falling, where the comparator's input switches open) is judged against
    OUT - VREF over the 200 ns before it, and its decision is read 800 ns later. The trip point is
    found on the rising ramp and on the falling one, and their mean is the trip point.
    trip_period_mv does the same against OUT averaged over the whole period before the hold. Near
    the trip point the decisions may alternate (the set-reset latch's load leans each decision
    away from the last); the count of decisions that disagree with the best trip point on each
    ramp is printed beside it."""
    time = column(columns, "time")
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    offset = (column(columns, "v(out)") - column(columns, "v(vref)")) * 1e3
    strobes = crossings(time, column(columns, "v(ph1)"), vdd / 2, rising=False)
    result = {}
    for name, (start, stop) in COMP_RAMPS.items():
        chosen = strobes[(strobes > start) & (strobes < stop)]
        if time[-1] < stop + 1e-6:
            raise MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, before the {name} ramp does")
        inputs = np.array([mean_between(time, offset, t - 200e-9, t) for t in chosen])
        averaged = np.array([mean_between(time, offset, t - CLOCK, t) for t in chosen])
        decisions = np.interp(chosen + 800e-9, time, column(columns, "v(cmpa)")) > vdd / 2
        result[f"trip_{name}_mv"], result[f"disagree_{name}"] = best_threshold(inputs, decisions)
        result[f"trip_period_{name}_mv"], _ = best_threshold(averaged, decisions)
    return {"trip_mv": (result["trip_up_mv"] + result["trip_down_mv"]) / 2,
            "trip_period_mv": (result["trip_period_up_mv"] + result["trip_period_down_mv"]) / 2, **result}


# benches/pm.sp: ladder a holds PH1 closed, ladder b PH2, each run at three trim codes
PM_LADDERS = {"a": 1, "b": 2}
PM_CODES = (0, 16, 31)
PM_CEILING_DEG = 90.0
PM_HOLD_PHASE = {1: 2, 2: 1, 3: 2, 4: 1}   # int1 and int3 integrate in PH1, int2 and int4 in PH2


def complex_column(columns, name):
    return column(columns, f"{name}_re") + 1j * column(columns, f"{name}_im")


def double_injection(tv, returned):
    """Loop gain at a break from its two injections (Middlebrook).

    tv is the voltage run's -V(VG)/V(P) across the series source. returned is the current run's
    share of the injected current that flows into the VG side (the series source's own current),
    so Ti = returned/(1 - returned). Then 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    ti = returned / (1 - returned)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(voltage_run, current_run, ladder):
    """Frequency and loop gain of one ladder of benches/pm.sp from its voltage and current runs."""
    frequency = column(voltage_run, "frequency")
    if frequency.shape != column(current_run, "frequency").shape or \
            not np.allclose(frequency, column(current_run, "frequency"), rtol=1e-6, atol=0):
        raise MeasureError("the voltage and current runs have different frequencies")
    tv = -complex_column(voltage_run, f"{ladder}_g") / complex_column(voltage_run, f"{ladder}_p")
    return frequency, double_injection(tv, complex_column(current_run, f"{ladder}_i"))


def phase_margin(frequency, gain):
    """Phase margin and unity-gain frequency: the lowest margin over every fall of |T| through 1.

    The margin is 180 deg plus T's angle at the fall, taken within +-180 deg, so a loop of the
    wrong sign reads about -120 deg where the right one reads 60."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("loop gain and frequency differ in length or are too short")
    with np.errstate(divide="ignore"):
        magnitude_db = 20 * np.log10(np.abs(gain))
    if not np.all(np.isfinite(magnitude_db)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain not finite, or frequencies not rising")
    falls = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through unity in the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f = np.log10(frequency)
    found = []
    for i in falls:
        share = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
        angle = phase[i] + share * (phase[i + 1] - phase[i])
        margin = (angle + 360) % 360 - 180          # 180 deg plus the angle, within +-180
        found.append((margin, 10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i]))))
    return min(found)


def pm(folder):
    """Worst margin of each integrator over both phases and three trim codes.

    In its hold phase an integrator is an OTA with one capacitor from OUT to its gate, a loop of
    two poles or more, so a reading above PM_CEILING_DEG there fails the bench as a wrong break
    or injection. While it integrates, the switches' resistance in series with the branch
    capacitors adds a zero below the crossing, and 91 to 100 deg are real readings (with 1 Ohm
    switches int1 read 90.6 deg, and a break at the OTA's output agreed within 1.4 deg)."""
    result, above = {}, []
    for k in range(1, 5):
        margins = []
        for code in PM_CODES:
            voltage_run = read_wrdata(Path(folder) / f"pm_int{k}_code{code}_v.data")
            current_run = read_wrdata(Path(folder) / f"pm_int{k}_code{code}_i.data")
            for ladder, phase in PM_LADDERS.items():
                margin, unity = phase_margin(*loop_gain(voltage_run, current_run, ladder))
                name = f"int{k}_ph{phase}_code{code}"
                result[f"pm_{name}"] = margin
                result[f"fu_{name}_mhz"] = unity / 1e6
                margins.append(margin)
                if phase == PM_HOLD_PHASE[k] and margin > PM_CEILING_DEG:
                    above.append(f"pm_{name} = {margin:.1f}")
        result[f"pm_int{k}_deg"] = worst(margins, lowest=True)
    if above:
        for name, value in result.items():
            print(f"# {name} {value:.6g}")
        raise MeasureError(f"hold-phase margins above {PM_CEILING_DEG:.0f} deg fail the bench: " +
                           ", ".join(above))
    return result


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if kind in ("response", "filter", "cal", "comp_int4"):
            measure = {"response": response, "filter": filtering, "cal": cal, "comp_int4": comp_int4}[kind]
            figures = measure(read_wrdata(folder / f"{kind}.data"))
        elif kind == "pm":
            figures = pm(folder)
        else:
            raise MeasureError(f"unknown measurement '{kind}'")
    except (MeasureError, OSError) as error:
        sys.exit(f"post {kind}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
