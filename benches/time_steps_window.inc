* Typed out by tools/stepgen.py; edit the generator.
* The kit's PSP103 has no Newton limiting, and ngspice restarts it from a diverged iterate, so
* the run must never cross a switching edge in one large step. Each corner of this source is a
* breakpoint, and ngspice shortens the steps that follow each one.
* The strobe guide's window for the periods in which the comparator strobes: a breakpoint
* every 10 ns for 300 ns after each CLK fall, from window_from (a CLK fall) for
* window_periods clock periods. Each pulse source holds 0 V and gives its four corners
* a period, and none after its last pulse.
vwindow0 window0 0 pulse(0 0 {window_from+10n} 10n 10n 10n 2000n {window_periods})
rwindow0 window0 0 1meg
vwindow1 window1 0 pulse(0 0 {window_from+50n} 10n 10n 10n 2000n {window_periods})
rwindow1 window1 0 1meg
vwindow2 window2 0 pulse(0 0 {window_from+90n} 10n 10n 10n 2000n {window_periods})
rwindow2 window2 0 1meg
vwindow3 window3 0 pulse(0 0 {window_from+130n} 10n 10n 10n 2000n {window_periods})
rwindow3 window3 0 1meg
vwindow4 window4 0 pulse(0 0 {window_from+170n} 10n 10n 10n 2000n {window_periods})
rwindow4 window4 0 1meg
vwindow5 window5 0 pulse(0 0 {window_from+210n} 10n 10n 10n 2000n {window_periods})
rwindow5 window5 0 1meg
vwindow6 window6 0 pulse(0 0 {window_from+250n} 10n 10n 10n 2000n {window_periods})
rwindow6 window6 0 1meg
vwindow7 window7 0 pulse(0 0 {window_from+290n} 10n 20n 700n 2000n {window_periods})
rwindow7 window7 0 1meg
