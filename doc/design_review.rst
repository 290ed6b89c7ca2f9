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
     - ``tests/test_model.py`` (offset gains 2.5, 1.25, 1.25, 1), ``model.noise_uvrms``.
   * - R3
     - Pre-trim offset sigma 8 to 11 mV at OUT with 3 mV OTAs; the trim range shrinks to
       +-18 mV at -40 C.
     - blocks offset_after on a third of seeds
     - OTA1 sigma at most 1.5 mV, the others 2 mV; budget 5.5 mV at OUT.
     - ``cal.offset_before_mv`` over the mismatch run; offset gains by the model test.
   * - R4
     - The search ends on the highest code with OUT above VREF, leaving 0 to 1 step.
     - costs margin on offset_after
     - Half-step cell in the trim DAC, on only while CAL is high.
     - ``logic`` sweep of +-20 mV in 0.1 mV steps (residual within half a step + 0.1 mV);
       ``trim`` bench prints the half step.
   * - R5
     - CMP sampled while the dynamic latch is in reset.
     - blocks offset_after
     - Set-reset latch behind the dynamic latch; sar_cal samples on the rising CLK edge.
     - ``logic`` bench with a comparator model that returns to reset outside PH1; ``cal``.
   * - R6
     - Kickback of a large latch pair onto OUT and VREF.
     - blocks offset_after
     - Preamplifier carries the matched pair, on only during CAL; small latch behind it.
     - ``comp`` bench (kickback, trip point); the comparator bench with the real int4 is not
       built yet (listed).
   * - R7
     - Power-up settling seen at the MSB decision.
     - blocks offset_after
     - sar_cal starts from BIASOK, empties every integrating capacitor for 16 cycles, then
       waits before the MSB. The waits were rescheduled (see below).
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
     - Budget per simulated ms; time the first whole netlist; ``cal`` stops 60 us after DONE.
     - CPU times in the README.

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
       A ``cal`` run with EN high through a 1 ms ramp is not built yet (listed).
   * - S2
     - Level shifters never run with VDDD low and VDDA high.
     - a stuck shifter stops the filter
     - ``ls_up`` run at ss, -40 C, VDDD 1.08 V, VDDA 3.6 V, and ``ls_dn`` at the opposite
       pairing.
     - ``shifter`` crossings: 4.2 ns and 3.5 ns up. Not yet a row (listed).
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
     - Not fixed: the step tracks the input pair's weak-inversion gm. The port table must state
       the temperature change after which EN is toggled.
     - Open (listed).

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
     - Not fixed yet: offset cancellation, or a gain of at least 10 with large-area loads.
     - Open (listed): a 30-sample offset row at every corner, at most 0.8 mV.
   * - F2
     - A lone series source at the OTA's gate reads phase margins above 90 degrees.
     - can pass an unstable loop
     - Not fixed yet: double injection at the same break, trim codes 0, 16 and 31.
     - Open (listed).
   * - F3
     - ``ota`` and ``trim`` run on ideal bias sources.
     - misstates OTA1's current by up to 40%
     - Not fixed yet: every block bench on ``bias_cgm``.
     - Open (listed).
   * - F4
     - The crossings were never run (clock non-overlap 12.6 ns at ff, -40 C, 3.6 V).
     - can hide a block that fails inside the ranges
     - Not fixed yet: a crossings target and rows at both temperature ends.
     - Open (listed).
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
       The count of wrong decisions in ``cal`` is not built yet (listed).
