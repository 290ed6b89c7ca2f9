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

## Attempt 5: a numerically tame comparator (clamp, current-limited tail, ratioed latch)
- The latch tail is held at VSSA in reset and fed by a VBP-mirrored source, the set-reset latch is
  ratioed (no series stack node), and the strobe was delayed by about 0.4 us into PH1 by a
  current-starved stage. The trim DAC became one kit device per binary weight (34 MOS, from 57).
- Calibration deck, 10 us ramp, trap, 10 ns limit, sample 1: stopped at 95.4 us (tt), 71.6 us
  (ss) and 57.3 us (ff), each at a strobe. The tail source's drain node dumped its charge into the
  latch in one step, and the delay's output inverter switched CK in one step.

## Attempt 6: slow clock edges, 20 to 40 fF on the latch, 100 us supply ramp
- Clock phases with 10 to 30 ns edges and 44 ns non-overlap, the tail switch above a 3 uA source,
  MIM loads on every regenerative node.
- With the 10 us ramp, ss stopped at 7.7 us (bias turn-on). With a 100 us ramp the runs passed
  the ramp but stopped at 144.0 us (tt, 20 ns after a CLK edge) and 155.4 us (ff, at a strobe).
- Tighter charge tolerance (chgtol 1e-15) let two runs reach 0.3 ms, but three of six further
  samples stopped between 153 and 191 us, and `comp` with 10 ns steps then gave trip points
  1.5 mV off. Gear stopped at 135.6 us (tt).

## Attempt 7: breakpoints in the windows where the circuit switches
- A repeating PWL source (`benches/time_steps.inc`) puts a breakpoint every 5 ns in windows after
  the CLK edges and over the delayed strobe (650 ns). Samples at tt and ff reached 0.4 ms without
  a stop, and `comp` under the same stepping gave the fine-step trip points (+0.05 to +0.08 mV),
  but the runs took about 500 time points per us (3.3 CPU s per simulated us).

## Attempt 8: the comparator evaluates while PH1 is low, guide after the CLK edges only
- The regeneration now starts a few ns after the CLK fall, so one 300 ns window after the fall and
  a 150 ns window after the rise cover every switching event.
- With 5 ns spacing, samples 1 and 2 at tt and ff reached 0.4 ms without a stop (about 300 time
  points per us, 1.9 CPU s per simulated us). `comp` gives the same trip points with 5 or 10 ns
  spacing (+0.050 mV at tt, ss and ff) and -1.35 to -1.65 mV with the 10 ns limit alone.
- The committed guide uses 10 ns spacing (`tools/stepgen.py`). With it, samples 1 and 2 at tt and
  ff and sample 1 at ss reached 0.4 ms of the calibration deck without a stop, at about 1.0 to
  1.1 CPU s per simulated us at tt and 1.75 to 2.1 at ss. In `signoff run`, `response` at tt and
  `filter` at tt, ss and ff complete; `cal` is cut by its 3-minute limit (listed).

## Attempt 9: a longer step limit between the guide windows
- The 10 ns limit forces about 100 of the 210 time points per us, so the limit was raised and
  breakpoints every 10 ns were added through the supply ramp (first 120 us). Deck: the `filter`
  harness with the 10 kHz tone alone, schematic, tt, sample 1.
- 50 ns without the ramp breakpoints stopped in the ramp (38.6 us) and 100 ns stopped at
  125.8 us. With the ramp breakpoints, 20, 30 and 50 ns stopped at 173.4, 161.9 and 151.4 us,
  each in the half period after a CLK rise, outside the guide windows, and ran no faster than
  the 10 ns limit up to the stop.
- The decks keep the 10 ns limit. The whole IP costs about 17 CPU minutes per simulated ms at tt
  and 30 to 34 at ss (one thread, with other runs on the machine), against an aim of 8.

## Attempt 10: guide breakpoints every 20 ns
- The guide's windows cost about 260 of the 425 time points a clock period (a histogram of the
  time points of a 200 us calibration deck at tt, sample 1): after each breakpoint ngspice cuts
  the next step to a tenth of the interval. With breakpoints every 20 ns in the same windows the
  200 us deck took 34113 time points against 41886, 277 s against 347 s at tt and 415 s against
  486 s at ss (eight runs at once on the 8 cores).
- The full 1.25 ms calibration deck with this guide completed at tt and ss (sample 1: offset_after
  0.465 and 0.062 mV against 0.462 and 0.059 mV with the committed guide), but stopped at ff
  (sample 1) at 910.07 us, 72 ns after a CLK fall, where the comparator regenerates. The decks
  keep 10 ns spacing.
- With the committed guide the same deck (circuit of commit 4c5223c) completed at tt (samples 1
  to 3), ss and ff (sample 1 each) in 39 to 63 minutes each, eight runs at once: about 31 CPU
  minutes a simulated ms at tt and ff and 50 at ss on the loaded machine.

## Attempt 11: looser Newton tolerances
- abstol 1e-10 and vntol 10 uV (from 1 pA and 1 uV) on the same 200 us deck: 110k Newton
  iterations against 115k and 5% less time at tt, no gain at ss. Not taken.

## Attempt 12: KLU, guides by kind of deck, merged int1, the search at 64 cycles a bit
- `.option klu` in `benches/whole_ip.inc`. The `.noise` decks of the model bench never include
  it.
- The guide every 20 ns after the clock edges, with the 10 ns window of 300 ns after each CLK
  fall only in the decks where the comparator strobes (`tools/stepgen.py`).
- int1 from the project's own extraction with parallel fingers merged: 35 PSP103 devices against
  146 (`doc/int1_extraction.md`).
- The search at 64 cycles a bit after 16 cycles of settling, 352 cycles in all, so DONE comes
  709 us after EN. The `cal` deck steps IN right after the residual window and ends at 1.12 ms
  (1.25 ms before), `response` ends at 1.2 ms and `cal_ramp` at 1.62 ms.
- The co-simulation at 1 ns resolution, so that ngspice's backups of a few ps after a rejected
  step no longer print "time reversal", which voided the ff runs.
- `signoff sim ... cal --corner tt,ss,ff --samples 2` (seeds 1 and 2) and the same with
  `--seed 7` (samples 70001 and 70002): all twelve runs complete, 0 wrong decisions, at most
  1.15 mV after trim. The first six took 5532 CPU s with five to eight runs on the 8 cores, 922
  CPU s a run or 13.7 CPU minutes per simulated ms; at ff with eight to nine runs at once, 18.
- Each change alone, on the first 300 us of the `cal` deck (sample 1, ramp, reset and the first
  search decisions), eight variants at once with four more runs on the 8 cores, CPU s:

  | Variant | tt | ss | Newton iterations at tt |
  |---|---|---|---|
  | Sparse, the old guide (10 ns for 300 ns after the fall and 150 ns after the rise), 146-device int1 | 529 | 894 | 181508 |
  | KLU | 453 | 460 | 181410 |
  | KLU, the strobe guide (20 ns after the rise) | 441 | 435 | 174796 |
  | KLU, the strobe guide, merged int1 | 314 | 313 | 174215 |

  KLU gave 1.17 times at tt and 1.94 at ss, the guide 1.03 and 1.06 (3.6% fewer iterations),
  the merged int1 1.40 and 1.39; all three 1.69 times at tt and 2.86 at ss.
- Reltol 1e-4 on one ss sample (seed 1), against the same deck at 1e-3: offset_after 0.3945
  against 0.3792 mV, offset_before 0.5211 against 0.5179 mV, every decision's OUT - VREF within
  4 uV, the hand-back error 0.0129 against 0.0132. `filter` at ss: -0.3474 against -0.3444 dB at
  10 kHz, -0.0029 against -0.0020 dB at 5 kHz, 45.534 against 45.533 dB at 40 kHz. KLU at 1e-3
  therefore stays within 0.02 mV and 0.003 dB of the tighter run.
- `comp_int4` at ff, whose trip figures are a fraction of a mV: +0.529 mV against OUT's period
  mean with KLU and the strobe guide, +0.524 at reltol 1e-4 with KLU, +0.525 at reltol 1e-4 with
  Sparse, +0.539 with 5 ns breakpoints through both windows. The +0.470 mV of the earlier CI run
  (Sparse, reltol 1e-3, 10 ns in both windows) was 0.055 mV off; the row misses at ff.

## Attempts 13 to 15: the filtering decks at the crossing corners
The `filter` deck (10, 5 and 40 kHz at 1 Vpp, calibration idle) at the five crossing corners of
`signoff/crossings.toml`, with the changes of attempt 12.
- Attempt 13, the guide every 20 ns for 160 ns after each CLK edge: ff_hot_low, ss_hot and
  ff_slow_passives completed. ff_cold stopped at 294.20 us, 204 ns after a CLK fall, and
  ss_fast_passives at 893.39 us, 386 ns after a CLK rise ("timestep too small, cause
  unrecorded"). Every node of the ff_cold run up to the stop shows the trace: PH2D rose about
  85 ns after the fall, OTA3 slewed, its folding node FA rose from 0.59 to 1.47 V while its
  cascode was cut off, and fell back by 0.87 V within 66 ns. The stop came as the cascode turned
  on again, with the mirror node XA moving 50 mV in the last 10 ns step.
- Attempt 14, windows of 300 ns after each edge: ff_hot_low and ss_hot completed; ff_cold
  stopped at 379.32 us, 315 ns after a CLK rise, just past the window.
- Attempt 15, a breakpoint every 20 ns through the whole period: all five corners complete.
  main_all reads +0.131 dB at ff_cold, +0.156 at ss_fast_passives, +0.128 at ff_hot_low, +0.068
  at ss_hot and +0.254 at ff_slow_passives; gain_5k -0.023 to -0.044 dB, atten_40k 45.61 to
  46.12 dB. This is the guide of the decks with a tone (`benches/time_steps_tone.inc`);
  `response` has the strobe window as well (`benches/time_steps_both.inc`). It costs 1590 CPU s
  a `filter` run at the crossing corners, against 1170 with the 300 ns windows (two to nine runs
  at once). The `cal` decks keep the strobe guide, since IN sits at VREF and the OTAs barely slew
  there.

## Attempt 16: the strobe window only while the comparator strobes, 20 ns steps in the calibration decks
- The `cal` deck's strobe guide split in two (`tools/stepgen.py`): a quiet guide, every 20 ns
  for 160 ns after each CLK edge, for the whole run, and the 10 ns window of 300 ns after each
  CLK fall from pulse sources that stop after a stated number of periods (ngspice's eighth
  PULSE parameter). Together they place the same breakpoints as the strobe guide (the same time
  points over the first 6 us at tt), and the window ends 13 us after DONE. The hand-back is read
  160 to 180 us after IN's step (the ideal response is then within 0.6% of its final value, as
  at 200 to 220 us), so the deck ends at 1.225 ms in place of 1.265.
- The full deck, eight runs at once on the 8 cores, CPU s (accepted time points):

  | Variant | tt, sample 1 | ss, sample 1 | ff, sample 8 |
  |---|---|---|---|
  | As landed (strobe guide throughout, 1.265 ms) | 1231 (263423) | not run | not run |
  | Window to 970 us, quiet guide after, 1.225 ms | 1166 (245331) | 1192 (250769) | 1175 (243504) |
  | The same, window also off through the supply ramp (from 118 us) | 1147 (240735) | not run | not run |
  | Window to 970 us, 20 ns step limit | 1022 (200373) | 1053 (205980) | 1029 (199079) |

  All completed. The 20 ns limit cuts the time points a period in the search from 422 to 351 and
  after DONE from 336 to 255. Against the 10 ns limit the converter readings moved by at most
  0.7 uV, OUT's mean by 0.9 uV, the fitted trip point by 0.4 uV and the hand-back error by
  0.00007 (the three corners).
- The 20 ns limit at tt samples 4 and 5, ss samples 4 and 6 and ff samples 1 and 4 (eight runs
  at once): all completed in 1059 to 1081 CPU s, with 0 wrong decisions, 0 decision errors and
  the figures of the CI run of commit 5ce33cc for OUT's mean after trim and OUT's settling
  (ss sample 4: 94.55 against 94.6 uV; ss sample 6: 79.37 against 79.3 uV).
- A 40 ns limit (window to 970 us) stopped the `cal` deck at tt, sample 1, in the supply ramp
  at 38.39 us ("timestep too small"); the runs at ss and ff were then stopped.
- `cal_ramp` (tt, 1 ms ramp) with the 20 ns limit, with the window through the whole run and with
  the window from 800 us (BIASOK rose at 825 us): both completed, in 1413 and 1279 CPU s. With
  the window from 800 us: BIASOK at 825.3 us, DONE 837.7 us after it, 0.678 mV held after trim
  (OUT's mean 0.684, against 0.680 in CI).
- `comp_int4` with the 20 ns limit (strobe guide, 20 us ramp): 324, 337 and 326 CPU s at tt, ss
  and ff; trip points -0.0600, -0.0269 and -0.1168 mV against -0.060, -0.026 and -0.120 in CI,
  against the period mean -0.0871, -0.0558 and -0.1332 against -0.087, -0.055 and -0.136.
- CPU time on one thread, the `cal` deck with the 20 ns limit (1.225 ms), sample 1, two runs on
  the 8 cores and nothing else: 1061 CPU s at tt and 1109 at ss, 14.4 and 15.1 CPU minutes per
  simulated ms. Eight runs at once gave 1022 and 1053, so the runs hardly slow each other.
- `.ci/run` on a clean clone of commit 70b7bc2 (`cal` and `cal_ramp` at 20 ns, `cal` with EN
  10 us after the ramp and ending at 1.215 ms): 88 minutes (5266 s), but two of the 24 `cal`
  runs stopped with "timestep too small": ss sample 8 at 43.73 us, in the supply ramp, and ff
  sample 5 at 880.17 us, 174 ns after a CLK fall, inside the window where the latch regenerates.
  The other 22 ran in 1040 to 1150 s each. `cal_ramp` and `comp_int4` completed.
- Taken: `comp_int4` steps at up to 20 ns, since its runs have no mismatch and completed in CI
  with the same figures. `cal` and `cal_ramp` keep the 10 ns limit, the strobe window runs from
  the start to 13 us after DONE in `cal` and 17 us in `cal_ramp`, and the quiet guide follows; up
  to the window's end they place the breakpoints of the strobe guide. `cal` keeps EN 20 us after
  the ramp, reads the hand-back 160 to 180 us after the step and ends at 1.225 ms. `response`
  adds the window to the tone guide until 970 us.

## Attempt 17: CI's 7200 s on a slower machine
- `.ci/run` on a clean clone of commit bfa47c7 (text changes only) did not finish within CI's
  7200 s, and took 155 minutes (9150 s in `spec`) on this machine, with 1170 CPU minutes of user
  time against about 720 for commit 17c4cdf. The `cal` runs took 1701 to 2198 s each. The
  machine's speed moved from run to run: the first 60 us of the `cal` deck (tt, sample 1, alone)
  took 58 s and then 79 s, and the load per Newton iteration of the whole IP (347 PSP103
  devices) ran from 1.85 to 2.6 ms, against 1.05 ms for 326 devices in commit 486d091's measure.
- In that run `cal_ramp` (1.77 ms, project rows only) started 6577 s in, after the last locked
  run, and ended last at 9146 s, 12 minutes after the last `cal` run.
- Variants of the `cal` deck, sample 1, compared on iterations and accepted time points, which
  are deterministic (wall times moved with the machine):

  | Variant (first 300 or 460 us) | Iterations at tt | Against the deck as is | OUT at the strobes |
  |---|---|---|---|
  | As is, 460 us | 283008 | | |
  | Window breakpoints only 10 to 120 ns after the CLK fall | 265620 | -6% (ss -7%, ff -7%) | within 0.02 mV, the same decisions |
  | chgtol 1e-13 | 246300 | -13% (ss -15%) | 0.12 mV off at ss |
  | No guide at all, 10 ns limit | 224953 | -20% (ss -18%) | 0.04 mV off at tt |
  | itl4 6 or 20 | 283008 | none | |
  | As is, 300 us | 177734 | | |
  | 40 ns limit; a 10 MHz sine on 1 pF forces about 10 ns steps through the ramp and 300 ns after each edge | 166012 | -7%, 3% less time | not compared |

  None is taken: the window cut saves too little for the risk of a stop where the latch
  regenerates (attempt 16), and the others move OUT or gain nothing.
- Taken: `response` now runs the sequence of `cal_ramp` (EN high through a 1 ms supply ramp, the
  calibration, 20 holds 40 to 80 us after DONE) and then its 10 kHz tone from 1.78 ms, read over
  2.03 to 2.13 ms, with the tone guide from the tone's start (`benches/time_steps_tone_from.inc`)
  and the converter holding every period. `cal_ramp_offset` and `cal_ramp_done` read its figures,
  so one 2.13 ms run replaces runs of 1.31 and 1.77 ms and starts with the locked rows' benches.
  The `cal` and `response` time-outs rise to 75 and 120 minutes.
- `.ci/run` on a clean clone of commit 5d066ef, beside the shared lock: 170 minutes on this
  machine (10004 s in `spec`), SIGNOFF OPEN with the same four open rows, int1 SIGNOFF PASS.
  `response` took 3908 s and the `cal` runs 1925 to 2422 s (tt sample 1: 2422 s against 1701 s
  in bfa47c7's run and 1166 CPU s in a70824c's). Every figure but main_tt (+0.190 dB against
  +0.161) and idd (35.78 against 35.79 uA) equals that of bfa47c7's run, the cal_ramp rows'
  included. Scaled by the cal runs' ratio, the same work would take about 120 minutes at the
  machine's speed in bfa47c7's run and about 82 at a70824c's.

## Attempt 18: the machine at about half its former speed
- The first 60 us of the `cal` deck (tt, sample 1, the netlist that signoff wrote for commit
  dffea35), alone on the machine: 81.8 s; eight copies at once: 72 to 84 s each, so the runs
  still do not slow each other. 25331 Newton iterations over 11068 accepted time points; the
  matrix load took 64.9 of the 80.7 s, 2.56 ms an iteration for the 347 PSP103 devices, against
  1.05 ms for 326 devices in commit 486d091's measure. A profile of its first 15 us (`perf
  record`) puts 52% of the samples in the model's evaluation (`eval_0` of the kit's
  `psp103.osdi`), 11% in libm's pow, log and exp and 5% in the model's Jacobian load.
- Time points a clock period in the search (140 to 170 us of a 170 us run of the same deck):
  422. Of them 163 lie in the window of 300 ns after the CLK fall, 83 in the 200 ns after the
  CLK rise and about 13 at each of the converter's two edges; elsewhere the 10 ns limit sets
  the step, about 5 points in each 50 ns.
- R7's own ramp, 10 us with EN 20 us after it, would save 90 us of each 1.225 ms `cal` run
  (`signoff sim signoff/micro_sieve.toml cal --corner tt,ss,ff --samples 8`, the deck run to
  70 us): tt samples 1, 6 and 8 stopped at 7.47, 7.51 and 7.48 us ("timestep too small"), as
  the bias turned on; the other 21 reached 70 us. Not taken: the decks keep the 100 us ramp.
- `.ci/run` on a clean clone of commit 995af54, beside the shared lock and with nothing else
  running: 155 minutes (9277 s). Each run's wall time, eight at once on the 8 cores: `cal` 1841
  to 2180 s, `filter` 2907 to 3006 s, `model` 1405 to 1532 s, `response` 3637 s. `model` took 13
  minutes a corner in commit 17c4cdf's run and the `cal` runs 1166 CPU s in a70824c's, so the
  machine now runs the same decks at 1.7 to 1.9 times the time.
- What the locked rows alone would need at this speed, from the same run's wall times: the 24
  `cal` runs cut at the end of the residual window (1.04 ms, the least that the 416-cycle search
  and offset_after allow, about 87% of a run's cost), `filter`, `model`, a 1.31 ms `response`,
  `pm`, `startup` and `logic` come to about 57000 CPU s, 118 minutes of the 8 cores if they
  packed without a gap, and about 122 with the build and the fault runs, against CI's 120. The
  project's own rows and runs (the hand-back, the ramp in `response`, `comp_offset`,
  `trim_drift`, `comp_int4` and the block benches) add about 15000 CPU s. So no change that keeps
  every row and its accuracy brings CI under 120 minutes while the machine runs at this speed; at
  a70824c's speed the same work took 96 minutes.

## Where the time goes
- The `cal` deck of sample 1 at tt and at ss, two runs on the 8 cores and nothing else (decks of
  commit 486d091): 873 and 875 CPU s for 1.12 ms, 13.0 CPU minutes per simulated ms at both
  corners. 682170 and 688385 Newton iterations over 222505 and 225725 accepted time points (about
  400 a clock period, 2.9 iterations a point, 5.5% of the points rejected), and 80% of the time
  in the matrix load: 326 PSP103 devices at 1.05 ms an iteration.
- Before attempt 12 the whole IP cost about 17 CPU minutes per simulated ms at tt and 30 to 34
  at ss, with 436 devices and Sparse. KLU removed the ss penalty, and the merged int1 cut the
  load per iteration. The time points a period hardly moved (397 against about 416): the 10 ns
  step limit sets about 150 of them, and the strobe window's 10 ns breakpoints most of the rest.
