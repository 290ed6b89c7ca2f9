"""Switched-capacitor leapfrog ladder: capacitor set and its z-domain response.

Four LDI integrators in the order IN -> x1 -> x2 -> x3 -> x4 = OUT. Integrators 1 and 3
integrate in PH1, 2 and 4 in PH2, so OUT holds during PH1. A branch of positive sign is the
delaying (non-inverting) switching, sampled in the phase before its integrator's; a branch of
negative sign is non-delaying (inverting), sampled in its integrator's own phase.
"""
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import product
import math

import numpy as np

F_CLK = 500e3
F_CORNER = 10e3
PROTOTYPE_G = (0.7654, 1.8478, 1.8478, 0.7654)  # doubly terminated Butterworth, n = 4
PHASE = {1: 1, 2: 2, 3: 1, 4: 2}


@dataclass(frozen=True)
class Branch:
    source: str      # "in" or "x1".."x4"
    target: int      # integrator 1..4
    units: int       # unit capacitors
    sign: int        # +1 non-inverting (delaying), -1 inverting (non-delaying)


@dataclass
class Ladder:
    branches: list
    integrating: dict            # integrator -> units of its integrating capacitor
    scale: tuple = field(default=(1, 1, 1, 1))

    @property
    def units(self):
        return sum(b.units for b in self.branches) + sum(self.integrating.values())

    def into(self, k):
        return [b for b in self.branches if b.target == k]


def ideal_gain(frequency):
    """Butterworth magnitude, fourth order, 0 dB at DC."""
    return 1.0 / np.sqrt(1.0 + (np.asarray(frequency) / F_CORNER) ** 8)


def ideal_ratio(k):
    """Integrating capacitor over unit branch for prototype element g_k with LDI integrators."""
    return PROTOTYPE_G[k - 1] * F_CLK / (2 * math.pi * F_CORNER)


def scaled_ladder(scale, limit=12):
    """Ladder with nodes x1..x3 scaled by the fractions in `scale` (x4 = OUT is not scaled).

    Every branch of one integrator keeps its exact ratio in whole units; only the integrating
    capacitor is rounded, so the response moves by the rounding alone (never by a branch).
    Returns None when no branch set within `limit` units a branch exists.
    """
    s = [Fraction(v) for v in scale] + [Fraction(1)]
    # unscaled coefficients relative to the damping or to the unit branch: (source, target, coeff)
    terms = {
        1: [("in", 2 * s[0], +1), ("x1", Fraction(1), -1), ("x2", s[0] / s[1], -1)],
        2: [("x1", s[1] / s[0], +1), ("x3", s[1] / s[2], -1)],
        3: [("x2", s[2] / s[1], +1), ("x4", s[2] / s[3], -1)],
        4: [("x3", s[3] / s[2], +1), ("x4", Fraction(1), -1)],
    }
    branches, integrating = [], {}
    for k, row in terms.items():
        denominator = math.lcm(*(c.denominator for _, c, _ in row))
        numerators = [int(c * denominator) for _, c, _ in row]
        common = math.gcd(*numerators)
        units = [n // common for n in numerators]
        if max(units) > limit:
            return None
        reference = Fraction(denominator, common)   # units of one coefficient step
        integrating[k] = max(1, round(ideal_ratio(k) * reference))
        branches += [Branch(src, k, u, sign) for (src, _, sign), u in zip(row, units)]
    return Ladder(branches, integrating, tuple(scale))


def state_matrices(ladder):
    """Per-period update (M0 x[n] = M1 x[n-1] + b u[n]) of the four integrator outputs.

    x1, x3 settle in PH1 of period n, x2, x4 in PH2. u[n] is IN sampled in PH2 of period n-1.
    """
    M0 = np.zeros((4, 4))
    M1 = np.zeros((4, 4))
    b = np.zeros(4)
    for k in range(1, 5):
        c_int = ladder.integrating[k]
        M0[k - 1, k - 1] += c_int
        M1[k - 1, k - 1] += c_int
        for br in ladder.into(k):
            if br.source == "in":
                b[k - 1] += br.units
                continue
            j = int(br.source[1])
            if j == k:                       # damping: in parallel with C_int while integrating
                M0[k - 1, j - 1] += br.units
                continue
            # value of x_j seen by the branch: current period if x_j settled earlier in this period
            if PHASE[j] == 1 and PHASE[k] == 2:
                M0[k - 1, j - 1] -= br.sign * br.units
            else:
                M1[k - 1, j - 1] += br.sign * br.units
    return M0, M1, b


def node_response(ladder, frequency):
    """Complex response of x1..x4 to IN at each frequency (rows: nodes)."""
    M0, M1, b = state_matrices(ladder)
    z = np.exp(2j * math.pi * np.atleast_1d(frequency) / F_CLK)
    out = np.empty((4, z.size), complex)
    for i, zi in enumerate(z):
        out[:, i] = np.linalg.solve(M0 - M1 / zi, b)
    return out


def gain_db(ladder, frequency):
    return 20 * np.log10(np.abs(node_response(ladder, frequency)[3]))


def peak_gains(ladder, points=400):
    frequency = np.linspace(10.0, F_CLK / 2, points)
    return np.abs(node_response(ladder, frequency)).max(axis=1)


def candidate_scales(values=(Fraction(1, 2), Fraction(2, 3), Fraction(3, 4), Fraction(1),
                             Fraction(4, 3), Fraction(3, 2))):
    return product(values, repeat=3)
