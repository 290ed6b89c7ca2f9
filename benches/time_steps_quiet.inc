* Typed out by tools/stepgen.py; edit the generator.
* The kit's PSP103 has no Newton limiting, and ngspice restarts it from a diverged iterate, so
* the run must never cross a switching edge in one large step. Each corner of this source is a
* breakpoint, and ngspice shortens the steps that follow each one.
* Guide for the stretches of a deck where the comparator is off and IN sits at VREF or
* steps by a few mV: a breakpoint every 20 ns for 160 ns after each CLK edge, where the
* clock phases switch. The decks add the window guide where the comparator strobes.
vstep step 0 pwl(0 0 20n 0 40n 0 60n 0 80n 0 100n 0 120n 0 140n 0 160n 0 1000n 0 1020n 0 1040n 0
+1060n 0 1080n 0 1100n 0 1120n 0 1140n 0 1160n 0 2000n 0) r=0
rstep step 0 1meg
