.. ==============================================================================
.. design_review.rst  Design review findings and their coverage
.. ==============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was read against the specification, its budgets were recomputed,
and concrete cases were worked through it with small cycle-by-cycle loop
calculations before any circuit existed. Each finding below gives the failing
case, its severity, the fix taken into the plan, and the test or run that
covers it. Where that test belongs to a part not built yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - 800 MHz, 90 degree start, dwell 16. Ki shrank four times per step while
       Kp halved, so the integrator lagged, tracking began up to 370 kHz off
       and lock took 20 to 30 us.
     - serious
     - Kp and Ki halve together (Ki = Kp/16), and the last step sets
       Ki = Kp/128.
     - RTL test of the gear schedule (``tests/rtl``); loop bench lock run.
       The model's lock-time row over seeded starts is not built yet.
   * - DR-2
     - With 8 fractional bits the tracking Ki came to 0.55 to 0.83 LSB, so it
       rounded to 0 or 1.
     - moderate
     - 14 fractional bits in the integrator and the sigma-delta, so the
       tracking Ki is about 26 units.
     - RTL test of the fractional width and the sigma-delta's average code.
   * - DR-3
     - Runs of 32 equal decisions occur every 9 to 22 us in steady tracking,
       and each forced a relock.
     - serious
     - Loss needs a long run of equal decisions (see section 2, case 1) or a
       two-edge counter error.
     - RTL test of the loss rule. The model's long tracking run and the
       logic-bench step case are not built yet.
   * - DR-4
     - The ring swings 0 to vring, so an inverter on 1.8 V never turns its
       PMOS off and the divider gets no valid low.
     - serious
     - Every output buffer starts with a level-restoring differential stage on
       vddd, and the divider is clocked from one such copy.
     - dco bench rows ``divider_clock_duty`` and ``divider_clock_swing`` at
       bands 0 and 31, codes 0 and 1023. The crossings are not run yet.
   * - DR-5
     - Slow corner, 800 MHz. The band search never counted band 0, so a
       reachable reference ended in calibration-failed.
     - serious
     - Compare the final band with its neighbour, and judge reachability from
       the gain calibration's counts.
     - Not built yet (band search and gain calibration come with the logic
       bench).
   * - DR-6
     - A beta-multiplier current falls at cold, so at ss, 1.71 V and -40 C the
       top band reached only 470 to 600 MHz.
     - serious
     - A temperature-compensating term in the bias, and a bank sized for a
       tuning ratio of 3.0 with a 12 % DAC span.
     - dco bench range rows at every corner, bias bench over temperature. The
       rows at the crossings are not built yet.
   * - DR-7
     - With Kp K held in hertz, the 600 MHz rate reached a bandwidth of 1.9 to
       2.9 MHz.
     - serious
     - Calibrate to a constant Kp K / f of 2.4e-5.
     - Loop bench gains are set from Kp K / f. The model's bandwidth rows are
       not built yet.
   * - DR-8
     - A 125-cycle lock run ended before the 64-cycle lock window could close.
     - serious
     - About 220 cycles with a dwell of 8, measuring over the 32 cycles after
       the lock flag.
     - loop bench at every corner, which prints the cycle at which the flag
       rose.

2. Cases from the second review
-------------------------------

A second reading of the plan gave three more cases. Each is listed with what
was run for it and where it now stands.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Locked in tracking, a 0.3 % DCO step slips 60 ps a cycle. The decision
       flips every 167 cycles, so a loss rule of 256 equal decisions never
       fires, and the lock flag stays up while the clock slips.
     - serious
     - Loss on 96 equal decisions (register ``loss_run``). Normal tracking
       runs stay near 32.
     - RTL test: a run of 95 keeps lock, 96 flags loss. The 0.3 % step case
       belongs to the logic bench, which is not built yet.
   * - R2-2
     - An even loop of eight inverters has a latched DC state. With weak
       cross-coupled inverters the ring never starts, and a bench that presets
       the nodes would not show it.
     - serious
     - Cross-coupled inverters at 0.6 of the main ones. At 0.4 the ring stayed
       latched at the typical corner, which confirmed the case.
     - ``ringstart`` bench from the latched state with no kick, at band 31
       and the lowest current and at band 0 and the highest, at every corner
       (rows ``ring_start_low`` and ``ring_start_high``).
   * - R2-3
     - A DAC that decodes its five MSBs without a clock sees skewed binary
       bits, so a 511 to 512 step can pass through code 0 or 1023 for the
       skew time, about 12 ps of period jitter.
     - serious
     - The thermometer decoding is done in the logic, and all 31 unary and 5
       binary switch lines leave one register bank on the same edge. Skew
       between the lines can then only move one unary element, 32 LSB, about
       0.4 ps for 100 ps of skew.
     - Not built yet: the period-jitter run with the loop dithering across a
       unary boundary and routed skew on the lines.

3. Changes to the plan from the first build
-------------------------------------------

The first transistor build changed a few parts of the plan. Each change is
given with the run that prompted it.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Change
     - Reason
     - Run
   * - DAC ports are the 31 unary and 5 binary switch lines
     - Case R2-3, and a decoder in the cell would add about 200 transistors to
       every loop run.
     - RTL test of the register bank against the code.
   * - Lock run with a dwell of 16, and a balanced window of at most 16 of 64
     - With a dwell of 8 the integrator ends the shift up to half a tracking Kp
       off, and lock came after cycle 260.
     - Behavioural loop runs at the typical corner (``doc/notes/loop-dwell.md``).
   * - Band switch between the ring node and the MIM unit
     - With the switch on the ground side, an off unit's floating plate swung
       to -0.6 V and the switch conducted.
     - ``ring_dev`` cell runs (``doc/notes/dco_core-bank-plate.md``).
   * - Bias output filter of 12 kOhm with 18 pF, in place of 74 kOhm with 1.8 pF
     - Each DAC code step kicks vbp through the base mirror's gate-drain
       capacitance, and the old filter let the DCO creep for about a
       microsecond after it. The change cuts the creep to a quarter. It is not
       yet enough for the tracking gear, so the loop does not lock yet.
     - Zero-gain runs of the loop deck (``doc/notes/bias-vbp-kick.md``) and
       lock runs (``doc/notes/loop-attempts.md``).
