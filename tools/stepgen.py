#!/usr/bin/env python3
"""Type out a time-step guide of the whole-IP decks: benches/time_steps_KIND.inc, KIND one of
tone (a tone and no strobe), strobe (strobes and IN at VREF) or both."""
import sys

PERIOD_NS = 2000           # CLK falls at 0 and rises at 1000 in each period of the pattern

# start, stop and spacing of each window, ns
THROUGHOUT = ((0, PERIOD_NS, 20),)
REGENERATION = ((0, 300, 10),)          # CLK falls: clock phases, then the comparator's latch
CLOCK_RISE = ((1000, 1160, 20),)        # CLK rises: clock phases
GUIDES = {
    "tone": THROUGHOUT,
    "strobe": REGENERATION + CLOCK_RISE,
    "both": REGENERATION + THROUGHOUT,
}

NOTES = {
    "tone": ["* Guide for decks with a tone and no comparator strobe: a breakpoint every 20 ns through",
             "* the period. Each phase edge makes the OTAs slew, and a folding node that comes back",
             "* from the slew falls by 0.9 V within 70 ns when its cascode turns on again. That came",
             "* 200 to 390 ns after a CLK edge at the crossing corners, and with windows of 160 and",
             "* 300 ns after each edge the runs stopped just past them."],
    "strobe": ["* Guide for decks where the comparator strobes and IN sits at VREF: a breakpoint every",
               "* 10 ns for 300 ns after each CLK fall, where the clock phases switch and the latch",
               "* regenerates, and every 20 ns for 160 ns after each CLK rise. The decision needs the",
               "* short steps: with the 10 ns step limit alone the trip point moved by about 1.5 mV, and",
               "* with 20 ns after the fall a calibration run at ff stopped 72 ns after a CLK fall."],
    "both": ["* Guide for decks with strobes and a tone: the strobe guide's 10 ns window after each CLK",
             "* fall, and a breakpoint every 20 ns through the rest of the period for the OTAs' slew."],
}


def points(windows):
    times = set()
    for start, stop, spacing in windows:
        times.update(range(start, stop + 1, spacing))
    times -= {0, PERIOD_NS}
    return ["0 0"] + [f"{t}n 0" for t in sorted(times)] + [f"{PERIOD_NS}n 0"]


def guide(kind):
    lines = ["* Typed out by tools/stepgen.py; edit the generator.",
             "* The kit's PSP103 has no Newton limiting, and ngspice restarts it from a diverged iterate, so",
             "* the run must never cross a switching edge in one large step. Each corner of this source is a",
             "* breakpoint, and ngspice shortens the steps that follow each one."]
    lines += NOTES[kind]
    line = "vstep step 0 pwl("
    for point in points(GUIDES[kind]):
        if len(line) + len(point) > 95:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") or line == "+" else " ") + point
    lines.append(line + ") r=0")
    lines.append("rstep step 0 1meg")
    return "\n".join(lines)


if __name__ == "__main__":
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind not in GUIDES:
        sys.exit(f"stepgen: unknown guide '{kind}'")
    print(guide(kind))
