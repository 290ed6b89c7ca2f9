* Typed out by tools/stepgen.py; edit the generator.
* The kit's PSP103 has no Newton limiting, and ngspice restarts it from a diverged iterate, so
* the run must never cross a switching edge in one large step. Each corner of this source is a
* breakpoint, and ngspice shortens the steps that follow each one.
* Guide for decks with a tone and no comparator strobe: a breakpoint every 20 ns through
* the period. Each phase edge makes the OTAs slew, and a folding node that comes back
* from the slew falls by 0.9 V within 70 ns when its cascode turns on again. That came
* 200 to 390 ns after a CLK edge at the crossing corners, and with windows of 160 and
* 300 ns after each edge the runs stopped just past them.
vstep step 0 pwl(0 0 20n 0 40n 0 60n 0 80n 0 100n 0 120n 0 140n 0 160n 0 180n 0 200n 0 220n 0
+240n 0 260n 0 280n 0 300n 0 320n 0 340n 0 360n 0 380n 0 400n 0 420n 0 440n 0 460n 0 480n 0
+500n 0 520n 0 540n 0 560n 0 580n 0 600n 0 620n 0 640n 0 660n 0 680n 0 700n 0 720n 0 740n 0
+760n 0 780n 0 800n 0 820n 0 840n 0 860n 0 880n 0 900n 0 920n 0 940n 0 960n 0 980n 0 1000n 0
+1020n 0 1040n 0 1060n 0 1080n 0 1100n 0 1120n 0 1140n 0 1160n 0 1180n 0 1200n 0 1220n 0 1240n 0
+1260n 0 1280n 0 1300n 0 1320n 0 1340n 0 1360n 0 1380n 0 1400n 0 1420n 0 1440n 0 1460n 0 1480n 0
+1500n 0 1520n 0 1540n 0 1560n 0 1580n 0 1600n 0 1620n 0 1640n 0 1660n 0 1680n 0 1700n 0 1720n 0
+1740n 0 1760n 0 1780n 0 1800n 0 1820n 0 1840n 0 1860n 0 1880n 0 1900n 0 1920n 0 1940n 0 1960n 0
+1980n 0 2000n 0) r=0
rstep step 0 1meg
