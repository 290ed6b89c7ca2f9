#!/usr/bin/env python3
"""Ripple on VBP, VREF and the OTAs' supply current from benches/vbp_ripple.sp (a post script)."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, mean_between, read_wrdata  # noqa: E402

CLOCK = 2e-6
IDLE = (34e-6, 40e-6)        # EN low, clocks running, 14 us after the supply ramp
STROBING = (50e-6, 70e-6)    # EN high from 40 us, the comparator strobing every period


def window(time, value, start, stop):
    """The waveform over [start, stop], which must hold whole clock periods, ends interpolated."""
    periods = (stop - start) / CLOCK
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window of {periods:.4f} clock periods is not whole")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, before the window does")
    inside = (time > start) & (time < stop)
    return np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])


def peak_to_peak(time, value, start, stop):
    return float(np.ptp(window(time, value, start, stop)))


def ripple(columns):
    time = column(columns, "time")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    vbp, vref, ota = column(columns, "v(vbp)"), column(columns, "v(vref)"), column(columns, "i(vota)")
    enable, decision = column(columns, "v(en)"), column(columns, "v(cmpa)")
    high = 0.5 * float(np.max(enable))
    if np.any(window(time, enable, *IDLE) > high) or np.any(window(time, enable, *STROBING) < high):
        raise MeasureError("EN is not low through the idle window and high through the strobing one")

    # The comparator must decide both ways while it strobes, or the window proves nothing.
    decided = window(time, decision, *STROBING) > high
    if decided.all() or not decided.any():
        raise MeasureError("the comparator's decision never changes while it strobes")

    return {"vbp_ripple_mv": 1e3 * peak_to_peak(time, vbp, *STROBING),
            "vbp_idle_mv": 1e3 * peak_to_peak(time, vbp, *IDLE),
            "vref_ripple_mv": 1e3 * peak_to_peak(time, vref, *STROBING),
            "vref_idle_mv": 1e3 * peak_to_peak(time, vref, *IDLE),
            "ota_idd_ripple_ua": 1e6 * peak_to_peak(time, ota, *STROBING),
            "ota_idd_idle_ua": 1e6 * peak_to_peak(time, ota, *IDLE),
            "ota_idd_ua": -1e6 * mean_between(time, ota, *STROBING)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = ripple(read_wrdata(folder / "vbp_ripple.data"))
    except (MeasureError, OSError) as error:
        sys.exit(f"ripple: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
