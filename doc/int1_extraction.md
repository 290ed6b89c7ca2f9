# int1 extraction with merged fingers

int1's netlist with parasitics is the project's own, built by `make layout` from
`build/layout/int1.gds`. `layout/int1_extract.tcl` flattens the layout and extracts it in Magic
with capacitance only, as signoff's own extraction does, and ext2spice writes two netlists from
that one extraction: one device per drawn finger, and one with parallel fingers merged
(`ext2spice merge aggressive`). `tools/int1_extract.py` writes `build/layout/int1_extracted.spice`
from the two. Both `signoff/micro_sieve.toml` and `signoff/int1.toml` name it as int1's
`extracted`, so signoff matches it against the schematic, holds its capacitance against Magic's,
and hands it to every bench in place of its own.

The tool does four things to Magic's merged netlist:

- Magic keeps one finger's AD, AS, PD and PS and multiplies them by m, which is not what was
  drawn where the end fingers differ (FOLDA's drain area came out 45.3 um2 against 48.4 drawn,
  a sink's inner node 4.9 against 5.8). Each merged device gets the drawn totals over its fingers,
  divided by m.
- Devices with every terminal on one net are left out: 5 MOS dummies and the 35 MIM dummies with
  both plates on VSSA. LVS drops them too, and they hold no capacitance between two nets. Every
  wiring capacitor stays (277 of Magic's 311, the other 34 being 0 fF).
- Nets are named as in the schematic, in signoff's form (`vg`, `xota_tail`), so that benches and
  `benches/pm_bench.py` find them. The names come from refining net classes outward from the
  ports in both netlists. A net that the wiring does not settle keeps Magic's name, and LVS then
  fails the netlist.
- Every MOS gets `pre_layout=0`, as in signoff's own extraction, because the wiring is extracted
  and the model's own fringe estimate must be left out.

When Magic fails, the script exits non-zero and no netlist is written.

## Result

| | merged (project) | one device a finger (signoff's own) |
|---|---|---|
| PSP103 devices | 35 | 146 |
| MIM instances | 29 | 64 |
| Wiring capacitance | 1554 fF | 1554 fF |
| LVS | 64 devices and 24 ports match | the same |
| pm_int1 at tt, ss, ff | 64.67, 65.06, 62.67 deg | 64.67, 65.06, 62.67 deg |

`signoff run signoff/int1.toml` ends SIGNOFF PASS with the merged netlist (DRC, LVS, pex,
pm_int1 and the planted capacitor-unit fault). The second column's phase margins are from the
same configuration without `extracted`. All twelve margins and crossings of each corner agree to
the four digits printed.

ngspice honours m on the kit's wrapper. A nominal sg13_hv_pmos of w=10u l=1u with m=22 draws
exactly the current of 22 such fingers in parallel, and its gate charge is the same
(`benches/int1_m.sp`, ratios 1.000000). In int1 at tt without mismatch, OTA1's offset
(+0.0292 mV) and supply current (6.6599 uA) are the same in both netlists.

## Mismatch

The kit's hv MOS wrapper scales delvto and factuo by 1/sqrt(m l w), so a merged device takes
one draw over the whole gate area, as the fingers do together. `benches/int1_offset.sp` holds
int1 with INT_RESET and PH1 closed, so that OTA1 follows VREF at mid-rail in unity feedback, and
reads X1 - VREF at DC as OTA1's input offset. The bias is bias_cgm's schematic, and the trim DAC
is left off FOLDA and FOLDB. `make int1-merge-check` (`tools/int1_merge_check.py`) runs it in
two copies of the models configuration, with and without `extracted`, by
`signoff sim ... int1_offset --corner tt --samples 30`.

| tt, 30 fixed-seed samples | merged | one device a finger |
|---|---|---|
| OTA1 offset, mean | +0.087 mV | -0.058 mV |
| OTA1 offset, sigma | 0.796 mV | 0.749 mV |
| OTA1 supply current, mean | 6.663 uA | 6.524 uA |
| OTA1 supply current, sigma | 0.428 uA | 0.561 uA |

Both spreads agree within the sampling error of 30 samples (about 13% on a sigma), and one
finger's draw repeated 22 times would have made the pair's share larger by sqrt(22). A sample
number is not the same draw in the two netlists, since the device count differs.

The kit also draws w and l once an instance (dw and dl of 3 nm), without scaling them by m. A
merged device therefore moves all its fingers by one size draw, where the drawn fingers average
their own. We measured what this costs by moving w and l of each merged device by 3 nm in the
nominal run. The pair's l (0.21 mV each) and the sinks' w (0.08 mV each) dominate, and in all
it gives 0.35 mV rms merged against 0.08 mV with a draw for each finger. Added to the fingers'
0.75 mV this predicts a sigma of 0.82 mV for the merged netlist, in line with the 0.80 mV found,
so the merged int1 reads OTA1's offset spread about 10% high. The schematic's pair (w=220u
ng=22, one instance) has the same single l draw as the merged pair.

## Cost

`benches/int1_clocked.sp` runs int1 clocked at 500 kHz for 50 us as a damped integrator of a
10 kHz tone, at tt on one thread. CPU time is the least of three reruns of signoff's deck,
taken from the process. Iterations and time points are ngspice's own counts.

| | merged | one device a finger |
|---|---|---|
| PSP103 devices in the deck | 57 | 168 |
| CPU time | 4.2 s | 10.8 s |
| Newton iterations (transient) | 19403 (16128) | 19232 (15963) |
| Time points (rejected) | 6927 (422) | 6872 (387) |
| X1 peak to peak | 132.03 mV | 132.12 mV |

The iterations and time points differ by 1%, so the time saved is the device evaluations:
0.22 ms against 0.56 ms an iteration. In the whole IP, the merged int1 leaves 248 of the 359
PSP103 devices, an estimate of 31% fewer device evaluations an iteration (not measured on a
whole-IP run).
