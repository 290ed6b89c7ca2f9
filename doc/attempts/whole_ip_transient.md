# Whole-IP transient: robustness and speed

The rows main_tt, main_all, gain_5k, atten_40k, idd, offset_after, cal_done, noise and
model_gain all rest on the whole-IP transient (`benches/whole_ip.inc`). These are the attempts
made on it so far, each a schematic run at tt unless named.

## Attempt 1: gear, reltol 1e-4, trtol as ngspice sets it
- ngspice forces trtol to 1 when XSPICE devices are present. About 1000 time points a clock
  period, 4 to 5 CPU seconds per simulated us (about 75 minutes a simulated ms).
- Stopped with "timestep too small" at 67 to 69 us ("trouble with node vref").

## Attempt 2: xtrtol 7, reltol 1e-3, abstol and vntol variants, rshunt, gmin, KLU
- Up to 2.5 times faster, but every variant stopped between 2.3 us and 117 us. After a stop all
  device values were NaN: one Newton iterate diverges and the OSDI models restart from it.
- Causes found and fixed in the cells: the level-shifter latches were undefined during the ramp
  (MIM presets added); the clock generator spread each edge over five bursts (rebuilt as gates
  of CLKA and delayed copies); the comparator's latch regenerated inside one step (20 fF loads).

## Attempt 3: 10 ns step limit, gear, reltol 1e-3, xtrtol 7
- 200 us runs with the comparator idle completed at 5, 10 and 20 ns limits (about 25 CPU
  minutes a simulated ms at 10 ns).
- With calibration running, the `response` runs stopped at 101 us (tt), 35 us (ss) and 89 us
  (ff), on an ordinary PH1 edge.

## Attempt 4: trapezoidal integration with the 10 ns limit
- The tt deck of attempt 3 passed its 101 us stop and ran to 102 us in 125 s (about 20 CPU
  minutes a simulated ms). The CI run on this setting is recorded in the README.
