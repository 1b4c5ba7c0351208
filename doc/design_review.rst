.. ==============================================================================
.. design_review.rst  Design review findings and their coverage
.. ==============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was worked through by hand and with small cycle-by-cycle loop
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
