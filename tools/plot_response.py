#!/usr/bin/env python3
"""Plot OUT and IN of a response run (wrdata file) to a PNG."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import column, read_wrdata  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py response.data out.png")
    columns = read_wrdata(sys.argv[1])
    time = column(columns, "time") * 1e3
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time, column(columns, "v(in)"), lw=0.6, color="0.65", label="IN")
    axis.plot(time, column(columns, "v(out)"), lw=0.6, color="C0", label="OUT")
    axis.plot(time, column(columns, "v(done)"), lw=0.8, color="C3", label="DONE")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V")
    axis.set_title("micro-sieve at tt, int1 extracted: supply ramp, calibration, then 10 kHz at 1 Vpp", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
