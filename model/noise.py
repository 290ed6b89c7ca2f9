"""Noise pre-analysis of the ladder, after "Pre-Analyze the Noise Performance of
Switched-Capacitor Low-Pass Filter" (Kuo and Wu), section II.

Each switched capacitor becomes R = 1/(C fclk) with C/2 at each end; a non-inverting branch is a
positive resistor from an inverted (noiseless) copy of its source node. Each OTA becomes a
macro model: DC gain A0 and an input noise of density Vth^2 (1 + f_c/f) plus the aliased
wideband term Vth^2 (NBW - 1), NBW = 2 fN / fclk, fN = (pi/2) fu.
"""
from dataclasses import dataclass
import math

import numpy as np

from ladder import F_CLK, Ladder

K_BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Ota:
    thermal: float        # input-referred white density, V/rtHz
    flicker_10hz: float   # input-referred density at 10 Hz, V/rtHz (1/f part included)
    dc_gain: float        # V/V
    unity_gain: float     # Hz, with its integrating-phase load

    @property
    def noise_bandwidth(self):
        return 2 * (math.pi / 2) * self.unity_gain / F_CLK

    def aliased_density(self):
        """White density folded back by sampling: Vth^2 (NBW - 1), as V^2/Hz."""
        return self.thermal ** 2 * max(self.noise_bandwidth - 1.0, 0.0)

    def flicker_density(self, frequency):
        """1/f part alone, as V^2/Hz."""
        excess = max(self.flicker_10hz ** 2 - self.thermal ** 2, 0.0)
        return excess * 10.0 / np.asarray(frequency)

    def density(self, frequency):
        """Total input-referred density of the macro model, V^2/Hz."""
        return self.thermal ** 2 + self.aliased_density() + self.flicker_density(frequency)


def integrate(density, frequency):
    """Trapezoidal integral of a density over frequency (V^2/Hz -> V^2)."""
    density, frequency = np.asarray(density), np.asarray(frequency)
    return float(np.sum((density[1:] + density[:-1]) * np.diff(frequency)) / 2)


def equivalent_resistance(capacitance):
    return 1.0 / (capacitance * F_CLK)


class Equivalent:
    """Linear equations of the active-RC equivalent: unknowns VG1..VG4, x1..x4."""

    def __init__(self, ladder: Ladder, unit_cap: float, otas):
        self.ladder = ladder
        self.unit_cap = unit_cap
        self.otas = list(otas)
        if len(self.otas) != 4:
            raise ValueError("the ladder needs four OTA models")

    def matrix(self, frequency):
        """Admittance rows (KCL at VG_k) and OTA rows (x_k = A0 (v_n - VG_k))."""
        s = 2j * math.pi * frequency
        A = np.zeros((8, 8), complex)
        for k in range(1, 5):
            vg, x = k - 1, k + 3
            A[vg, vg] -= s * self.ladder.integrating[k] * self.unit_cap
            A[vg, x] += s * self.ladder.integrating[k] * self.unit_cap
            for br in self.ladder.into(k):
                c = br.units * self.unit_cap
                g = 1.0 / equivalent_resistance(c)
                A[vg, vg] -= g + s * c / 2
                if br.source != "in":
                    j = int(br.source[1])
                    # inverting branch: resistor from x_j; non-inverting: from -x_j
                    A[vg, j + 3] += g * (-br.sign)
            gain = self.otas[k - 1].dc_gain
            A[x, x] = 1.0
            A[x, vg] = gain
        return A

    def sources(self):
        """Each noise source with its injection vector (unit source) and its name."""
        for k in range(1, 5):
            for index, br in enumerate(self.ladder.into(k)):
                yield f"C{k}.{br.source}", ("current", k, br.units * self.unit_cap)
            yield f"OTA{k}", ("ota", k, None)

    def response_to(self, source, frequency):
        """Transfer from one unit source to OUT (x4)."""
        kind, k, capacitance = source
        rhs = np.zeros(8, complex)
        if kind == "current":
            rhs[k - 1] = -1.0                       # 1 A into VG_k
        else:
            rhs[k + 3] = self.otas[k - 1].dc_gain   # 1 V at OTA k's input
        return np.linalg.solve(self.matrix(frequency), rhs)[7]

    def output_density(self, frequency, temperature):
        """Output density at one frequency, by source, V^2/Hz."""
        four_kt = 4 * K_BOLTZMANN * (temperature + 273.15)
        parts = {}
        for name, source in self.sources():
            kind, k, capacitance = source
            if kind == "current":
                psd = four_kt / equivalent_resistance(capacitance)
            else:
                psd = self.otas[k - 1].density(frequency)
            parts[name] = psd * abs(self.response_to(source, frequency)) ** 2
        return parts

    def output_noise(self, temperature, low=10.0, high=10e3, points=200):
        """Integrated output noise, V rms, by source and in total."""
        frequency = np.logspace(math.log10(low), math.log10(high), points)
        table = [self.output_density(f, temperature) for f in frequency]
        totals = {name: math.sqrt(integrate([row[name] for row in table], frequency))
                  for name in table[0]}
        return math.sqrt(sum(v ** 2 for v in totals.values())), totals

    def offset_gains(self):
        """DC gain from a source in series with each OTA's input to OUT."""
        return [self.response_to(("ota", k, None), 1e-3).real for k in range(1, 5)]

    def signal_gain(self, frequency):
        """IN to OUT of the continuous-time equivalent (input branch from IN, inverted copy)."""
        rhs = np.zeros(8, complex)
        for br in self.ladder.into(1):
            if br.source == "in":
                g = 1.0 / equivalent_resistance(br.units * self.unit_cap)
                rhs[0] -= g * (-br.sign)
        return np.linalg.solve(self.matrix(frequency), rhs)[7]
