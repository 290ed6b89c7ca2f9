# Design failures

Each entry gives the symptom, its cause and the fix. Figures are from schematic runs at the
corner named.

## OTA phase margin while holding
- Symptom: 55 degrees with unity feedback into 0.5 pF, with a unit-sized PMOS mirror.
- Cause: the mirror gate is a pole near 20 MHz (about 50 fF driven by a 6 uS cascode).
- Fix: a smaller mirror (1u/3u), short wide cascodes and a 0.55 pF MIM at OUT. Now 64 degrees.

## OTA 1/f noise
- Symptom: 2.05 uV/rtHz at 10 Hz with a 30 um2 input pair.
- Cause: the pair gave two thirds of it, the sinks and the mirror the rest.
- Fix: a 220 um2 pair, sinks as two series rows of VBN units, mirror length 3 um. Now 0.87 uV at
  tt and 0.99 uV at ff. The larger pair puts about 0.3 pF on OTA1's summing node.

## Trim step spread over corners
- Symptom: -36% and +38% at ss and ff.
- Cause: units of 0.3u/32u mirrored from a 1u/4u reference drift on top of gm's 1/T.
- Fix: divide by counts of equal devices. Now -22% and +20%, the spread of gm itself.

## Comparator stuck at high current
- Symptom: about 89 uA with EN low.
- Cause: the symmetric set-reset latch left the operating point metastable at 1.4 V.
- Fix: the comparator bench starts the latch from a stated state.

## Latch reset on the wrong clock
- Symptom: OUTP never changed.
- Cause: the latch's reset devices were gated by CK, so they were on during evaluation.
- Fix: gate them with CKB.

## Self-biased comparator tail
- Symptom: 4.5 uA with EN high.
- Cause: a long NMOS with 3.3 V on its gate carried about 1 uA, mirrored four times.
- Fix: a tail on VBP from the bias, switched by EN.

## Comparator kickback
- Symptom: 2.4 to 4.7 mV at INP and INN.
- Cause: the latch's tail node swings rail to rail and couples onto the preamplifier's outputs,
  then through the large pair's gate-drain capacitance.
- Fix: 200 fF MIM on each preamplifier output. Now 0.35 to 0.49 mV.

## Bias start-up stalled
- Symptom: "timestep too small" on the detector node at tt with the 10 us ramp.
- Cause: a strong start-up device pushed the core to about 7 uA in a stiff loop, and the bench's
  replica loads forward-biased junctions while VDDA was still 0.
- Fix: a longer start-up device (l = 10 um) and replica loads driven from VDDA.

## Supply detector threshold spread
- Symptom: three gate-source drops in series spread BIASOK's supply threshold by +-0.5 V over
  the corners, above the 3.0 V minimum supply at ss.
- Cause: each drop moves with process and temperature.
- Fix: one PMOS and one NMOS diode, long and biased near their zero-temperature point. Now 2.72,
  2.74 and 2.78 V at tt, ss and ff.

## Calibration waits too short for the ladder's ringing
- Symptom: the logic bench failed 22 checks: near the trip points of bits 3 and 2 the residual
  reached half a step + 0.66 mV.
- Cause: a trim step rings down through the slowest pole pair with a 42 us envelope, so 64 cycles
  leave about 3 to 5% of the step (0.36 to 0.66 mV of the 12 mV bit-3 step).
- Fix: keep 400 cycles but reschedule the waits: 32 cycles of settling after the reset, then 32,
  100, 86, 70 and 64 cycles for bits 4 to 0. The MSB trial keeps the mid code, where the error
  left from the reset scales with the offset itself. The bench passes with 0 failures.

## Comparator trip offset from the held decision
- Symptom: trip point -0.75, -0.45 and -1.05 mV at tt, ss and ff with mismatch off. With a fixed
  input inside about +-0.8 mV the decisions alternated from one strobe to the next.
- Cause: the set-reset latch on the dynamic latch's outputs loaded them according to the decision
  it held, so each decision leaned towards the opposite of the last one.
- Fix: the dynamic latch drives two matched inverters, which set a NAND set-reset latch, and a
  dummy inverter loads QB like the output buffer loads Q. Now -0.05, +0.05 and -0.05 mV.

## Whole-IP transient stopped with "timestep too small"
- Symptom: the whole-IP run stopped at times that moved with every simulator option (2.3 us,
  7.3 us, at CLK edges), with every device value NaN afterwards.
- Cause: a regenerative transition (the level-shifter latches during the ramp, the bias
  start-up, a latch at a clock edge) taken inside one large time step sent a Newton iterate to
  NaN, and the OSDI device models restart from that iterate, so cutting the step never recovers.
- Fix: the level-shifter latches get a defined power-up state (6 fF MIM presets), and the
  whole-IP decks limit the time step to 10 ns, so no regeneration is crossed in one step. 200 us
  runs at 5, 10 and 20 ns all completed.

## Level-shifter latches undefined during the supply ramp
- Symptom: the simulation stopped near 2.3 us.
- Cause: with VDDD below the NMOS threshold every ls_up latch sits symmetric and snaps at a
  random time.
- Fix: MIM presets from Q to VDDA and from QB to VSSA.

## Clock generator spread each CLK edge over five transients
- Symptom: about 300 time points for each CLK edge.
- Cause: the cross-coupled NOR chain put separate slow stages between the phase edges.
- Fix: each phase is a gate of CLKA and three delayed copies, so the first phase edge lands with
  CLKA. About 29% less CPU time, and the clock current at ff fell from 3.18 to 2.79 uA.

## Comparator strobe sent the whole-IP transient to NaN
- Symptom: with 10 ns steps the whole-IP run still stopped at the first comparator strobe after
  CAL rose (37.02 us), in every mismatch sample.
- Cause: the StrongARM nodes carried 2 fF each, so the latch regenerated in about 100 ps, well
  inside one time step.
- Fix: 20 fF of wire load on the latch's internal nodes and its set-reset latch. The decision
  now takes 3.3 to 4.4 ns (limit 200 ns), the trip point stays within +-0.15 mV and kickback
  within 0.4 mV; the run passes the strobe.

## Whole-IP transients too slow for CI
- Symptom: about 25 CPU minutes per simulated ms at reltol 1e-3 with a 10 ns step limit (first
  whole netlist, 359 MOS), against the plan's 6.5 minutes.
- Cause: each clock edge brings four bursts of 25 to 55 time points, and each Newton iteration
  evaluates all 359 PSP devices (about 2 ms).
- Fix: not yet. The 24 calibration transients of the mismatch rows do not fit the CI run, so the
  cal bench stops at its time limit and its rows are listed.
