#!/usr/bin/env python3
"""Drift of a held trim code with temperature, from the table that benches/trim_drift.sp writes."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, read_wrdata  # noqa: E402

LIMITS_MV = (4.0, 2.0)   # residual offset after trim, and its stretch
ROOM = 27.0              # the step's spread is taken against its value here


def drift(columns, cal_temp):
    """Figures from OUT - VREF at the held code and at codes 0 and 31, against temperature."""
    temp = column(columns, "temp_c")
    held = column(columns, "held_mv")
    steps = (column(columns, "code0_mv") - column(columns, "code31_mv")) / 31
    if temp.size < 2 or np.any(np.diff(temp) <= 0):
        raise MeasureError("the temperatures do not rise")
    if not temp[0] <= cal_temp <= temp[-1]:
        raise MeasureError(f"the calibration at {cal_temp:g} C lies outside {temp[0]:g} to {temp[-1]:g} C")
    if np.any(steps <= 0):
        raise MeasureError("a higher code does not move OUT down at every temperature")
    outside = (held > column(columns, "code0_mv")) | (held < column(columns, "code31_mv"))
    if np.any(outside):
        raise MeasureError(f"the held code lies outside the trim range at {temp[outside][0]:g} C, a false operating point")

    residual = float(np.interp(cal_temp, temp, held))
    change = held - residual
    away = np.abs(temp - cal_temp) > 0.5
    if not np.any(away):
        raise MeasureError("no temperature away from the calibration")
    slope = np.max(np.abs(change[away]) / np.abs(temp[away] - cal_temp))
    if slope == 0:
        raise MeasureError("OUT does not move with temperature at all")
    if not temp[0] <= ROOM <= temp[-1]:
        raise MeasureError(f"the sweep does not reach {ROOM:g} C")
    step_room = float(np.interp(ROOM, temp, steps))

    figures = {"residual_mv": residual, "drift_mv": float(np.max(np.abs(change))),
               "held_worst_mv": float(np.max(np.abs(held))),
               "drift_uv_per_k": 1e3 * slope,
               "step_spread_pct": 100 * float(np.max(np.abs(steps / step_room - 1)))}
    for number, celsius in enumerate(temp):
        name = f"m{-celsius:g}" if celsius < 0 else f"{celsius:g}"
        figures[f"held_{name}_mv"] = float(held[number])
        figures[f"step_{name}_mv"] = float(steps[number])

    # The residual at calibration uses part of each budget, and the drift the rest.
    for limit in LIMITS_MV:
        figures[f"retrim_{limit:g}mv_k"] = max(0.0, limit - abs(residual)) / slope
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("SIGNOFF_TEMP is not set, so the calibration temperature is unknown")
    figures = drift(read_wrdata(folder / "trim_drift.data"), float(os.environ["SIGNOFF_TEMP"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
