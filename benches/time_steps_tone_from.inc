* Typed out by tools/stepgen.py; edit the generator.
* The kit's PSP103 has no Newton limiting, and ngspice restarts it from a diverged iterate, so
* the run must never cross a switching edge in one large step. Each corner of this source is a
* breakpoint, and ngspice shortens the steps that follow each one.
* The tone guide from tone_from (a CLK fall) on, for a deck whose tone starts late: a
* breakpoint every 20 ns through the period, from a pulse source that holds 0 V and gives
* its four corners each 80 ns. Before tone_from it places none.
vtone_step tone_step 0 pulse(0 0 {tone_from} 20n 20n 20n 80n)
rtone_step tone_step 0 1meg
