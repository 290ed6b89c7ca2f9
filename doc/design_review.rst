Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases came later from
reading the plan and the specification. Each row gives the failing case, its severity, the fix
and the test or run that covers it. "Open" means the covering run has not shown the fix yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Equal-peak node scaling rounded to whole units sets branch ratios to 1:1:1 (3.6 dB low at
       5 kHz); rounding the integrating capacitors alone costs 0.34 dB at 10 kHz.
     - blocks gain_5k, main_tt, main_all
     - Nodes scaled by ratios of small integers so every branch ratio stays exact and only the
       integrating capacitors round. ``model/budget.py`` picks 4:3:3/18, 3:2/44, 3:2/29, 1:1/6.
     - ``tests/test_model.py`` (set, DC gain, 5 kHz error), ``response`` at tt. Model: fixed.
   * - R2
     - OTA noise at ff dominates (93 uVrms with 60 nV/rtHz OTAs); a model that writes a
       non-inverting branch as a negative resistor gets OTA noise gains of 0.5, 0.25, 0.25, 0.
     - blocks noise for some scalings
     - OTA budget 40 nV/rtHz and 1 uV/rtHz at 10 Hz; Cu sized at ff; a non-inverting branch is a
       positive resistor from an inverted copy of its node.
     - ``tests/test_model.py`` (offset gains 2.5, 1.25, 1.25, 1), ``model.noise_uvrms``; on
       transistors, ``trim`` puts 1 mV in series with each OTA in turn in the ladder at DC
       (rows ``offset_gain_ota1`` to ``offset_gain_ota4``; 2.499, 1.250, 1.250, 1.000 at tt).
   * - R3
     - Pre-trim offset sigma 8 to 11 mV at OUT with 3 mV OTAs; the trim range shrinks to
       +-18 mV at -40 C.
     - blocks offset_after on a third of seeds
     - OTA1 sigma at most 1.5 mV, the others 2 mV; budget 5.5 mV at OUT.
     - ``cal.offset_before_mv`` over the mismatch run; offset gains by the model test and by
       the ``offset_gain_ota*`` rows of ``trim`` on transistors.
   * - R4
     - The search ends on the highest code with OUT above VREF, leaving 0 to 1 step.
     - costs margin on offset_after
     - Half-step cell in the trim DAC, on only while CAL is high.
     - ``logic`` sweep of +-20 mV in 0.1 mV steps (residual within half a step + 0.1 mV, plus
       OUT's settling error at any decision whose settled value lies within that error of the
       trip point: up to 0.8 mV at 64 cycles a bit); ``trim`` bench prints the half step.
   * - R5
     - CMP sampled while the dynamic latch is in reset.
     - blocks offset_after
     - Set-reset latch behind the dynamic latch; sar_cal samples on the rising CLK edge.
     - ``logic`` bench with a comparator model that returns to reset outside PH1; ``cal``.
   * - R6
     - Kickback of a large latch pair onto OUT and VREF.
     - blocks offset_after
     - Preamplifier carries the matched pair, on only during CAL; small latch behind it.
     - ``comp`` bench (kickback, trip point); ``comp_int4``: the comparator behind the real
       int4, VREF through 1 kOhm, the converter tracking and holding, trip point from a rising
       and a falling ramp of OUT (row ``comp_int4_trip``: -0.060, -0.026 and -0.120 mV at tt, ss
       and ff against OUT held before the hold, CI run of commit 5ce33cc; row
       ``comp_int4_trip_period``: -0.087, -0.055 and -0.136 mV against OUT's mean over the
       period). The comparator of the first cut read -1.30 mV at ff, because its preamplifier
       averaged OUT over three periods (G2, ``doc/failures.md``).
   * - R7
     - Power-up settling seen at the MSB decision.
     - blocks offset_after
     - sar_cal starts from BIASOK, empties every integrating capacitor for 16 cycles, then
       holds the mid code for 16 cycles and the MSB trial's 64, so the MSB decision comes
       160 us after the reset.
     - ``cal`` prints OUT - VREF at each decision and the time BIASOK rises.
   * - R8
     - No power-on reset: unknown state with EN high at power-up.
     - serious in the field
     - sar_cal held in reset while EN or BIASOK is low, asserted at once.
     - ``logic`` cases with EN high from power-up and EN before BIASOK; ``logic_reset``.
   * - R9
     - OTA4's load swings from 0.4 pF to 6.4 pF with the converter.
     - costs margin on pm_int4
     - OTA4 at 10 uA (``ota_fc4``); ``pm`` runs int4 in both phases.
     - ``pm.pm_int4_deg``.
   * - R10
     - CI time of about 30 whole-IP transients.
     - breaks the 30-minute aim
     - Budget per simulated ms; time the first whole netlist; ``cal`` ends 290 us after DONE,
       with the hand-back step inside. See G7.
     - CPU times and the CI wall time in the README; listed (``whole_ip_speed``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - With EN high through a slow supply ramp, the search starts before the OTAs work and
       DONE reports a wrong trim.
     - serious in the field
     - BIASOK also needs VDDA above about 2.7 V (a supply detector in ``bias_cgm``), so the
       logic stays in reset until the OTAs and switches work.
     - ``startup`` prints the supply at which BIASOK rises (2.72 to 2.78 V over the corners).
       ``response`` starts with the whole IP, EN high, through a 1 ms supply ramp at tt
       (rows ``cal_ramp_offset``, ``cal_ramp_done``): BIASOK at 825.3 us, DONE 837.7 us later,
       0.678 mV after trim (CI run of commit 5d066ef, extracted int1).
   * - S2
     - Level shifters never run with VDDD low and VDDA high.
     - a stuck shifter stops the filter
     - ``ls_up`` run at ss, -40 C, VDDD 1.08 V, VDDA 3.6 V, and ``ls_dn`` at the opposite
       pairing.
     - Rows ``shifter_up_high_vdda`` (ss, VDDA 3.6 V) and ``shifter_down_high_vddd``.
   * - S3
     - Phase margin of int1 to int3 taken only in the integrating phase.
     - can hide a 45 degree loop
     - ``pm`` runs every integrator in both phases, each with the load its phasing gives, and
       prints the worse.
     - ``pm.pm_int1_deg`` to ``pm_int4_deg``.
   * - S4
     - The start-up bench passes a bias that crosses half current and collapses.
     - a bias that fails on slow ramps could ship
     - ``startup`` takes the last upward crossing and fails unless the current stays above half
       to the end of a run 300 us past the ramp.
     - ``startup.t_start_us``.
   * - S5
     - The trim's weight drifts with temperature (+-20%), so a code found cold is wrong hot.
     - up to 6 mV with DONE high
     - The step still tracks the input pair's weak-inversion gm. Measured: about 4.7 uV/K for
       each code away from 16; EN should be toggled after 30 K of change.
     - ``trim_drift`` row; the step's spread listed (``trim_step_temperature``); see G5.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - A 20-instance DC mismatch run of ``comp`` gave 3.21 mV offset sigma at tt: the
       preamplifier's 0.3u x 8u diode loads and its gain of 2.1 divide almost nothing.
     - breaks offset_after on about one part in four
     - Preamplifier gain of about 21 from 1u x 120u diode loads with cross-coupled devices
       beside them, and a 220 um2 input pair. The logic bench gains cases with a comparator
       offset of +3 and -3 mV.
     - ``comp_offset`` (sigma over 30 samples, at most 0.8 mV, every corner); ``logic``.
   * - F2
     - A lone series source at the OTA's gate reads phase margins above 90 degrees.
     - can pass an unstable loop
     - Middlebrook's double injection (a voltage and a current run) at the same break, in both
       phases, at trim codes 0, 16 and 31. A reading above 90 deg fails the bench in the hold
       phase. While integrating, the switches' resistance puts a zero below the crossing and the
       loops read 91 to 100 deg (``doc/failures.md``).
     - ``pm.pm_int1_deg`` to ``pm_int4_deg``; ``tests/test_pm.py`` (a toy loop in ngspice read
       60.01 deg where a lone series source reads 75.5 deg). int1 alone from its extracted
       layout: ``signoff/int1.toml``.
   * - F3
     - ``ota`` and ``trim`` run on ideal bias sources.
     - misstates OTA1's current by up to 40%
     - ``ota`` and ``trim`` run on ``bias_cgm`` with the load it carries in ``sieve_core`` (four
       OTAs, the comparator, the DAC). ``trim`` is the whole ladder at DC, the DAC wired as in
       ``sieve_core``.
     - The ``ota`` and ``trim`` rows at every corner.
   * - F4
     - The crossings were never run (clock non-overlap 12.6 ns at ff, -40 C, 3.6 V).
     - can hide a block that fails inside the ranges
     - ``make crossings`` runs the block benches at five more corners (``signoff/crossings.toml``)
       and writes ``doc/crossings.md``. The switch, clock and shifter rows hold at -40 and 85 C at
       every corner.
     - ``doc/crossings.md``; the rows with ``at = {temp = [-40, 85]}``.
   * - F5
     - The whole-IP transient stops with "timestep too small" at comparator strobes, clock edges
       and in the supply ramp, because ngspice 45 restarts the kit's PSP103 from a diverged
       iterate. At ff, 22 of 176 strobes with more than 1 mV at the input resolved the wrong way.
     - blocks every whole-IP row
     - Comparator: tail clamped in reset, 3 uA tail source, 20 to 40 fF on its regenerative
       nodes, a ratioed set-reset latch with no floating stack node and a power-up state, and
       evaluation while PH1 is low, where OUT has settled. Clock phases with 10 to 30 ns edges.
       Whole-IP decks: a 100 us supply ramp and a time-step guide of 10 ns breakpoints after each
       CLK edge. The wrong decisions were numerical: with 10 ns steps the ``comp`` trip point
       moves by about 1.5 mV, with the guide it does not.
     - ``response`` at tt, ``filter`` at every corner in ``signoff run``; the ``comp`` rows.
       ``cal`` counts wrong decisions after a steady OUT (``cal_wrong_decisions``), but its runs
       do not fit CI (listed).
   * - F6
     - The integrators slewed through most of a phase at ss (-2.455 dB at 10 kHz on ``filter``):
       each phase starts with the next integrator's sampling capacitor pulling the output about
       160 mV towards VREF, and a 5 uA folded cascode slews at its 2.5 uA sinks.
     - blocks main_all
     - OTA1 to OTA3 at 6.5 uA (3.25 uA sinks, 5 uA tail). The plan's 5 uA row stays listed
       (``doc/attempts/ota_slew.md``). The trim range at ss, which fell with OTA1's larger gm,
       came back with a DAC unit of 1/30 of IREF in place of 1/36.
     - ``filter`` at every corner; ``ota_current`` (listed).
   * - F7
     - The trim's range and step were never measured at OUT through the real ladder.
     - can hide a trim that cannot reach the offset
     - ``trim`` measures OUT at codes 0 and 31 and the mean step.
     - ``trim_out_up``, ``trim_out_down``, ``trim_out_step`` (met at tt, ss, ff and at the five
       crossing corners with the 1/30 unit and the comparator enabled by CAL as in
       ``sieve_core``; ``signoff sim`` runs after the CI run of commit 5dd8918, whose ``trim``
       at ss found no operating point, ``doc/failures.md``).
   * - F8
     - Smaller findings: the trim sign in a comment of ``sieve_core``; the half step held at
       0.75 mV in ``post.py``; ``offset_before`` read while about 5% of the offset still settles;
       the shifter crossings not yet rows.
     - misreads the offset before trim by up to 0.15 mV and 5%
     - The comment is mended. ``cal`` measures the step from its MSB and bit-3 decisions and
       halves it. ``post.py`` states the 5% on ``offset_before``. The crossings are rows.
     - ``cal.trim_step_mv``; ``shifter_up_high_vdda``, ``shifter_down_high_vddd``.
   * - F9
     - Still open from the first review: the comparator with the real int4 (R6), the transistor
       DC run with 1 mV in series with each OTA (R2, R3), a ``cal`` run through a 1 ms supply
       ramp (S1).
     - each can hide a fault in the calibration
     - Built: ``comp_int4``, the ``offset_gain_ota*`` rows of ``trim``, the 1 ms ramp (now the
       first part of ``response``).
     - See R2, R3, R6 and S1.
   * - F10
     - The comparator's preamplifier tail floated while EN was low (found while building the
       block benches on the real bias: their operating point failed at ss).
     - an undefined node in the product; can stop a transient
     - A weak NMOS gated by ENB holds the tail at VSSA while EN is low. From VSSA the pair's well
       charges in about 3 us after EN, far inside the wait before the first strobe.
     - ``comp`` (EN now 21 us before its first measured decision), ``comp_int4``, ``cal``.
   * - F11
     - int2 to int4 carry the first cut's wire-load estimates (VG 10 fF, OUT 30 fF), while the
       drawn int1 shows about 190 fF from VG to the substrate and nearby nets, 70 fF from VG to
       the shared top plate and 90 fF on each branch's switched node. With those loads on int2
       to int4, ``filter`` at ss reads main_all at -0.5004 dB (at least -0.5), against
       -0.344 dB with the estimates (``signoff sim ... filter --corner ss``, extracted int1, a
       copy with ``tools/intgen.py``'s loads raised; not committed).
     - blocks main_all at ss once int2 to int4 are drawn like int1
     - Fold clamps on OTA2 to OTA4 and the drawn loads in ``tools/intgen.py``; see G4.
     - ``filter`` at every corner; fixed (G4).

Review of the landed circuit
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - G1
     - A ``cal`` run at tt on a mismatch draw outside CI's set: OUT 1.19 mV above VREF at the MSB
       decision, trip point +0.34 mV, the decision low, and the search ended on code 15 with
       2.60 mV left (0.44 mV before trim). ``cal_wrong_decisions`` skips strobes within 1 mV of
       the trip point.
     - costs offset_after where the offset is small, the most likely case
     - After bit 0 the search holds one code more, the code above a kept bit 0 or the code
       below a dropped one, for 64 cycles, and moves down by one code if OUT is below VREF there.
       A close decision the wrong way in the first four trials leaves the search on the code next
       to the right one, so the check recovers it; one in bit 0 or in the check leaves the code
       one step off. DONE comes 837 us after EN (416 cycles). The review's draw is not
       in CI's set and was not rerun, so the cause of its decision is not traced; the two
       mechanisms that could move a decision by about a millivolt, the period mean (G2) and the
       bias kick (G3), are removed.
     - ``logic_bench``: a wrong MSB decision each way at the mid code, a wrong bit-2 decision, and
       a wrong check decision, which costs one code; no case has a wrong bit-0 decision.
       ``cal_decision_errors`` (the margin of each of the six decisions against the trip point
       that best separates the run's strobes, none wrong by more than 0.3 mV) at every corner
       over the 8 samples: 0 in all 24 runs, the least margin -0.119 mV (ff sample 1), CI run of
       commit 5ce33cc. Fixed.
   * - G2
     - The preamplifier averages OUT over about three periods; at ff the mean sits 1.77 mV above
       the held value that a converter samples (``comp_int4_trip`` -1.30 mV).
     - the converter reads about 1.8 mV off at ff
     - The comparator tracks OUT in PH1 through a matched switch pair into 0.25 pF on each input,
       holds from PH1's fall and evaluates in PH2, so it judges the value the converter samples
       and loads OUT only in PH1 while CAL is high. The whole-IP decks' converter tracks from
       300 ns after CLK rises to 20 ns before it falls, and the calibration decks sample every
       period. ``offset_after`` and ``offset_before`` are the mean of 20 converter holds; the
       mean of OUT is printed beside them.
     - ``comp_int4_trip`` -0.06, -0.03 and -0.12 mV at tt, ss and ff; ``comp_int4_trip_period``
       -0.09 to -0.14 mV (schematic). ``offset_after`` in ``cal`` at every corner, read against
       VREF at the hold: at most 1.714 mV at ff (sample 8), 1.172 at tt (sample 4) and 1.022 at ss (sample 7), CI run of commit a70824c. Fixed.
   * - G3
     - The latch's tail source switches on VBP: 51.6 mV peak to peak on VBP while strobing at tt,
       11.5 uA on the OTAs' supply, 3.0 mV on VREF; int1's held value moves 0.21 mV.
     - disturbs the ladder during every decision
     - The latch's 3 uA source has its own mirror leg from one VBN unit, with 0.5 pF on its gate,
       and feeds the tail directly while EN is high; in reset a weak device on CKB sinks it. VBP
       and VBN see only gates. The latch evaluates in PH2, away from PH1's sampling edge. The
       comparator draws 3.7 uA while CAL is high (0.5 uA planned), none after DONE.
     - ``vbp_ripple`` at every corner: 0.011 mV peak to peak (at most 1; the landed comparator
       in the same deck 51.8 mV). Fixed.
   * - G4
     - ``main_all`` at ss is -0.344 dB with 10 fF estimates on VG, -0.5004 dB with int1's drawn
       loads on int2 to int4.
     - blocks main_all once int2 to int4 are drawn
     - int2 to int4 carry int1's drawn loads (VG 190 fF, VG to the top plate 70 fF, the plate
       70 fF, each switched node 90 fF, the output 75 fF). The settling at ss was lost to a fold
       that left the pair out of saturation (tail above sink), so OTA2 to OTA4 get a PMOS clamp
       on each folding node; no OTA current is added.
     - ``main_all`` at ss -0.161 dB, tt +0.175, ff +0.101 (``signoff sim`` of ``filter``,
       extracted int1, and the same in the CI run of commit 5ce33cc); ``pm_int2`` to ``pm_int4``
       at least 78.6 deg at every corner. Fixed.
   * - G5
     - The trim step follows absolute temperature (0.33%/K): about 6 mV off at 85 C for a part
       trimmed at -40 C with 11 mV of offset (an estimate).
     - up to 6 mV with DONE high
     - Measured on transistors. The whole IP with CI's mismatch sample 3 (the largest offset
       before trim), its code held by fixed sources in the cal deck's own netlist: calibrated at
       ss and -40 C on code 20, OUT - VREF moves from -0.41 to -2.74 mV at 85 C (18.7 uV/K);
       calibrated at ff and 85 C on code 19, from -0.30 to +1.47 mV at -40 C. Each code away from
       16 adds about 4.7 uV/K, so a part at the edge of the trim range keeps 4 mV for about 36 K,
       and EN should be toggled after 30 K of change. A step from VREF across rppd less a share
       of IREF stayed within 4% over the range in a sketch with ideal elements; not built.
     - ``trim_drift`` (the code found at the corner, held from -40 to 85 C in the ladder at DC,
       8 samples at ss and ff): at most 1.61 mV of drift in CI's set. The step's own spread
       (-22 to +21%) is listed (``trim_step_temperature``).
   * - G6
     - The pending list was not true: ``pm`` at ss failed its operating point for int1 at code 0
       (gmin and source stepping failed, "trouble with node vrefa"), not a time-out;
       ``offset_before`` and the trim drift had no figure or row; no whole-IP mV figure had a
       reltol 1e-4 check; ``comp_offset`` converged only by ngspice's transient fallback.
     - a list that hides what fails
     - ``pm`` and ``comp_offset`` start from a stated state; ``offset_before`` is printed by
       every ``cal`` run; the reltol 1e-4 checks are recorded beside the figures they bound;
       the trim drift is listed.
     - ``pm`` (13 to 25 CPU s a corner) and ``comp_offset`` at every corner in ``signoff run``
       (CI run of commit 486d091); ``signoff/pending``. Fixed.
   * - G7
     - 24 ``cal`` runs were cut after one minute, so no calibration row was judged in CI. PSP103
       evaluation is about 80% of a run; Sparse's factor time at ss is 4.9 times tt's; each guide
       breakpoint costs about four time points; the extracted int1 had 146 devices.
     - no sign-off figure for the calibration
     - KLU in every whole-IP transient; a 20 ns guide, with the 10 ns window after the CLK fall
       only where the comparator strobes; int1's own extraction with merged fingers (35 devices,
       ``doc/int1_extraction.md``); the search at 64 cycles a bit and a 1.12 ms ``cal`` deck;
       the co-simulation at 1 ns resolution, so that a backup of a few ps after a rejected step
       is no longer reported as a time reversal.
     - All 24 ``cal`` runs completed inside ``signoff run`` (CI run of commit 486d091, 86
       minutes on 8 cores); 13.0 CPU minutes per simulated ms at tt and ss, against an aim of 8
       and 10 (listed, ``whole_ip_speed``); ``doc/attempts/whole_ip_transient.md``, attempts 12
       to 15. With the check state, the new comparator and the 1.265 ms ``cal`` deck the CI run
       of commit 5ce33cc took 117 minutes, that of 99dd61b, with ``cal_ramp`` started earlier
       and int1's configuration beside the whole IP's, 107 minutes (6440 s), and that of a70824c,
       with the strobe window only while the comparator strobes and a 1.225 ms ``cal`` deck,
       96 minutes, against at most 90 (listed, ``whole_ip_speed``; attempt 16). Fixed,
       but for the speed.

Review of the calibrated IP
---------------------------

Of this review's cases, only those below are in the table so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - H2
     - README: OUT valid from 300 ns after CLK rises, where int3's kick still settles; no
       converter rate.
     - misleads a user
     - README: valid at CLK-high's end, for a converter sampling every period.
     - Text only; no run.
   * - H6
     - CI overran 7200 s for commit bfa47c7 (155 minutes here): ``cal_ramp``, a project row's
       run, started after every locked run and ended last.
     - CI fails
     - ``response`` runs ``cal_ramp``'s sequence before its tone and gives its rows.
     - CI of 5d066ef: 170 minutes here, slower machine; CI of 995af54: 155 minutes (9277 s)
       here, where the locked rows alone would need about 122 minutes at this speed (attempt
       18); listed (``whole_ip_speed``).
