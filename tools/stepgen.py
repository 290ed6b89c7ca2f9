#!/usr/bin/env python3
"""Type out the time-step guide of the whole-IP decks (benches/time_steps.inc)."""

PERIOD_NS = 2000           # CLK falls at 0 and rises at 1000 in each period of the pattern
SPACING_NS = 10
WINDOWS_NS = ((0, 300),    # CLK falls: clock phases, then the comparator's regeneration
              (1000, 1150))  # CLK rises: clock phases

times = sorted({start + k * SPACING_NS
                for start, stop in WINDOWS_NS
                for k in range((stop - start) // SPACING_NS + 1)} - {0, PERIOD_NS})
points = ["0 0"] + [f"{t}n 0" for t in times] + [f"{PERIOD_NS}n 0"]

print("* Typed out by tools/stepgen.py; edit the generator.")
print("* The kit's PSP103 has no Newton limiting, and ngspice restarts it from a diverged iterate, so")
print("* the run must never cross a switching edge in one large step. Each corner of this source is a")
print("* breakpoint, so every step is short in the windows after the CLK edges where the clock phases")
print("* switch and the comparator regenerates. The comparator's decision also needs these short steps:")
print("* with the 10 ns step limit alone its trip point moved by about 1.5 mV.")
lines, line = [], "vstep step 0 pwl("
for point in points:
    if len(line) + len(point) > 95:
        lines.append(line)
        line = "+"
    line += ("" if line.endswith("(") or line == "+" else " ") + point
lines.append(line + ") r=0")
print("\n".join(lines))
print("rstep step 0 1meg")
