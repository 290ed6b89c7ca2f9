"""Read the OTA figures that benches/ota.sp prints ("name = value") into macro models."""
import math
import re

from noise import Ota

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
REQUIRED = ("dc_gain_db", "ugf_mhz", "vn_thermal_nv", "vn_10hz_nv")


class FigureError(Exception):
    pass


def read_figures(text):
    """Every "name = number" line; a line of that form whose value is not a finite number fails."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{name}: '{value}' is not a number") from None
        if not math.isfinite(number):
            raise FigureError(f"{name}: {value} is not finite")
        figures[name] = number
    return figures


def ota_model(figures, suffix=""):
    """Macro model of one OTA from its bench figures (suffix "_4" for OTA4)."""
    missing = [name + suffix for name in REQUIRED if name + suffix not in figures]
    if missing:
        raise FigureError("missing figures: " + ", ".join(missing))
    get = lambda name: figures[name + suffix]  # noqa: E731
    if get("ugf_mhz") <= 0 or get("vn_thermal_nv") <= 0 or get("vn_10hz_nv") <= 0:
        raise FigureError("OTA figures must be positive")
    return Ota(thermal=get("vn_thermal_nv") * 1e-9, flicker_10hz=get("vn_10hz_nv") * 1e-9,
               dc_gain=10 ** (get("dc_gain_db") / 20), unity_gain=get("ugf_mhz") * 1e6)
