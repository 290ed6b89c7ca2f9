# OTA1 to OTA3: slew rate against the 5 uA block budget

The plan gives each of OTA1 to OTA3 at most 5 uA at tt (row `ota_current`). With that budget the
whole IP missed `main_all` at ss. Each attempt below is a schematic run of the `filter` harness
with the 10 kHz tone alone (0.55 ms, window 0.349 to 0.549 ms, the same window as `filter`), at
ss unless named. "Residual" is the largest |VG - VREF| at the end of the integrating phase.

## Attempt 1: 4 uA tail, 2.5 uA folding sinks (5 uA a OTA, the first cut)
- -2.457 dB at 10 kHz. Residual 60 mV on int1 and 54 mV on int2.
- At the start of PH2, int3's sampling capacitor pulls X2 about 160 mV towards VREF and VG2
  follows through the 44-unit integrating capacitor, so OTA2 starts each phase fully steered.
  A folded cascode slews at its sink current (min of sink and tail), and at ss, -40 C the bias
  gives 0.76 of its typical current, so X2 moved at under 0.2 V/us and was still slewing at the
  end of the phase.

## Attempt 2: 5 uA tail, 3.25 uA sinks (6.5 uA a OTA)
- -0.350 dB. Residual 12 mV on int1, 23 mV on int2. Supply 26.7 uA at ss (23.2 before).

## Attempt 3: 5.5 uA tail, 3.5 uA sinks (7 uA) and 6 uA tail, 3.75 uA sinks (7.5 uA)
- -0.313 dB and -0.278 dB. The 7.5 uA OTA gives +0.172 dB at tt, +0.143 dB at ff and 38.4 uA
  at tt with EN low, 1.6 uA from the 40 uA limit.

## Result
- The folded cascode draws twice its sink current, so a 5 uA OTA slews at 2.5 uA at most, and
  the 10 kHz row at ss needs about 3.25 uA. The cells carry attempt 2 (6.5 uA), which takes 4.5
  of the 7 uA margin of the current budget. `ota_current` stays listed as unmet at 5 uA.
- What would hold 5 uA: an output stage whose current rises with the input (class AB or adaptive
  biasing).

## Later finding: the fold left saturation while slewing

With int1's drawn loads on int2 to int4, a trace at ss showed that OTA2 and OTA3 did not slew at
their sink current. The 5 uA tail exceeds the 3.25 uA sink, so a fully steered pair lifted one
fold to 2.25 V, its input device left saturation and the other fold took the rest of the tail.
The OTA then slewed at twice the sink less the tail. A PMOS clamp on each fold of OTA2 to OTA4
(placed by `tools/intgen.py`) keeps the pair saturated, and `filter` at ss reads -0.161 dB with
the drawn loads. The clamps do not lower `ota_current`, which stays listed; OTA1, inside the drawn
int1, has no clamp, and whether clamps let the OTAs return towards 5 uA has not been tried.
