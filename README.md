# micro-sieve

micro-sieve is a fourth-order Butterworth switched-capacitor low-pass filter IP on IHP SG13G2,
built from sg13_hv MOS at 3.3 V. It is the anti-alias channel ahead of a microcontroller's 12-bit
converter: a 10 kHz corner from a 500 kHz clock, under 40 uA, 1 Vpp around a mid-rail reference
from outside, and an offset calibration after every enable.

```
            +------------------------------ sieve_core (VDDA) ------------------------------+
 IN --10k-->| inmux -> int1 -> int2 -> int3 -> int4 --+--> OUT --1k--> 5 pF converter sample |
 VREF -1k-->|   ^ CAL   ^ ^<-----'  ^<-----'  ^<----'  +--> comp (PH1 strobe) --> CMP        |
            |   |       | trim_dac (5 b + half step)                                        |
            | bias_cgm -+--> VBP VBPC VBNC VBN IREF BIASOK      clkgen --> PH1 PH1D PH2 PH2D |
            +--------------------------------------------------------------------------------+
               ls_up: CLK, TRIM[4:0], CAL, INT_RESET          ls_dn: BIASOK, CMP
            +------------------------- sar_cal (VDDD, SystemVerilog) ------------------------+
 CLK, EN -->| sync, reset, integrator reset, settle, 5 bits, half step, DONE                 |--> DONE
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
| OUT | out | VREF +-0.5 V | filter output, loaded by the converter |
| CLK | in | VDDD | 500 kHz, 50% duty |
| EN | in | VDDD | low holds the logic in reset with the trim at mid code; a rising edge starts calibration |
| DONE | out | VDDD | high once the trim code is final, until EN falls |

The trim step follows the input pair's gm, so it moves by -22% at -40 C and +20% at 85 C (the
`trim` bench's step at OUT: 1.13 mV at ss, -40 C, 1.48 at tt, 1.82 at ff, 85 C), about 0.33% a
kelvin. A code found at one temperature is not recalibrated when the die warms or cools: the
correction the code applies drifts by 0.33% of itself a kelvin, up to 80 uV/K at the ends of the
+-24 mV range. Toggle EN after a temperature change of 15 K, so that this drift stays under
1.2 mV beside a residual of at most 2.5 mV (an estimate from the step's measured temperature
coefficient; no calibrated part was simulated through a temperature sweep, and the drift of the
OTAs' own offsets is not included).

## Results

Figures from the `signoff run` of `.ci/run` on a clean clone of commit 5dd8918, 90 minutes on
8 cores (5409 s). That run ended SIGNOFF FAIL on two benches that no pending row covered: `pm`
at ss did not finish inside its 30 minutes with the extracted int1 (it now has 60, not yet
run to its end), and `trim`
at ss found no operating point (mended since: the comparator in the bench is enabled by CAL, as
in `sieve_core`). The trim figures below come from `signoff sim ... trim --corner tt,ss,ff` and
the crossing corners after that repair, and `.ci/run` has not been run again since. int1's own
configuration ended SIGNOFF PASS. The whole-IP rows simulate the extracted int1 with every other
block from its schematic. `signoff/pending` gives the reason for every open row.

![OUT during the supply ramp, the calibration and a 10 kHz tone at tt](doc/response_tt.png)

| Row | Limit | Figure (worst corner) | View | Status |
|---|---|---|---|---|
| main_tt | +-0.5 dB | +0.212 dB at tt, after calibration (DONE 925 us) | whole IP, extracted int1 | met |
| main_all | +-0.5 dB | -0.344 dB at ss (+0.216 at tt, +0.120 at ff) | whole IP, extracted int1, calibration idle | met |
| gain_5k | +-0.5 dB | -0.026 dB at ff | as main_all | met |
| atten_40k | at least 40 dB | 45.53 dB at ss | as main_all | met |
| idd | at most 40 uA | 35.6 uA at tt | whole IP | met |
| noise, model_gain | 120 uVrms, +-0.2 dB | 62.47 uVrms and +0.037 dB at ff | model | met |
| offset_after, cal_done and the cal rows | 4 mV, 1000 us | not measured in CI (24 runs of 31 to 50 CPU minutes); outside CI two samples a corner gave at most 0.82 mV (tt), DONE 805 us, 0 wrong decisions | whole IP, extracted int1 | open |
| cal_ramp_offset, cal_ramp_done | 4 mV, 1000 us | 0.24 mV, 806 us after BIASOK, at tt | whole IP, extracted int1, 1 ms supply ramp | met |
| pm_int1 to pm_int4 | at least 55 deg | 62.7, 81.5, 76.0, 77.1 deg at ff (64.7 for int1 at tt); ss not finished in CI | double injection; int1 extracted | open at ss |
| pm_int1 of signoff/int1.toml | at least 55 deg | met (SIGNOFF PASS) | extracted int1 | met |
| comp_offset | sigma at most 0.8 mV | 0.57 to 0.62 mV over 30 samples | schematic | met |
| comp_int4_trip | +-0.5 mV | -1.30 mV at ff (held OUT); +0.47 mV against OUT's mean (comp_int4_trip_period) | schematic | missed at ff (listed) |
| ota_current | at most 5 uA | 6.66 uA at tt | schematic | missed (listed) |
| trim_out_up, trim_out_down, trim_out_step | +17.6, -16.5 mV, 1.1 to 1.9 mV | +18.24, -16.86, 1.13 mV at ss; +18.82, -17.23, 1.163 at ff_cold | schematic | met |
| logic_bench, logic_reset | 0 | 0, 0 | logic (Icarus), with +-3 mV comparator offsets | met |

The model's estimate at ff splits into the capacitors' share and the OTAs' share as printed by
the model bench (`noise_caps_uvrms`, `noise_otas_uvrms`). It is an estimate: ngspice has no
periodic noise analysis, and the devices are silent in transient.

## Simulating the whole IP

The kit's PSP103 has no Newton limiting, and ngspice 45 restarts it from a diverged iterate after
a rejected step, so a whole-IP transient stops for good wherever one step crosses a fast
switching edge. The circuits are built so that no node is left floating and every regeneration
is current-limited and loaded, the clock phases have 10 to 30 ns edges, and the whole-IP decks
start from a 100 us supply ramp. The decks also carry a time-step guide
(`benches/time_steps.inc`, typed out by `tools/stepgen.py`): breakpoints every 10 ns for 300 ns
after each CLK fall, where the comparator regenerates, and for 150 ns after each CLK rise. The
comparator's decisions need these short steps too. With the 10 ns step limit alone its trip point
moved by about 1.5 mV. `doc/attempts/whole_ip_transient.md` records the attempts.

CPU time on one thread (R10): the whole IP costs about 17 CPU minutes per simulated ms at tt and
30 to 34 at ss with the machine otherwise idle, against an aim of 8 (listed, `whole_ip_speed`).
A longer step limit between the guide windows stopped every run (attempt 9), a sparser guide
stopped at ff (attempt 10), and looser Newton tolerances gained at most 5% (attempt 11). With six
to eight runs at once, as in CI, `response` (1.3 ms) took 39 minutes at tt, `filter` (1.35 ms)
64 minutes at ss and `cal_ramp` (1.85 ms) 50 minutes at tt (`signoff sim ... --corner`, this
commit's circuits). A `cal` run (1.25 ms) takes about 31 CPU minutes at tt and ff and 50 at ss
loaded, so its 24 mismatch runs do not fit CI and the bench stops each run after 1 minute
(listed). `comp_int4` takes about 20 minutes a corner, `pm` more than 30 at ss with the machine loaded (the extracted int1 broken at three trim codes), `comp_offset` about 10 for
30 samples, and `ota`, `trim`, `clock`, `shifter`, `comp` and `startup` a few minutes or less.

The whole-IP transients stay fragile: a change to any cell moves every time step, and a run
that completed before can stop elsewhere with "timestep too small". During this work `filter`
stopped at tt at 715 us, where OTA4's folding node came back from a slew (with the schematic
int1 and the first-cut comparator), and `model_gain` stopped at tt at 535 us (with a comparator
tail pull-down and a DAC unit of 1/30, both taken out again).

## Layout

int1 is drawn by `layout/int1.tcl`, a Magic script that places the kit's devices and wires them:
OTA1 with its input pair interdigitated A B B A in two-finger units with dummies at both ends,
the eleven transmission gates, and the 28 capacitor units in a common-centroid array inside a
ring of dummies. The script reads every size from `cells/` and `spice/int1.spice`. The drawn
block takes 71958 um2, most of it the capacitor array.

![int1 as drawn](doc/int1_layout.png)

`signoff/int1.toml` judges int1 alone: DRC in the kit's deck, LVS against int1 without its
estimated wire loads (`tools/intgen.py --drawn`), and its loop's phase margin from the extracted
netlist by double injection (`tools/int1_pm.py`). Every whole-IP bench of
`signoff/micro_sieve.toml` simulates the extracted int1. int2 to int4 still carry the first
cut's wire-load estimates (VG 10 fF, OUT 30 fF), far below int1's drawn wiring (about 190 fF
from VG to the substrate and nearby nets, 70 fF from VG to the shared top plate). With int1's
figures on int2 to int4, `filter` at ss read main_all at -0.5004 dB against -0.344 dB with the
estimates, so the filter has no margin at ss for wiring like int1's; this is listed
(`wire_load_estimates`, `doc/failures.md`).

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
| `make main` | builds every netlist and the co-simulation model, runs the whole filter at tt (supply ramp, enable, calibration, then a 10 kHz tone), prints its figures and writes `build/main_tt.png` |
| `make test` | the Python tests of the model and the measurements, then `signoff run` whole on `signoff/micro_sieve.toml` and on int1's layout configuration `signoff/int1.toml` (DRC, LVS, extraction, phase margin and the planted layout fault) |

`make budget` reruns the noise pre-analysis, `make layout` draws int1, and `make crossings` runs
the block benches at the crossings and writes `doc/crossings.md`. `bash tb/logic.sh` runs the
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
| `layout/` | `int1.tcl`, the Magic script that draws int1 |
| `doc/` | design review, design failures, attempts, crossings, noise budget, plots |

`cells/trim_dac.cir` is typed out by `tools/dacgen.py`, `benches/time_steps.inc` by
`tools/stepgen.py`, and `doc/crossings.md` by `tools/crossings.py`.
