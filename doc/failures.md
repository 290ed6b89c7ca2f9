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
- Fix: first 400 cycles with rescheduled waits (32 cycles of settling, then 32, 100, 86, 70 and
  64 for bits 4 to 0). The search now waits 64 cycles a bit, as the specification states, after
  16 cycles of settling, 352 cycles in all. The logic bench's residual band takes in OUT's
  settling error at each decision whose settled value lies within that error of the trip point
  (up to 0.8 mV in the sweep), because such a decision can turn. The bench passes with 0
  failures, and the residual stays within half a step + 0.9 mV.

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
- Fix: KLU in every whole-IP transient, a time-step guide every 20 ns after the clock edges
  with the 10 ns window after the CLK fall only where the comparator strobes, int1 extracted with
  merged fingers (35 devices against 146), and the search at 64 cycles a bit in a 1.12 ms
  calibration deck. Every `cal` run now completes inside `signoff run`
  (`doc/attempts/whole_ip_transient.md`, attempt 12).

## Comparator tail charge and fast strobe edge stopped the whole-IP transient
- Symptom: with the clamp on the latch tail and a current-limited tail, the calibration deck still
  stopped with "timestep too small" at strobes (95.4 us at tt, 57.3 us at ff, sample 1).
- Cause: the node between the tail source and the tail switch dumped its charge into the latch
  within one step, and the strobe delay's output inverter drove a few fF, so CK and CKB crossed the
  rail in one 10 ns step while the latch began to regenerate.
- Fix: the tail switch sits at VDDA above the 3 uA source, the tail carries 40 fF and each latch
  node 20 fF (MIM), and the strobe gate is weak with 40 fF on CKB.

## Comparator decisions moved by about 1.5 mV with 10 ns time steps
- Symptom: the `comp` bench with trapezoidal integration and a 10 ns step limit gave trip points of
  -0.8 to -1.7 mV at tt, ss and ff, against +0.05 to +0.08 mV with 2 ns steps.
- Cause: numerical error of the regeneration over steps much longer than the latch's time
  constants. The same error explains wrong decisions at ff with more than 1 mV at the input.
- Fix: the whole-IP decks place breakpoints every 10 ns in the 300 ns after each CLK fall, where
  the latch regenerates (`benches/time_steps.inc`). With it the trip points return to the values
  of the fine-step bench.

## Delayed strobe out of step with the time-step guide
- Symptom: a strobe delayed by a current-starved stage (0.3 to 0.54 us into PH1 over the corners)
  needed a 650 ns window of short steps in every period, about 500 time points per us.
- Cause: the delay follows the bias and the process, so the regeneration could fall anywhere in
  that window.
- Fix: the comparator evaluates while PH1 is low. OUT has held through PH1, and the preamplifier's
  outputs follow it with about 200 ns, so the decision sees OUT settled before the edge, and the
  regeneration starts within a few ns of the CLK fall.

## Clock phase edges of 2 ns stopped the whole-IP transient
- Symptom: stops 20 to 40 ns after CLK edges (35.04 us at ss, 144.02 us at tt), on an ordinary
  PH2D or PH1B edge that overshot the rails in the last accepted step.
- Cause: the phase drivers switched 80 fF in about 2 ns, several steps after the CLK breakpoint,
  when the step had grown back to 5 to 10 ns.
- Fix: weak phase gates and drivers give 10 to 30 ns edges, the non-overlap stage is longer
  (non-overlap about 44 ns), and the step guide keeps steps short for 150 ns after each CLK edge.

## Bias and OTAs woke within a few steps of a 10 us supply ramp
- Symptom: stops at 7.4 to 7.7 us (VDDA about 2.4 V), with the OTA mirror and folding nodes falling
  by 1 V in a step.
- Cause: the bias turns on at about 2.4 V and every OTA's internal nodes, which carry a few fF,
  slew as soon as their currents flow.
- Fix: the whole-IP decks start from a 100 us supply ramp, as real supplies do. The `startup`
  bench keeps the 10 us and 1 ms ramps for the bias alone.

## Comparator bench stopped at a strobe edge with EN low
- Symptom: "timestep too small, trouble with node vdda#branch" at 9 us in the `comp` bench.
- Cause: with EN low the comparator's supply carries a few pA, and at the default abstol of 1 pA
  that branch current never converged at a strobe edge.
- Fix: the bench sets abstol to 10 pA.

## Gain at 10 kHz 2.5 dB low at ss
- Symptom: the `filter` bench at ss gives -2.455 dB against the ideal -3.01 dB at 10 kHz, while
  5 kHz (+0.14 dB) and 40 kHz (45.7 dB) meet their rows. At ss process and 27 C it is -1.9 dB,
  at tt -0.19 dB and at ff +0.18 dB.
- Cause: the OTAs slew. Each phase OTA1 must move about 0.8 pC at the 1 Vpp peaks, and its output
  current is limited by the 2.5 uA folding sinks, less at ss. OUT of int1 moves at about 0.3 V/us,
  and its summing node is still 43 mV off VREF when the phase ends. With the first cut's clock
  generator (2 ns edges, 18 ns non-overlap) the same run gives -2.01 dB, so the slower phase edges
  cost about 0.45 dB of settling time at ss and the slewing the rest.
- Fix: not yet. The OTAs need more output current or a smaller integrating-phase load within
  the 40 uA budget (30.7 uA at tt now). Listed as main_all.

## A calibration decision went the wrong way at tt
- Symptom: the `cal` deck at tt with mismatch sample 1 (1 ms, run outside sign-off) reached DONE
  at about 925 us, but its third decision went the wrong way with OUT 1.2 mV below VREF.
- Cause: the comparator's input offset, about 3.2 mV sigma in a 20-instance DC mismatch run: the
  preamplifier gains only about 2, so the latch's offset is barely divided.
- Fix: not yet. Offset cancellation or a preamplifier gain of at least 10 with large-area loads;
  listed as comp_offset_sigma and cal_wrong_decisions.

## Integrators slew-limited at ss
- Symptom: `filter` at ss gave -2.455 dB at 10 kHz (limit +-0.5 dB) while tt and ff passed;
  VG of int1 and int2 was still 54 to 60 mV off VREF at the end of their integrating phases.
- Cause: the folded cascode slews at its 2.5 uA sink current, 1.9 uA at ss and -40 C, and each
  phase starts with the next integrator's sampling capacitor pulling the output about 160 mV
  towards VREF.
- Fix: sinks of 3.25 uA and a 5 uA tail in OTA1 to OTA3 (6.5 uA each). The OTA budget row
  stays listed at 5 uA (doc/attempts/ota_slew.md).

## First drawn int1 lost its phase margin to wiring
- Symptom: the first drawn int1 read 48.6 deg in the hold phase at tt (`int1_pm` of
  `signoff/int1.toml`, extracted), against 67 deg for the schematic in the same bench.
- Cause: every net, OTA1's folding and mirror nodes too, ran to trunks beyond the 140 um
  capacitor array. FOLDB carried 162 fF, XA 61 fF and TAIL 252 fF against estimates of 8, 3 and
  8 fF, and one-finger pair units doubled the drain junction on the folding nodes.
- Fix: OTA1's inner nets go to short trunks beside its rows (sinks, cascodes, mirror, pair), and
  the pair is drawn in shared-drain two-finger units. FOLDB fell to 65 fF, XA to 18 fF, TAIL to
  133 fF, and the margin rose to 65.0 deg at tt.

## Comparator offset of 3.2 mV sigma
- Symptom: a 20-instance DC mismatch run of `comp` gave 3.21 mV offset sigma at tt.
- Cause: the preamplifier's 0.3u x 8u diode loads gave a gain of 2.1, so their own mismatch and
  the latch's reached the input almost undivided.
- Fix: 1u x 120u diode loads, each with a cross-coupled 0.7u x 120u device beside it (gain about
  21 at every corner, and 0.7 of the diode's width cannot latch under mismatch), and an input pair
  of 220 um2 a device. `comp_offset` now gives 0.57 to 0.62 mV sigma over 30 samples.

## Comparator kickback rose with the larger input pair
- Symptom: kickback of 0.60 to 0.66 mV at ff, at the strobe's falling edge.
- Cause: the fast reset of the latch tail and its inner nodes coupled through the latch pair into
  the preamplifier's outputs, and through its input pair into INP and INN as a common-mode kick.
- Fix: weak 4 um long reset pull-downs on the tail and the inner nodes. Now 0.30 mV.

## Trip-point search stopped near metastability
- Symptom: "timestep too small" 147 ns after a strobe in 2 of 30 samples of a trip search, in a
  diagnostic run with the preamplifier's mismatch switched off.
- Cause: with the input within microvolts of the trip point the latch regenerates slowly, and the
  kit's PSP103 runs away over a long step.
- Fix: the trip searches in `comp` and `comp_offset` cap the step at 2 ns.

## Trim range fell with the faster OTA1
- Symptom: with the 5 uA tail in OTA1 the trim reached only +15.2 and -14.0 mV at OUT at ss, in
  steps of 0.94 mV, against about +-24 mV in 1.5 mV steps.
- Cause: the DAC's current moves OUT by that current over OTA1's gm, and the larger tail raised
  the gm by about a quarter.
- Fix: a DAC unit of 1/30 of IREF (five diode units in its divider in place of six). Its first
  try left the `trim` bench with no operating point at ss: the sweep's first point needs more
  than ngspice's default 100 Newton iterations there, and fell through gmin and source stepping,
  while a plain `op` of the same circuit converged. With `itl1=300 itl2=300` in `trim.sp` the
  schematic trim bench (`signoff sim ... trim`) gives +18.2, -16.9 mV and 1.13 mV a step at ss,
  +23.9, -22.0 and 1.48 at tt, +29.3, -27.0 and 1.82 at ff.

## Comparator tail floated while EN was low
- Symptom: "Transient op failed" at ss in the `trim` and `ota` benches, which load the bias with
  the comparator as sieve_core does.
- Cause: with EN low the tail switch is open and nothing defines the preamplifier's tail node.
- Fix: a weak NMOS (0.3u x 4u, gated by ENB) holds the tail at VSSA while EN is low. A first
  try of it left `comp` at ss with no decision at its measured strobe: the bench raised EN only
  11 us before its first measured decision, and from VSSA the tail charges the pair's well in about
  3 us before the preamplifier settles with its 6 us time constant. The bench now raises EN at
  10 us, 21 us before that decision (the calibration waits longer before its first strobe), and
  `comp` meets its rows at tt, ss and ff (resolution 176 ns at ss).

## Loop margins above 90 degrees while integrating
- Symptom: double injection read 91 to 100 deg for each loop in its integrating phase, where a
  loop of an OTA and capacitors was expected to stay below 90.
- Cause: the switches' on-resistance in series with the branch capacitors puts a zero below the
  crossing. With 1 Ohm switches int1 read 90.6 deg, and a break at OTA1's output agreed with the
  break at its gate within 1.4 deg.
- Fix: none in the circuit. The `pm` bench fails a reading above 90 deg in the hold phase only,
  where the loop is an OTA with one capacitor from its output to its gate.

## Several circuit copies in one deck found no operating point
- Symptom: the operating point failed with three to six ladders in one `pm` or `trim` deck,
  although each converged alone.
- Cause: one copy's Newton iterate ran away, and with the kit's PSP103 (no limiting) the NaN
  spread to every copy.
- Fix: one ladder pair a deck, the trim code stepped between runs, and separate supplies for
  each copy.

## Comparator trip point behind int4 missed at ff
- Symptom: `comp_int4` (the comparator behind the real int4, schematic, mismatch off) reads the
  trip point at -1.30 mV at ff against OUT - VREF in the 200 ns before each strobe (at most
  0.5 mV either way), while tt reads -0.48 mV and ss -0.23 mV.
- Cause: OUT moves within each clock period as int4's phases and the converter's track and hold
  switch. The preamplifier (6 us time constant) averages OUT over about three periods, so the
  comparator judges OUT's mean, not the value held before the strobe. At ff that mean sits
  1.77 mV above the held value: against OUT averaged over the period before each strobe the trip
  point is +0.47 mV at ff, +0.40 at tt and +0.30 at ss.
- Fix: none in the circuit yet. The calibration nulls OUT's mean, which is what `offset_after`
  reads, so the trip against the period mean is kept as a row of its own
  (`comp_int4_trip_period`, met at every corner); the held-value row stays and its miss at ff is
  listed.

## No margin for drawn wiring at ss
- Symptom: with int2 to int4 loaded like the drawn int1 (VG 190 fF to the substrate and nearby
  nets, VG to the shared top plate 70 fF, the top plate 70 fF, each branch's switched node
  90 fF), `filter` at ss reads main_all at -0.5004 dB (at least -0.5), against -0.344 dB with
  the first cut's estimates (`signoff sim signoff/micro_sieve.toml filter --corner ss`, extracted
  int1, schematic elsewhere; the raised loads in a copy only).
- Cause: each phase starts with a kick that overdrives OTA2's and OTA3's pair. The 5 uA tail
  exceeds the 3.25 uA sink, so one folding node ran up to 2.25 V at ss and stayed there for about
  700 ns of each 1 us phase. The input device on that side then left saturation and passed the
  rest of the tail to the other fold, so the OTA slewed at twice the sink less the tail (about
  0.8 uA at ss), not at the sink current.
- Fix: int2 to int4 carry int1's drawn loads (`tools/intgen.py`, also 75 fF on the output), and a
  1u x 1u PMOS on each folding node of OTA2 to OTA4, gate and drain on VSSA and well on VDDA,
  holds the fold at 1.55 to 1.7 V while it takes the excess, so the pair stays saturated. It
  leaks femtoamps at the fold's working level and adds no current. Now -0.161 dB at ss, +0.175 at
  tt and +0.101 at ff (`signoff sim` of `filter`, extracted int1, schematic elsewhere). Smaller
  output capacitors gained only 0.046 dB, since the sampling capacitor sets the hold phase's
  slewing charge. A 3 uA tail in OTA2 and OTA3 gave -0.271 dB but raised int2's hold-phase
  margin reading above 90 deg. The clamp with its well on its source leaked 367 nA at ff, 85 C.
  The drawn OTA1 has no clamp yet.

## Trim bench without an operating point at ss
- Symptom: the `trim` bench's sweep stopped at its second point at ss ("Transient op failed,
  timestep too small") in the CI run of commit 5dd8918, and at the crossing corner
  ss_fast_passives, so the trim rows had no figure there. It met at ss before commit 874732f,
  which added the comparator's tail pull-down and the bench's offset sources.
- Cause, as far as traced: Newton from the bench's nodesets failed at the first point, gmin and
  source stepping failed, and ngspice's transient op landed on a second solution of the DC
  ladder with OUT at 0 V and VG2 to VG4 near 2.5 V; from there the next point failed. Raising
  itl1 and itl2 to 1000, 100 gmin and source steps, nodesets on the comparator's preamplifier
  or the OTAs' folding nodes, and taking out the tail pull-down did not help; the comparator
  disabled did.
- Fix: the bench held the comparator enabled through both sweeps, where `sieve_core` enables it
  with CAL only. Its EN is now the bench's CAL, so it is off for the sweep with CAL low (the
  filtering state) and on for the sweep with CAL high. `trim` then meets at tt, ss and ff
  (+18.24, -16.86 mV and 1.13 mV a step at ss) and at the five crossing corners (worst ff_cold,
  +18.82, -17.23, 1.163).

## Calibration runs at ff counted as failed for a co-simulation message
- Symptom: `signoff sim ... cal --corner ff --samples 2` reported both ff runs as failed with
  "Error: time reversal (0.00012500324->0.000125003216) in Icarus Shim VPI!" (sample 2 at
  485 us), although each transient reached 1.25 ms and `benches/post.py cal` on its folder gives
  every figure (DONE 805 us, 0 wrong decisions, 0.05 and 0.27 mV after trim).
- Cause: after a rejected analog step ngspice resumed 24 ps before the time to which the logic
  had already run; Icarus cannot step back, prints the line and waits for ngspice to catch up.
  The logic stays 24 ps ahead, against 1 us clock phases.
- Fix: the co-simulation wrapper runs at 1 ns resolution (`rtl/sar_cal_cosim.sv`), so that a
  backup of a few ps stays inside one tick of Icarus and is not reported. The logic still moves
  within 1 ns of the CLK edge that clocks it. With the 1.12 ms calibration deck both ff samples
  showed the line again (9 and 23 ps back, at 445 and 573 us) at 1 ps resolution. At 1 ns they
  show none, and their figures agree within 0.1 uV with those that `benches/post.py` read from
  the earlier folders (0.115 and 1.036 mV after trim).

## Phase-margin bench without an operating point at ss
- Symptom: in the CI run of commit 5dd8918 `pm` at ss was listed as past its time, but its
  op for trim code 0 failed ("trouble with node vrefa") after gmin stepping, source stepping and
  the transient fallback, ngspice went on to the next command, and the bench stopped later on a
  missing data file. At tt too each of the 27 operating points (one op and eight `.ac` runs a
  code) went through gmin stepping, 4730 Newton iterations each.
- Cause: ngspice starts every operating point from zero, even right after a converged op, and
  with the kit's PSP103 (no Newton limiting) one ladder's iterate ran away; `vrefa` was only the
  first NaN node listed. Each ladder alone converged through gmin stepping. Nodesets on the
  integrator outputs and the bias alone did not help, since the OTAs', the DAC's and the
  comparator's inner nodes still started at zero. One nodeset 0.1 V off on the DAC's unit gate
  (`xdac.ng`, which moves by 1.6 mV/K) was enough to fail at ss. The comparator's set-reset latch
  (`xcomp.q`, `xcomp.qb`) has no set input while the latch is in reset and sat at its metastable
  point (1.35 V at ss) in four of six single-ladder runs.
- Fix: `pm.sp` gives every node of the ladder a nodeset, fitted to converged operating points at
  tt, ss and ff with a temperature term, with Q low. The latch's tail switch node (`xcomp.ts`)
  floats between two off devices and is left free. Each op now converges directly in 16 (ss) to
  34 (tt) Newton iterations, also at -40 and 85 C at the other corners and with the merged-finger
  extraction, and `pm_bench.py` stops the run at the first fallback and names the analysis. A
  corner takes 13 to 25 CPU s with the merged int1 and 21 to 40 with the 146-device extraction.
  The margins are unchanged at tt and ff, and ss reads 65.05, 85.79, 80.72 and 80.98 deg for
  int1 to int4.

## Comparator offset bench through the transient fallback
- Symptom: signoff noted for `comp_offset` that an operating point converged only by ngspice's
  transient fallback. At ss 4 of the 30 samples had trials that took it, and 25 to 28 samples a
  corner needed gmin stepping in some trial.
- Cause: from ngspice's zero start Newton failed on the preamplifier's outputs (`xc.dm`,
  `xc.dp`, with their cross-coupled loads) and its tail (`xc.tail`). Over 270 trial operating
  points (three corners, 30 samples, both ends and the middle of the search) nodesets on these
  three nodes alone left 21 failing, and nodesets on every node but these left 194. A trial
  through the transient fallback lost the deck's `.ic` and began with the set-reset latch set
  (`xc.q` at VDDA). The latch's tail switch node (`xc.ts`) has no DC level of its own, and sat at
  2.66 V after the fallback, 1.51 V after gmin stepping and 0 V after a direct op at ss.
- Fix: nodesets on the bias, the preamplifier and the latch in reset, and `xc.ts` starts at VDDA
  as an evaluation leaves it. All 270 trial operating points converge directly. Sigma over 30
  samples went from 0.5957 to 0.5957 mV at tt, 0.5710 to 0.5711 at ss and 0.6201 to 0.6185 at ff.
  Seven samples moved by one to three 20 uV search steps, the most (60 uV) in the ss sample whose
  trials had lost the latch's state.

## Filtering runs stopped at two crossing corners
- Symptom: `filter` at ff_cold (ff, 3.6 V, -40 C) stopped at 294.20 us and at ss_fast_passives
  at 893.39 us with "timestep too small, cause unrecorded", once its guide placed breakpoints
  only for 160 ns after each CLK edge. With 300 ns windows ff_cold stopped again at 379.32 us,
  315 ns after a CLK rise.
- Cause: at each phase edge the next integrator's sampling capacitor kicks an OTA into slew. In
  the ff_cold run OTA3's folding node FA rose from 0.59 to 1.47 V with its cascode cut off, and
  when the slew ended it fell back by 0.87 V within 66 ns; as the cascode turned on again the
  mirror node XA moved 50 mV in one 10 ns step and the Newton iterate ran away. Where this
  happens depends on the corner and the signal (200 to 390 ns after an edge here), so windows
  after the edges miss it.
- Fix: the decks with a tone place a breakpoint every 20 ns through the whole period
  (`benches/time_steps_tone.inc`; `response` adds the strobe window until DONE). Both corners then
  complete. The folded cascode's cascode still cuts off while slewing (its 5 uA tail exceeds the
  3.25 uA sinks); the clamps on the folding nodes of OTA2 to OTA4 ("No margin for drawn wiring
  at ss") now hold it, while OTA1 has none yet.

## Comparator trip against OUT's period mean read 0.055 mV low
- Symptom: `comp_int4_trip_period` met at ff in the CI run of commit 5dd8918 (+0.470 mV, at most
  0.5), and read +0.529 mV once the bench took KLU and the strobe guide.
- Cause: the earlier figure was numerical. Sparse at reltol 1e-3 with 10 ns breakpoints gives
  +0.470, while reltol 1e-4 gives +0.524 with KLU and +0.525 with Sparse, and 5 ns breakpoints
  through both windows give +0.539.
- Fix: the comparator now tracks OUT in PH1 and holds it from PH1's fall, so it judges the value
  the converter samples and no longer loads OUT in PH2. OUT's period mean and its held value then
  differ by about 0.02 mV, and the row reads -0.135 mV at ff (schematic, `signoff sim` of
  `comp_int4`).

## OUT still settling 300 ns before a strobe at ss
- Symptom: `cal_out_settle` at ss, mismatch sample 6, read 5603 uV (at most 750) in the CI run of
  commit 486d091, while the other 23 runs read 32 to 320 uV. OUT moved by 5.6 mV within the last
  300 ns before several strobes of the bit-3 trial (326 to 344 us).
- Cause: at each PH1 edge int4's summing node was kicked 9.5 mV above VREF. OTA4's folding node FA
  rose from 0.50 to 1.64 V with its cascode cut off, so the mirror gave OUT almost no current and
  OUT drifted down by 13 mV. About 550 ns into PH1 FA came back, the cascode turned on again and
  OUT snapped back by 5.6 mV, some 300 ns before the strobe. At the strobe OUT had settled within
  0.15 mV, and no decision went the wrong way. Traced in a rerun of that sample from 335 to 339 us
  with every node saved.
- Fix: a folded cascode whose tail exceeds its sink (ota_fc4: 8 uA against 5 uA) cuts its
  cascode off in a slew and recovers late, so OTA2 to OTA4 got a PMOS clamp on each folding node
  ("No margin for drawn wiring at ss" above), and the comparator's hold takes its input gate off
  OUT in PH2. In the CI run of commit 5ce33cc sample 6 at ss read 79.3 uV, and all 24 runs at
  most 94.6 uV.

## Track-and-hold kicked the comparator's inputs
- Symptom: `comp_kickback` read 0.64 mV (at most 0.5) with the first input track-and-hold.
- Cause: minimum-size gates drove the track switches with edges of a few ns, which fed through
  the switches' overlap onto INP and INN.
- Fix: the track gates are 0.3/4 um devices with 40 fF on each gate line, so the switches move
  over tens of ns. Now 0.155 mV at tt, 0.153 at ss and 0.156 at ff.

## Latch from its own leg resolved in 191 ns at ss
- Symptom: with a 2 uA latch source on its own mirror leg, `comp_resolve` read 191 ns at ss
  against 200.
- Cause: the source charges the latch tail (about 170 fF) to about 2 V before regeneration.
- Fix: six VBP units (3 uA). Now 133 ns at ss, 101 at tt, 77 at ff.

## Steered latch source stopped comp_int4 at tt
- Symptom: `comp_int4` stopped at 174.107 us with "timestep too small".
- Cause: a switch pair steered the latch source between the tail and VSSA, and both switches were
  off during the change-over. The source's drain floated and then slammed into the tail.
- Fix: no switch in series with the source. It feeds the tail directly, and a weak device on CKB
  sinks its current and holds the tail near VSSA in reset. The run completes at every corner.

## Phase-margin decks lost their operating point with the held inputs
- Symptom: `pm` and `int1_pm` failed their operating point in dynamic gmin stepping once the
  comparator tracked OUT in PH1 only.
- Cause: in the PH2 ladder the comparator's hold capacitors had no DC path.
- Fix: both decks tie TRACK high, so OUT carries the hold capacitors in both phases, a load at
  least as heavy as the circuit's.

## Trim drift bench landed on false operating points
- Symptom: the DC ladder with a held code failed gmin and source stepping at ss away from code
  0, stopped where all five code inverters switched together (ff, sample 8), and once settled
  75 mV off (ff, sample 8, -40 C).
- Cause: a fresh operating point of the ladder with mismatch has several solutions far from
  code 0, and the inverters' joint switching is a steep step for the continuation.
- Fix: each sweep starts at code 0 and reaches its code by continuation through code 31 and back,
  moving the bits MSB first in steps of VDDA/20. The deck checks its point count and the post
  script fails when the held value lies outside the range of codes 0 to 31.

## Converter readings took VREF's kick after the CLK fall
- Symptom: `offset_after` of the `cal` deck (tt, sample 1) moved by 65 uV when only the step
  guide after DONE changed, while OUT's mean moved by 2 uV.
- Cause: the held value was read 50 ns after the hold, against VREF at the same instant. That
  lies 30 ns after the CLK fall, where the switches kick VREF through its 1 kOhm source by about
  0.5 mV, so every converter reading carried the kick, and its exact height followed the time
  steps. At tt sample 1 the reading was 1.094 mV against 0.569 mV held against VREF at the hold.
- Fix: the held value is still read 50 ns after the hold, and VREF at the hold itself
  (`held_samples` in `benches/measure.py`, with a test where VREF steps by 0.5 mV right after
  each hold). `offset_before` and `cal_ramp_offset` read the same way.

## A 20 ns step limit stopped two calibration runs
- Symptom: with the `cal` deck's step limit raised from 10 to 20 ns, nine runs outside CI
  completed, but in CI's 24 ss sample 8 stopped at 43.73 us in the supply ramp and ff sample 5
  at 880.17 us, 174 ns after a CLK fall ("timestep too small", commit 70b7bc2).
- Cause: not traced. The two stops lie at the two sites where earlier traces found the kit's
  PSP103 Newton iterate running away (the bias turning on in the ramp, the latch regenerating),
  so the guide's windows alone do not hold every mismatch draw there once steps may grow to
  20 ns.
- Fix: `cal` and `cal_ramp` keep the 10 ns limit; only `comp_int4`, which has no mismatch run
  and completed with 20 ns in CI, takes it (doc/attempts/whole_ip_transient.md, attempt 16).

## CI did not finish within its 7200 s
- Symptom: CI on a clean clone of commit bfa47c7, a text change, did not finish within 7200 s;
  the same commit took 155 minutes on this machine, where commit a70824c had taken 96.
- Cause: the machine ran the same simulations with 1.6 times the CPU time, and `cal_ramp`, a
  project row's 1.77 ms run, started only after the last locked run and ended 12 minutes after
  the others.
- Fix: `response` runs `cal_ramp`'s sequence before its tone and gives its rows, so the longest
  run starts first and one whole-IP run goes (doc/attempts/whole_ip_transient.md, attempt 17).
  The 24 `cal` runs remain about two thirds of the work; listed, `whole_ip_speed`. CI of commit
  5d066ef took 170 minutes on this machine, whose `cal` runs were 1.4 times slower again.

## CI past its 7200 s with every whole-IP run at half speed
- Symptom: CI of commit dffea35 (text on 5d066ef) did not finish within 7200 s; on this machine
  commit 995af54, with the same benches, took 155 minutes (9277 s) with nothing else running.
- Cause: the machine, on which CI runs too, takes 1.7 to 1.9 times as long for the same decks as
  in commit a70824c's run (a `cal` run 1841 to 2180 s against 1166 CPU s; 2.56 ms a Newton
  iteration in the load against 1.05 ms). At that speed the locked rows' runs alone would need
  about 122 minutes with the build and the fault runs.
- Fix: none that keeps every row and its accuracy. R7's 10 us ramp stopped three of 24 `cal`
  runs in the bias turn-on (doc/attempts/whole_ip_transient.md, attempt 18); listed,
  `whole_ip_speed`.
