"""Choose the ladder's node scaling and size the unit capacitor from the noise pre-analysis.

Prints every scaling that keeps exact branch ratios, then the chosen one and the smallest unit
capacitor whose estimate at the ff corner (85 C, MIM at its bcs value) meets the noise budget.
"""
import argparse
import math

import numpy as np

from ladder import candidate_scales, gain_db, ideal_gain, peak_gains, scaled_ladder
from noise import Equivalent, Ota

AMPLITUDE = 0.5          # V, 1 Vpp at IN
SWING = 0.65             # V, largest node peak allowed (OTA swing is 0.7 V)
BUDGET = 100e-6          # V rms at ff, below the 120 uVrms limit
STRETCH = 80e-6          # V rms, the stretch figure
MARGIN = 0.95            # the unit is sized to 95% of the stretch, for OTAs off their budget
MIM_DENSITY = 1.5e-15    # F/um2, area part
MIM_PERIMETER = 0.04e-15 # F/um, per edge length
MIM_BCS = 0.9            # bcs capacitance over typical
OTA_BUDGET = Ota(thermal=40e-9, flicker_10hz=1e-6, dc_gain=10 ** (70 / 20), unity_gain=2e6)


def mim(side_um):
    return MIM_DENSITY * side_um ** 2 + MIM_PERIMETER * 4 * side_um


def error_db(ladder, frequency):
    return float(gain_db(ladder, [frequency])[0] - 20 * math.log10(ideal_gain(frequency)))


def noise_ff(ladder, unit_cap):
    total, parts = Equivalent(ladder, unit_cap * MIM_BCS, [OTA_BUDGET] * 4).output_noise(85.0)
    return total, parts


def candidates():
    seen = set()
    for scale in candidate_scales():
        ladder = scaled_ladder(scale)
        if ladder is None:
            continue
        key = tuple((b.source, b.target, b.units) for b in ladder.branches) + \
            tuple(ladder.integrating.values())
        if key in seen:
            continue
        seen.add(key)
        yield ladder


SIDES = (10, 12, 14, 16, 18, 20, 22, 24)


def choose(sides=SIDES, report=lambda *text: None):
    """The ladder of least area at equal noise, and the smallest unit MIM side that meets
    MARGIN x STRETCH at ff."""
    rows = []
    for ladder in candidates():
        peaks = AMPLITUDE * peak_gains(ladder)
        errors = [error_db(ladder, f) for f in (5e3, 10e3)]
        attenuation = -float(gain_db(ladder, [40e3])[0])
        usable = peaks.max() <= SWING and abs(errors[0]) <= 0.05 and abs(errors[1]) <= 0.2 \
            and attenuation >= 45
        rows.append((ladder, peaks, errors, attenuation, usable))

    report("scale x1 x2 x3 | units | peaks V | err 5k, 10k dB | atten 40k dB | noise ff uV at Cu 0.5 pF")
    best = None
    for ladder, peaks, errors, attenuation, usable in rows:
        if not usable:
            continue
        total, _ = noise_ff(ladder, 0.5e-12)
        area = ladder.units * total ** 2        # area at equal noise goes as units x noise^2
        report(f"{' '.join(str(s) for s in ladder.scale):14s} | {ladder.units:4d} | "
              f"{' '.join(f'{p:.2f}' for p in peaks)} | {errors[0]:+.3f} {errors[1]:+.3f} | "
              f"{attenuation:.1f} | {total * 1e6:.1f}")
        if best is None or area < best[0]:
            best = (area, ladder)
    report(f"{sum(1 for r in rows if not r[4])} scalings left out (swing, response or attenuation)")

    ladder = best[1]
    report("\nchosen scaling", " ".join(str(s) for s in ladder.scale), "(least area at equal noise)")
    for k in range(1, 5):
        branches = ", ".join(f"{'+' if b.sign > 0 else '-'}{b.source} {b.units}" for b in ladder.into(k))
        report(f"  int{k}: {branches}; integrating {ladder.integrating[k]} Cu")
    report(f"  total {ladder.units} Cu")

    equivalent = Equivalent(ladder, 0.5e-12, [OTA_BUDGET] * 4)
    gains = equivalent.offset_gains()
    report("  offset gain to OUT by OTA:", " ".join(f"{g:.3f}" for g in gains))

    report("\nunit side um | Cu pF | noise at ff uVrms | capacitors | OTA")
    chosen = None
    for side in sides:
        unit = mim(side)
        total, parts = noise_ff(ladder, unit)
        caps = math.sqrt(sum(v ** 2 for k, v in parts.items() if k.startswith("C")))
        otas = math.sqrt(sum(v ** 2 for k, v in parts.items() if k.startswith("OTA")))
        report(f"{side:12.0f} | {unit * 1e12:.3f} | {total * 1e6:6.1f} | {caps * 1e6:6.1f} | {otas * 1e6:6.1f}")
        if chosen is None and total <= MARGIN * STRETCH:
            chosen = (side, unit, total)
    if chosen is None or chosen[2] > BUDGET:
        raise SystemExit("no unit capacitor meets the budget")
    side, unit, total = chosen
    report(f"\nchosen unit: cap_cmim {side:.0f} um x {side:.0f} um, {unit * 1e12:.3f} pF, "
          f"{total * 1e6:.1f} uVrms at ff (budget {BUDGET * 1e6:.0f}, stretch {STRETCH * 1e6:.0f}), "
          f"{ladder.units * unit * 1e12:.1f} pF in all")
    report("estimate: OTA densities are the budget's, not a simulation's")
    return ladder, side, unit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sides", default=",".join(str(s) for s in SIDES), help="unit MIM sides, um")
    args = parser.parse_args()
    choose([float(v) for v in args.sides.split(",")], report=print)


if __name__ == "__main__":
    main()
