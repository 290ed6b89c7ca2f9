* Typed out by tools/stepgen.py; edit the generator.
* The kit's PSP103 has no Newton limiting, and ngspice restarts it from a diverged iterate, so
* the run must never cross a switching edge in one large step. Each corner of this source is a
* breakpoint, and ngspice shortens the steps that follow each one.
* Guide for decks where the comparator strobes and IN sits at VREF: a breakpoint every
* 10 ns for 300 ns after each CLK fall, where the clock phases switch and the latch
* regenerates, and every 20 ns for 160 ns after each CLK rise. The decision needs the
* short steps: with the 10 ns step limit alone the trip point moved by about 1.5 mV, and
* with 20 ns after the fall a calibration run at ff stopped 72 ns after a CLK fall.
vstep step 0 pwl(0 0 10n 0 20n 0 30n 0 40n 0 50n 0 60n 0 70n 0 80n 0 90n 0 100n 0 110n 0 120n 0
+130n 0 140n 0 150n 0 160n 0 170n 0 180n 0 190n 0 200n 0 210n 0 220n 0 230n 0 240n 0 250n 0
+260n 0 270n 0 280n 0 290n 0 300n 0 1000n 0 1020n 0 1040n 0 1060n 0 1080n 0 1100n 0 1120n 0
+1140n 0 1160n 0 2000n 0) r=0
rstep step 0 1meg
