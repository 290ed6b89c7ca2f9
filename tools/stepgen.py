#!/usr/bin/env python3
"""Type out a time-step guide of the whole-IP decks: benches/time_steps_KIND.inc, KIND one of
tone (a tone and no strobe), strobe (strobes and IN at VREF), quiet (no strobe and no tone),
window (the strobe guide's short steps for a stated number of periods, added to another guide) or
tone_from (the tone guide from a stated time on, added to another guide)."""
import functools
import sys

PERIOD_NS = 2000           # CLK falls at 0 and rises at 1000 in each period of the pattern

# start, stop and spacing of each window, ns
THROUGHOUT = ((0, PERIOD_NS, 20),)
REGENERATION = ((0, 300, 10),)          # CLK falls: clock phases, then the comparator's latch
CLOCK_RISE = ((1000, 1160, 20),)        # CLK rises: clock phases
CLOCK_FALL = ((0, 160, 20),)            # CLK falls: clock phases
GUIDES = {
    "tone": THROUGHOUT,
    "strobe": REGENERATION + CLOCK_RISE,
    "quiet": CLOCK_FALL + CLOCK_RISE,
}

# The window's pulse sources: four corners each, 10 ns apart from 10 to 280 ns after a CLK fall,
# and a last one whose corners fall at 290 and 300 ns and on two points of every other guide
WINDOW_PULSES = [(10 + 40 * k, 10, 10, 10) for k in range(7)] + [(290, 10, 700, 20)]

# The late tone guide's pulse source: four corners 20 ns apart in each 80 ns period
TONE_SPACING_NS = 20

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
    "quiet": ["* Guide for the stretches of a deck where the comparator is off and IN sits at VREF or",
              "* steps by a few mV: a breakpoint every 20 ns for 160 ns after each CLK edge, where the",
              "* clock phases switch. The decks add the window guide where the comparator strobes."],
    "window": ["* The strobe guide's window for the periods in which the comparator strobes: a breakpoint",
               "* every 10 ns for 300 ns after each CLK fall, from window_from (a CLK fall) for",
               "* window_periods clock periods. Each pulse source holds 0 V and gives its four corners",
               "* a period, and none after its last pulse."],
    "tone_from": ["* The tone guide from tone_from (a CLK fall) on, for a deck whose tone starts late: a",
                  "* breakpoint every 20 ns through the period, from a pulse source that holds 0 V and gives",
                  "* its four corners each 80 ns. Before tone_from it places none."],
}


def points(windows):
    times = set()
    for start, stop, spacing in windows:
        times.update(range(start, stop + 1, spacing))
    times -= {0, PERIOD_NS}
    return ["0 0"] + [f"{t}n 0" for t in sorted(times)] + [f"{PERIOD_NS}n 0"]


HEADER = ["* Typed out by tools/stepgen.py; edit the generator.",
          "* The kit's PSP103 has no Newton limiting, and ngspice restarts it from a diverged iterate, so",
          "* the run must never cross a switching edge in one large step. Each corner of this source is a",
          "* breakpoint, and ngspice shortens the steps that follow each one."]


def window():
    lines = HEADER + NOTES["window"]
    for index, (delay, rise, width, fall) in enumerate(WINDOW_PULSES):
        lines.append(f"vwindow{index} window{index} 0 pulse(0 0 {{window_from+{delay}n}} {rise}n {fall}n "
                     f"{width}n {PERIOD_NS}n {{window_periods}})")
        lines.append(f"rwindow{index} window{index} 0 1meg")
    return "\n".join(lines)


def tone_from():
    step = TONE_SPACING_NS
    return "\n".join(HEADER + NOTES["tone_from"] + [
        f"vtone_step tone_step 0 pulse(0 0 {{tone_from}} {step}n {step}n {step}n {4 * step}n)",
        "rtone_step tone_step 0 1meg"])


def repeating(kind):
    """A guide that repeats one period's breakpoints through the whole run."""
    lines = HEADER + NOTES[kind]
    line = "vstep step 0 pwl("
    for point in points(GUIDES[kind]):
        if len(line) + len(point) > 95:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") or line == "+" else " ") + point
    lines.append(line + ") r=0")
    lines.append("rstep step 0 1meg")
    return "\n".join(lines)


# Each guide's builder, by kind
BUILDERS = {**{kind: functools.partial(repeating, kind) for kind in GUIDES}, "window": window, "tone_from": tone_from}


def guide(kind):
    return BUILDERS[kind]()


if __name__ == "__main__":
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind not in BUILDERS:
        sys.exit(f"stepgen: unknown guide '{kind}'")
    print(guide(kind))
