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

The trim step follows the input pair's gm, so it moves by -22% at -40 C and +20% at 85 C. A code
found at one temperature is not recalibrated when the die warms or cools, and the temperature
change after which EN must be toggled is not yet stated (listed in `signoff/pending`).

## Results

All figures are from schematic runs (no block is drawn yet) in the CI run of `signoff run`,
except where the view says model. The whole-IP transient does not yet complete with calibration
running, so the rows on it are not measured; `signoff/pending` gives each reason.

| Row | Limit | Figure (worst corner) | View | Status |
|---|---|---|---|---|
| main_tt, main_all, gain_5k, atten_40k, idd | see the limits file | not measured | schematic, whole IP | open |
| offset_after, cal_done | 4 mV, 1000 us | not measured | schematic, whole IP | open |
| noise | at most 120 uVrms | 62.96 uVrms at ff (46.7 at tt) | model from `.noise`/`.ac` of the OTAs at each corner | met |
| noise_stretch | at most 80 uVrms | 62.96 uVrms at ff | model | met |
| model_gain | +-0.2 dB | -0.089 dB at ss | model against the whole IP with EN low | met |
| pm_int1 to pm_int4 | at least 55 deg | 79.9, 89.5, 86.9, 90.7 deg | schematic, both phases | met |
| bias_startup | at most 100 us | 0 us (10 us and 1 ms ramps) | schematic | met |
| logic_bench, logic_reset | 0 | 0, 0 | logic (Icarus) | met |
| flow_route, flow_setup, flow_hold | | no flow yet | | open |
| ota_gain, ota4_gain | at least 70 dB | 85.9, 85.6 dB at ff | schematic | met |
| ota_thermal_noise, ota_flicker_noise | 40, 1000 nV/rtHz | 36.2, 985.5 at ff | schematic | met |
| switch_ron | at most 20 kOhm | 9.7 kOhm at ss | schematic | met |
| clock_nonoverlap, clock_early_late | 10, 5 ns | 18.6, 16.1 ns at ss | schematic | met |
| shifter rows, with the two supply crossings | at most 100 ns | 5.1 ns at ss | schematic | met |
| comp_trip, comp_kickback, comp_resolve | +-0.5 mV, 0.5 mV, 200 ns | 0.05 / -0.15 / 0.05 mV, 0.40 mV, 4.4 ns | schematic | met |

The model's estimate at ff splits into the capacitors' share and the OTAs' share as printed by
the model bench (`noise_caps_uvrms`, `noise_otas_uvrms`). It is an estimate: ngspice has no
periodic noise analysis, and the devices are silent in transient.

CPU time on one thread at tt (R10): `pm` 2 minutes, `ota`, `trim`, `clock`, `shifter`, `comp` and
`startup` under a minute each, `logic` 6 s, `model` about 15 minutes (0.6 ms of the whole IP). The
first whole netlist (359 MOS) costs about 20 to 25 CPU minutes per simulated ms with a 10 ns step
limit, against the plan's 6.5 (`doc/attempts/whole_ip_transient.md`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines; only a last
line of SIGNOFF PASS is signed off. `signoff run signoff/micro_sieve.toml` runs every bench at
tt, ss and ff and judges each row of the specification's locked limits
(`signoff/micro_sieve.limits.toml`) and the project's own block rows. Every row that is not met
and every part not built yet stands in `signoff/pending` with its reason, and the run then ends
SIGNOFF OPEN.

## Set-up and use

On a fresh machine of the project's kind (ngspice 45, xschem, Icarus, the IHP kit under
`$PDK_ROOT`, Python 3 with pip), two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | builds every netlist and the co-simulation model, runs the whole filter at tt (supply ramp, enable, calibration, then 10, 5 and 40 kHz tones) and writes `build/main_tt.png`; at present the transient stops before the tones (see `signoff/pending`), so no plot is written yet |
| `make test` | the Python tests of the model and the measurements, then `signoff run` whole |

`make budget` reruns the noise pre-analysis. `bash tb/logic.sh` runs the logic bench alone, and
`signoff sim signoff/micro_sieve.toml BENCH --corner tt` one bench at one corner.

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
| `doc/` | design review, design failures, noise budget |

`cells/trim_dac.cir` is typed out by `tools/dacgen.py`.
