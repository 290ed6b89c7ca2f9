#!/usr/bin/env python3
"""Figures from the waveforms that the whole-IP decks write (run as a bench's post script)."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, first_crossing, mean_between, read_wrdata, tone, worst  # noqa: E402

IDEAL_5K_DB = 20 * math.log10(1 / math.sqrt(1 + 0.5 ** 8))
IDEAL_10K_DB = 20 * math.log10(1 / math.sqrt(2))
HALF_STEP_MV = 0.75
CLOCK = 2e-6
DECISIONS = (64, 164, 250, 320, 384)   # cycles from the end of INT_RESET to each bit's decision, MSB first

# tone schedules: frequency, start and stop of the measured window
RESPONSE_TONE = (10e3, 1.2e-3, 1.3e-3)                                   # benches/response.sp
FILTER_TONES = {"10k": (10e3, 0.35e-3, 0.55e-3), "5k": (5e3, 0.75e-3, 0.95e-3),
                "40k": (40e3, 1.25e-3, 1.35e-3)}                        # benches/filter.sp
SETTLING = 250e-6      # from DONE to the window, about six envelopes of the slowest pole pair


def gain_db(columns, frequency, start, stop):
    time = column(columns, "time")
    out = tone(time, column(columns, "v(out)"), frequency, start, stop)
    source = tone(time, column(columns, "v(in)"), frequency, start, stop)
    return 20 * math.log10(abs(out) / abs(source))


def response(columns):
    time, done = column(columns, "time"), column(columns, "v(done)")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    t_done = first_crossing(time, done, vddd / 2)
    if t_done > RESPONSE_TONE[1] - SETTLING:
        raise MeasureError(f"done at {t_done * 1e6:.0f} us leaves the 10 kHz tone too little settling")
    return {"gain_10k_err_db": gain_db(columns, *RESPONSE_TONE) - IDEAL_10K_DB, "done_us": t_done * 1e6}


def filtering(columns):
    gains = {name: gain_db(columns, *schedule) for name, schedule in FILTER_TONES.items()}
    return {"gain_10k_err_db": gains["10k"] - IDEAL_10K_DB,
            "gain_5k_err_db": gains["5k"] - IDEAL_5K_DB,
            "atten_40k_db": -gains["40k"]}


def cal(columns):
    time = column(columns, "time")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    offset = (column(columns, "v(out)") - column(columns, "v(vref)")) * 1e3
    t_en = first_crossing(time, column(columns, "v(en)"), vddd / 2)
    t_done = first_crossing(time, column(columns, "v(done)"), vddd / 2, after=t_en)
    t_bias = first_crossing(time, column(columns, "v(xdut.biasok)"), vddd / 2)
    t_reset_end = first_crossing(time, column(columns, "v(xdut.int_reset)"), vddd / 2, rising=False, after=t_en)
    figures = {"done_us": (t_done - t_en) * 1e6, "biasok_us": t_bias * 1e6}

    for bit, cycles in zip((4, 3, 2, 1, 0), DECISIONS):
        decision = t_reset_end + cycles * CLOCK
        figures[f"decision_bit{bit}_mv"] = mean_between(time, offset, decision - 4e-6, decision)
    # the MSB trial holds the mid code, so its decision point gives the offset before trim
    figures["offset_before_mv"] = abs(figures["decision_bit4_mv"] - HALF_STEP_MV)
    figures["offset_after_mv"] = abs(mean_between(time, offset, t_done + 40e-6, t_done + 60e-6))
    return figures


def pm(figures):
    result = {}
    for k in range(1, 5):
        phases = [figures.get(f"pm_int{k}_ph{p}") for p in (1, 2)]
        result[f"pm_int{k}_deg"] = worst(phases, lowest=True)
    return result


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if kind in ("response", "filter", "cal"):
            measure = {"response": response, "filter": filtering, "cal": cal}[kind]
            figures = measure(read_wrdata(folder / f"{kind}.data"))
        elif kind == "pm":
            sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
            from ota_figures import read_figures
            figures = pm(read_figures((folder / "run.log").read_text()))
        else:
            raise MeasureError(f"unknown measurement '{kind}'")
    except (MeasureError, OSError) as error:
        sys.exit(f"post {kind}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
