# micro-sieve

micro-sieve is a fourth-order Butterworth switched-capacitor low-pass filter IP on IHP SG13G2,
built from sg13_hv MOS at 3.3 V. It is the anti-alias channel ahead of a microcontroller's 12-bit
converter: a 10 kHz corner from a 500 kHz clock, under 40 uA, 1 Vpp around a mid-rail reference
from outside, and an offset calibration after every enable.

```
            +------------------------------ sieve_core (VDDA) ------------------------------+
 IN --10k-->| inmux -> int1 -> int2 -> int3 -> int4 --+--> OUT --1k--> 5 pF converter sample |
 VREF -1k-->|   ^ CAL   ^ ^<-----'  ^<-----'  ^<----'  +--> comp (track PH1, PH2) --> CMP    |
            |   |       | trim_dac (5 b + half step)                                        |
            | bias_cgm -+--> VBP VBPC VBNC VBN IREF BIASOK      clkgen --> PH1 PH1D PH2 PH2D |
            +--------------------------------------------------------------------------------+
               ls_up: CLK, TRIM[4:0], CAL, INT_RESET          ls_dn: BIASOK, CMP
            +------------------------- sar_cal (VDDD, SystemVerilog) ------------------------+
 CLK, EN -->| sync, reset, integrator reset, settle, 5 bits, one-code check, DONE             |--> DONE
            +--------------------------------------------------------------------------------+
```

The ladder is four LDI integrators with parasitic-insensitive branches and bottom-plate
sampling. The capacitor set comes from the noise pre-analysis in `model/` ("Pre-Analyze the
Noise Performance of Switched-Capacitor Low-Pass Filter", section II): nodes scaled by 2/3, 2/3
and 1, so the branches are 4:3:3 into 18 Cu, 3:2 into 44, 3:2 into 29 and 1:1 into 6 (119 units),
with a 16 um x 16 um cap_cmim unit (0.387 pF). `make budget` prints the choice
(`doc/noise_budget.txt`).

## Ports

| Port | Dir | Level | Description |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply and ground, also the logic's ground |
| VDDD | supply | 1.08 to 1.32 V | calibration logic supply |
| IN | in | VREF +-0.5 V | signal |
| VREF | in | VDDA/2 | mid-rail reference from outside |
| OUT | out | VREF +-0.5 V | filter output, loaded by the converter; held by int4 while CLK is high, and valid for sampling at the end of the CLK-high phase (the benches hold it 20 ns before CLK falls); 300 ns after CLK rises it is still settling from int3's kick |
| CLK | in | VDDD | 500 kHz, 50% duty |
| EN | in | VDDD | low holds the logic in reset with the trim at mid code; a rising edge starts calibration |
| DONE | out | VDDD | high once the trim code is final, until EN falls |

The converter on OUT is 5 pF behind 1 kOhm, and OUT is valid for a converter that samples it in
every CLK period. Each time the converter connects, its capacitor shares charge with OUT in
proportion to OUT's change since its last sample, and OTA4 must give that charge back within the
phase. At 50 kS/s (every tenth period) the held samples at ss are several mV wrong at 10 kHz (a
design review's run of the whole IP with extracted int1, not in CI). No lower rate is shown valid.

The calibration runs 416 clock cycles after EN and BIASOK: the integrators are emptied for 16
cycles, the ladder settles for 80, each of the five bits waits 64, and a last 64-cycle check holds
the code one step past bit 0's trial code in the direction of its decision and moves down by one
code if OUT is below VREF there. A close decision the wrong way in one of the first four trials
costs nothing; one in the last trial (bit 0) or in the check leaves the code one step off, because
the check looks only further in the direction bit 0 chose and nothing follows the check. DONE comes
837 us after EN. The comparator tracks OUT in PH1, holds it from PH1's fall and decides in PH2, so
it judges the value a converter samples; it draws 3.7 uA while CAL is high and nothing after DONE.

The trim step follows the input pair's gm, so it moves by -22% at -40 C and +21% at 85 C (1.13 mV
a step at ss, -40 C, 1.48 at tt, 1.82 at ff, 85 C). A code held across temperature therefore
drifts by about 4.7 uV/K for each code away from 16 (the `trim_drift` bench, and the whole IP
with mismatch sample 3 held from -40 to 85 C: 2.3 mV of drift, schematic with int1 extracted).
Toggle EN after a temperature change of 30 K: at the edge of the trim range a part then keeps
4 mV, and CI's parts keep it over the whole range.

## Results

The figures below come from the `signoff run` of `.ci/run` on a clean clone of commit a70824c
(96 minutes on 8 cores, 5742 s) unless the Run column names another run. That run
ended SIGNOFF OPEN, and int1's own configuration SIGNOFF PASS. The whole-IP rows simulate
int1's merged extraction with every other block from its schematic; signoff labels every row of
the models configuration "on the schematic", and the View column gives the view.
`signoff/pending` gives the reason for every open row. `offset_after` and `offset_before` are
the mean of 20 holds of the converter's sampling capacitor, each against VREF at the instant of
the hold (the mean of OUT over the same window is printed beside them). The run of `.ci/run` on
a clean clone of commit 5d066ef (170 minutes on this machine) gave every row but main_tt and idd,
whose deck changed, the same figure as the run of commit bfa47c7, whose benches are those of
a70824c; the Run column names it for those two. Until commit 70b7bc2
VREF was read 50 ns after the hold, after the CLK fall had kicked it by about 0.5 mV
(`doc/failures.md`), so those readings of earlier runs were up to 0.5 mV off in either
direction.

![OUT during the supply ramp, the calibration and a 10 kHz tone at tt](doc/response_tt.png)

| Row | Limit | Figure (worst corner) | View | Run | Status |
|---|---|---|---|---|---|
| main_tt | +-0.5 dB | +0.190 dB at tt, after the calibration with EN high through the 1 ms supply ramp (DONE 837.7 us after BIASOK) | whole IP, extracted int1, the converter holding every period | CI of 5d066ef | met |
| main_all | +-0.5 dB | +0.175 dB at tt (-0.161 at ss, +0.101 at ff) | whole IP, extracted int1, drawn-like loads on int2 to int4, calibration idle | CI | met |
| gain_5k | +-0.5 dB | -0.052 dB at tt | as main_all | CI | met |
| atten_40k | at least 40 dB | 45.23 dB at ss | as main_all | CI | met |
| idd | at most 40 uA | 35.8 uA at tt (35.78, during the tone) | whole IP | CI of 5d066ef | met |
| noise, model_gain | 120 uVrms, +-0.2 dB | 62.47 uVrms at ff, +0.064 dB at tt (ss +0.045, ff +0.060) | model; the transistor gain from the whole IP, extracted int1 | CI | met |
| offset_after | at most 4 mV (stretch 2) | 1.714 mV at ff sample 8 (mean of OUT 1.686); ss 1.022 (sample 7), tt 1.172 (sample 4, mean of OUT 1.190) | whole IP, extracted int1, 8 samples a corner | CI | met; stretch met in all 24 runs |
| offset_before | reported | 5.297 mV at ff sample 4 (ss 4.375 at sample 4, tt 4.863 at sample 4) | as offset_after | CI | reported |
| cal_done | at most 1000 us | 837 us after EN in all 24 runs | as offset_after | CI | met |
| cal_wrong_decisions | 0 | 0 in all 24 runs | as offset_after | CI | met |
| cal_decision_errors | 0 | 0 in all 24 runs; the least margin -0.119 mV (ff sample 1), -0.112 at tt (sample 5), -0.064 at ss (sample 1), against -0.3 | as offset_after | CI | met |
| cal_out_settle | at most 750 uV | 94.6 uV at ss sample 4 (tt 41.6, ff 61.8 at sample 2) | as offset_after | CI | met |
| cal_handback | +-0.05 | -0.0180 at tt sample 8, read 160 to 180 us after the step | as offset_after | CI | met |
| cal_ramp_offset, cal_ramp_done | 4 mV, 1000 us | 0.678 mV (mean of OUT 0.684), 837.7 us after BIASOK (825.3 us) at tt | whole IP, extracted int1, EN high through a 1 ms supply ramp: the first part of the `response` run | CI of 5d066ef | met |
| pm_int1 to pm_int4 | at least 55 deg | 62.7, 82.5, 78.6, 81.9 deg at ff; ss 65.1, 86.3, 82.4, 84.9 | double injection; int1 extracted | CI | met |
| pm_int1 of signoff/int1.toml | at least 55 deg | 62.68 deg at ff (tt 64.67, ss 65.07) | extracted int1 | CI of commit 99dd61b | met |
| comp_offset | sigma at most 0.8 mV | 0.486 mV at ff (0.468 to 0.486) over 30 samples | schematic | CI | met |
| comp_int4_trip | +-0.5 mV | -0.117 mV at ff (tt -0.060, ss -0.027), against OUT held before the hold | schematic | CI | met |
| comp_int4_trip_period | +-0.5 mV | -0.133 mV at ff (tt -0.087, ss -0.056), against OUT's period mean | schematic | CI | met |
| comp_kickback, comp_resolve | 0.5 mV, 200 ns | 0.156 mV at ff, 133 ns at ss | schematic | CI | met |
| vbp_ripple | at most 1 mV | 0.0108 mV at ff (tt 0.0106, ss 0.0103) | schematic | CI | met |
| trim_drift | at most 4 mV | 1.628 mV at ss sample 5 (calibrated cold, held to 85 C) | schematic, 8 samples at ss and ff | CI | met |
| ota_current | at most 5 uA | 6.66 uA at tt | schematic | CI | missed (listed) |
| trim_out_up, trim_out_down, trim_out_step | +17.6, -16.5 mV, 1.1 to 1.9 mV | +18.24, -16.86, 1.13 mV at ss | schematic | CI | met |
| logic_bench, logic_reset | 0 | 0, 0 | logic (Icarus), 64 cycles a bit and the one-code check, with +-3 mV comparator offsets and forced wrong decisions | CI | met |

The reltol checks (the same deck rerun outside sign-off with reltol 1e-4 in place of 1e-3,
`doc/attempts/whole_ip_transient.md`, attempt 12) were made on the circuit of commit 486d091:
`main_all` at ss -0.347 against -0.342 dB, `offset_after` at ss sample 1 0.395 against
0.379 mV, `comp_int4_trip_period` at ff +0.524 against +0.53 mV. They were not repeated on the
present circuit.

The model's estimate at ff splits into the capacitors' share and the OTAs' share as printed by
the model bench (`noise_caps_uvrms`, `noise_otas_uvrms`). It is an estimate: ngspice has no
periodic noise analysis, and the devices are silent in transient.

## Simulating the whole IP

The kit's PSP103 has no Newton limiting, and ngspice 45 restarts it from a diverged iterate after
a rejected step, so a whole-IP transient stops for good wherever one step crosses a fast
switching edge. The circuits are built so that no node is left floating and every regeneration
is current-limited and loaded, the clock phases have 10 to 30 ns edges, and the whole-IP decks
start from a supply ramp of 100 us (1 ms in `response`), cap the step at 10 ns and factor the
matrix with KLU. `comp_int4`, whose OUT ramps slowly, caps it at 20 ns. Each deck also carries a
time-step guide, sources whose corners are breakpoints, typed out by `tools/stepgen.py` for its
kind of deck:

| Guide | Decks | Breakpoints |
|---|---|---|
| `benches/time_steps_strobe.inc` | `comp_int4`, `vbp_ripple` | every 10 ns for 300 ns after each CLK fall, where the comparator regenerates, and every 20 ns for 160 ns after each CLK rise |
| `benches/time_steps_quiet.inc` | `cal`, `response` | every 20 ns for 160 ns after each CLK edge |
| `benches/time_steps_tone.inc` | `filter`, `model_gain` | every 20 ns through the period, for the OTAs' recovery from slew |
| `benches/time_steps_tone_from.inc` | `response` | added to the above from the tone's start: every 20 ns through the period |
| `benches/time_steps_window.inc` | `cal`, `response` | added to the above while the comparator strobes: every 10 ns for 300 ns after each CLK fall, from the start to 13 to 17 us after DONE |

The comparator's decisions need the short steps after the CLK fall: with the 10 ns step limit
alone its trip point moved by about 1.5 mV. With a tone, each OTA slews at every phase edge and a
folding node comes back from the slew 200 to 390 ns after the edge, depending on the corner, and
windows after the edges let the run stop there. `doc/attempts/whole_ip_transient.md` records the
attempts.

The drawn int1 is simulated from the project's own extraction with its fingers merged (35 PSP103
devices against 146, `doc/int1_extraction.md`), so the whole IP holds 326 kit MOS devices
against 437 before. The co-simulated logic runs at 1 ns resolution, because ngspice backs up
by some ps after a rejected step and the Icarus shim reports any backup beyond one tick as a time
reversal.

CPU time on one thread (R10), from the `cal` deck of commit a70824c (1.225 ms), sample 1, with
eight runs on the 8 cores: 1166 CPU s at tt and 1192 at ss, 15.9 and 16.2 CPU minutes per
simulated ms, against the aim of 8 at tt and 10 at ss (listed, `whole_ip_speed`). The runs hardly
slow each other: the same deck with a 20 ns step limit took 1022 and 1053 CPU s with eight runs
at once and 1061 and 1109 with two (14.4 and 15.1 CPU minutes per simulated ms), but that limit
stopped two of CI's 24 runs and was not kept. The deck takes about 420 time points a clock period
while the comparator strobes and 336 after DONE. The same measure gave 13.0 CPU minutes per
simulated ms at tt and ss for the lighter decks and circuit of commit 486d091, and 17 at tt and 30
to 34 at ss before KLU, the new guides and the merged int1.

CI's wall time on 8 cores, a clean clone each: 117 minutes for commit 5ce33cc, 107 for 99dd61b
(`cal_ramp` started earlier, int1's configuration beside the whole IP's), 100 for c23d820 and
96 for a70824c (5742 s). Commit bfa47c7, a change of text alone, did not finish within CI's
7200 s; on this machine it took 155 minutes, with 1.6 times the CPU time of commit 17c4cdf's run,
and `cal_ramp`, a project row's 1.77 ms run, started only after the last locked run and ended
12 minutes after the others. Since commit 5d066ef `response` runs that sequence before its tone
and gives its rows, so the longest run (2.13 ms, 65 minutes here) starts first and one whole-IP
run fewer is left. Its CI run took 170 minutes on this machine (10004 s in `spec`), where a `cal`
run took 1925 to 2422 s against 1166 CPU s for commit a70824c (attempt 17 in
`doc/attempts/whole_ip_transient.md`). The bench runs fill the 8 cores: signoff starts the
benches in the order of their first row, the locked rows' first, and keeps every core busy
until the last runs. The 24 `cal` runs are two thirds of the work. Since commit a70824c the
strobe window ends 13 us after DONE, the quiet guide follows, the hand-back is read 160 to 180 us
after IN's step, and the deck ends at 1.225 ms in place of 1.265, which saves about 5% of each
run; `comp_int4` steps at up to 20 ns. A 20 ns step limit in the calibration decks (commit
70b7bc2) brought CI to 88 minutes, but two of its 24 `cal` runs stopped, so it was not kept. The
bound of 90 minutes and the aim of 60 are not met (listed, `whole_ip_speed`).

CI runs on the same machine as the work, and that machine now runs the same decks at 1.7 to 1.9
times the time of commit a70824c's run: commit 995af54 (three refactors that leave every figure)
took 155 minutes (9277 s) on a clean clone with nothing else running, where a `cal` run took
1841 to 2180 s against 1166 CPU s. At that speed the locked rows' runs alone, with every `cal`
run cut at the end of its residual window, would need about 118 minutes of the 8 cores, and
about 122 with the build and the fault runs, so CI cannot finish within its 7200 s until the
machine is faster again; R7's 10 us ramp, which would have saved 90 us a `cal` run, stopped
three of 24 runs as the bias turned on (attempt 18 in `doc/attempts/whole_ip_transient.md`).

The whole-IP transients stay fragile: a change to any cell or guide moves every time step, and a
run that completed before can stop elsewhere with "timestep too small". `filter` stopped at two
crossing corners with guide windows after the edges (attempts 13 and 14) and completes at all
five with the tone guide (attempt 15), and `cal` completes at tt, ss and ff for the seeds 1 and
7 as well as in CI's eight samples. In earlier work `filter` stopped at tt at 715 us and
`model_gain` at tt at 535 us with circuits since changed.

## Layout

int1 is drawn by `layout/int1.tcl`, a Magic script that places the kit's devices and wires them:
OTA1 with its input pair interdigitated A B B A in two-finger units with dummies at both ends,
the eleven transmission gates, and the 28 capacitor units in a common-centroid array inside a
ring of dummies. The script reads every size from `cells/` and `spice/int1.spice`. The drawn
block takes 71958 um2, most of it the capacitor array.

![int1 as drawn](doc/int1_layout.png)

`signoff/int1.toml` judges int1 alone: DRC in the kit's deck, LVS against int1 without its
estimated wire loads (`tools/intgen.py --drawn`), and its loop's phase margin from the extracted
netlist by double injection (`tools/int1_pm.py`). The extracted netlist is the project's own
(`layout/int1_extract.tcl`, `tools/int1_extract.py`): Magic's capacitance extraction with the
parallel fingers merged, the shorted dummies left out and the drawn junction areas kept. Both
configurations name it as int1's `extracted`, so signoff matches it against the schematic and
holds its capacitance against Magic's (1554 fF either way), and every whole-IP bench of
`signoff/micro_sieve.toml` simulates it. The merged device takes its threshold and mobility
draws over its whole gate area, as the fingers do together, but the kit draws the size mismatch
(dw, dl) once an instance, so the merged int1 reads OTA1's offset sigma about 10% high: 0.796 mV
against 0.749 mV with a device a finger over 30 samples at tt (`make int1-merge-check`, listed
as `merged_size_mismatch`).

int2 to int4 are not drawn. They carry int1's drawn wire loads (VG 190 fF to the substrate and
nearby nets, 70 fF from VG to the shared top plate, 90 fF on each switched node, 75 fF on the
output), and their OTAs have a clamp on each folding node, without which main_all read -0.5004 dB
at ss with these loads ("No margin for drawn wiring at ss" in `doc/failures.md`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines; only a last
line of SIGNOFF PASS is signed off. `signoff run signoff/micro_sieve.toml` runs every bench at
tt, ss and ff and judges each row of the specification's locked limits
(`signoff/micro_sieve.limits.toml`) and the project's own block rows. Every row that is not met
and every part not built yet stands in `signoff/pending` with its reason, and the run then ends
SIGNOFF OPEN.

## Set-up and use

On a fresh machine of the project's kind (ngspice 45, xschem, Icarus, Magic, Netgen, KLayout,
the IHP kit under `$PDK_ROOT`, Python 3 with pip), two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | builds every netlist and the co-simulation model, runs the whole filter at tt (EN high through a 1 ms supply ramp, the calibration, then a 10 kHz tone), prints its figures and writes `build/main_tt.png` |
| `make test` | the Python tests of the model and the measurements, then `signoff run` whole on `signoff/micro_sieve.toml` and, beside it, on int1's layout configuration `signoff/int1.toml` (DRC, LVS, extraction, phase margin and the planted layout fault), whose report follows the first; the worse exit status is kept |

`make budget` reruns the noise pre-analysis, `make layout` draws and extracts int1, `make
int1-merge-check` compares the merged extraction with signoff's own over 30 mismatch samples, and
`make crossings` runs the block benches at the crossings and writes `doc/crossings.md`. `bash tb/logic.sh` runs the
logic bench alone, and `signoff sim signoff/micro_sieve.toml BENCH --corner tt` one bench at one
corner.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as SPICE sources of kit devices, each size with its reason |
| `xschem/` | the leaf cells as xschem schematics and symbols, typed out from `cells/` by `tools/schgen.py` |
| `spice/` | the levels above: `int1` to `int4` (typed out by `tools/intgen.py` from the model's capacitor set), `sieve_core`, `sieve`, and the logic's co-simulation wrapper |
| `rtl/` | `sar_cal.sv` and its co-simulation wrapper |
| `tb/` | the logic's self-checking Icarus bench |
| `benches/` | ngspice decks, the model bench and the waveform measurements |
| `model/` | the ladder's z-domain model and the noise pre-analysis |
| `tests/` | Python tests; `tests/faults/` holds the planted faults |
| `layout/` | `int1.tcl`, the Magic script that draws int1, and `int1_extract.tcl`, which extracts it |
| `doc/` | design review, design failures, attempts, crossings, noise budget, plots |

`cells/trim_dac.cir` is typed out by `tools/dacgen.py`, the `benches/time_steps_*.inc` guides
by `tools/stepgen.py`, and `doc/crossings.md` by `tools/crossings.py`.
