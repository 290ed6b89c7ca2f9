#!/usr/bin/env python3
"""Phase margin of int1's loop on its extracted layout, by double injection at OTA1's gate.
Run by signoff as a command bench of signoff/int1.toml. The break is benches/pm_bench.py's and
the loop gain and margin are benches/post.py's, as for the pm rows of the models configuration."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, column, read_wrdata, worst  # noqa: E402
from model_bench import BenchError  # noqa: E402
from pm_bench import run_with_probe  # noqa: E402
from post import complex_column, double_injection, phase_margin  # noqa: E402

RUNS = [(phase, code) for phase in (1, 2) for code in (0, 16, 31)]


def margin(voltage, current):
    """Phase margin and crossing of one run of benches/int1_pm.sp from its two injections.

    The voltage run holds V(P) as f and V(VG) as r; the current run holds vinj's current as i."""
    frequency = column(voltage, "frequency")
    if frequency.shape != column(current, "frequency").shape or \
            not np.allclose(frequency, column(current, "frequency"), rtol=1e-6, atol=0):
        raise MeasureError("the two injections ran at different frequencies")
    tv = -complex_column(voltage, "r") / complex_column(voltage, "f")
    return phase_margin(frequency, double_injection(tv, complex_column(current, "i")))


def main():
    folder, moved = run_with_probe("int1_pm")
    print(f"probe_gates = {moved}")
    margins = []
    for phase, code in RUNS:
        tag = f"ph{phase}_code{code}"
        found, crossing = margin(read_wrdata(folder / f"voltage_{tag}.data"),
                                 read_wrdata(folder / f"current_{tag}.data"))
        print(f"pm_{tag}_deg = {found:.4g}")
        print(f"fu_{tag}_mhz = {crossing / 1e6:.4g}")
        margins.append(found)
    print(f"pm_deg = {worst(margins):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        sys.exit(f"int1_pm: {error}")
