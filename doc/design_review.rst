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
     - Kp and Ki halve together (Ki = Kp/16) in the early gears, Ki
       quarters on the last three halvings (section 9, hand-over), and the
       last step sets Ki = Kp/128.
     - Unit test of the gear schedule and every cold start of the ``logic``
       bench, which fails on any loss event before the lock flag; loop bench
       lock run. The ``model`` bench's lock time over 1,008 independent
       starts of three rates and both signs of a 90 degree start (row
       ``lock_time``).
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
     - ``logic`` bench: 20,000 tracking cycles with 4 ps rms at the detector
       and no loss, and a 0.3 % step flagged and relocked. The ``model``
       bench's tracking runs at every corner (65,536 cycles for the random
       jitter, and ten runs of 65,536 for the jitter transfer at each rate),
       each of which fails on a lost lock or a slip.
   * - DR-4
     - The ring swings 0 to vring, so an inverter on 1.8 V never turns its
       PMOS off and the divider gets no valid low.
     - serious
     - Every output buffer starts with a level-restoring differential stage on
       vddd, and the divider is clocked from one such copy.
     - dco bench rows ``divider_clock_duty`` and ``divider_clock_swing`` at
       bands 0 and 31, codes 0 and 1023, at every corner and at the four
       crossings (``make crossings``, ``runs/crossings/summary.md``: duty
       48.6 to 52.0 %, swing at least 102.7 %).
   * - DR-5
     - Slow corner, 800 MHz. The band search never counted band 0, so a
       reachable reference ended in calibration-failed.
     - serious
     - Compare the final band with its neighbour, and judge reachability from
       the gain calibration's counts.
     - ``logic`` bench: slow-like and fast-like tables with the reference
       0.5 % inside each end (locks) and 0.5 % outside (fails), a target on
       a band edge, and references beyond both ends.
   * - DR-6
     - A beta-multiplier current falls at cold, so at ss, 1.71 V and -40 C the
       top band reached only 470 to 600 MHz.
     - serious
     - A temperature-compensating term in the bias, and a bank sized for a
       tuning ratio of 3.0 with a 12 % DAC span.
     - dco bench range rows at every corner, bias bench over temperature, and
       the dco bench at the crossings (``make crossings`` on commit fb6ce08,
       ``runs/crossings/summary.md``). At ss, 1.71 V and -40 C the bias gave
       0.78 of its 125 C current and the DCO reached 223.5 to 891.1 MHz with
       5.30 % least overlap, so no range is lost at the cold crossing. The
       least overlap over the crossings was 2.83 % (ff transistors with high
       resistors and capacitors).
   * - DR-7
     - With Kp K held in hertz, the 600 MHz rate reached a bandwidth of 1.9 to
       2.9 MHz.
     - serious
     - Calibrate to a constant Kp K / f of 2.4e-5.
     - Loop bench gains are set from Kp K / f, and the ``model`` bench prints
       the bandwidth and peaking at N = 12, 14 and 16 at every corner after
       gain calibration with that corner's noise (rows ``jtf_bandwidth`` and
       ``jtf_peaking``). The tracking value was later raised to 2.8e-5
       (section 7, MODEL-3), and lowered to 2.0e-5 for the resized ring
       (section 10, SUP-11).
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
       runs stay near 32. Replaced after the logic review (LOGIC-1) by a
       slip count.
     - Unit test of the run rule; ``logic`` bench step case.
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

4. Findings on the first transistor loop
----------------------------------------

The first transistor loop did not lock at any corner. Its netlists, benches
and lock notes were read, and two short ngspice runs at the typical corner
and a set of runs of the DCO level alone were made. Each finding below gives
the failing case, its severity, the fix, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - The loop deck's operating point had every logic-driven line at 0 V
       (d_cosim drives nothing before its first event) and the ring held
       with vring near 1.06 V against 1.23 V running. Both steps reached vbp
       through the DAC base source, and the DCO crept by about 8 LSB with a
       time constant near 0.8 us, 3.5 times faster at cycle 150 than the
       tracking integrator can follow.
     - serious (bench)
     - Pins that are high at reset leave the d_cosim wrapper inverted and
       pass an inverting bridge, so every line sits at its reset level in
       the operating point. vring is held at its running level from the DCO
       sweep, with the ring nodes on a travelling wave.
     - ``startup`` bench at every corner: a 1 us zero-gain loop run, clk0 in
       100 ns windows from 50 ns flat within 0.2 LSB (row
       ``startup_drift``). vring and vbp hold within 24 uV, but the row is
       missed (0.29 to 0.49 LSB over two runs) and pending, because the simulated ring
       frequency still wanders at the bench's tolerance.
       ``doc/notes/loop-start-state.md``.
   * - DR-10
     - The gate-switched DAC elements took 17 to 20 fC of gate charge at
       each turn-on that no turn-off returned. Toggled every 20 ns, the DCO
       ran 3.4 to 4.8 LSB below the static mean of the two codes, and the
       dithered transfer folded back across carries of 16 and 32.
     - serious
     - A current-steering DAC: always-on sources on a quiet gate line, each
       steered between vring and a dump node that a follower holds at
       vring's level, and a 5 pF MIM capacitor on vring. The plan went to a
       separate review first (section 5).
     - ``dactoggle`` bench at carries of 32, 16, 8, 4 and 1 cells at every
       corner (row ``dac_dither_error``), and the DCO level dithering across a
       unary carry (row ``dco_dither_jitter``).
   * - DR-11
     - The DAC's LSB cells (W/L 0.42/0.5 at 0.93 V of gate drive) ran in
       weak inversion, about 12 % sigma a cell, so a unary carry had a sigma
       near 0.95 LSB and four or five of 31 carries a die were negative.
     - serious
     - Sources in strong inversion from one LSB cell of W/L 1.5/10, about
       1.3 % sigma a cell and 0.1 LSB a carry.
     - ``dac`` bench with 30 fixed-seed mismatch samples, worst DNL above
       -0.5 LSB in every sample (row ``dac_dnl_mismatch``).
   * - DR-12
     - The bbpd bench stopped with a time step too small at every corner,
       which voided the run, so three rows had no value. The cause was not
       the static run named in the error but the divider stimulus: PWL
       corners on a 2.5 ps grid met the simulator's step grid.
     - moderate (bench)
     - The divider edges come from behavioural sources with rounded corners
       that set no breakpoints, and the polarity run times only the cycles
       whose decision changes.
     - ``bbpd`` bench: every row has a figure at every corner.
       ``doc/notes/bbpd-bench-timestep.md``.
   * - DR-13
     - The first landing's CI took 85 of its 120 minutes, and the lock run
       cost about 50 minutes a corner.
     - serious (process)
     - The full lock run at the typical corner only, bounded by 200 cycles,
       with KLU (1.7 times faster), two DCO sweep runs, an acquisition gain
       of 0.25 %, a dwell of 16 cycles and a lock window of 32. At slow and
       fast the specification's two-run form: a settling run with the
       oscillator and dividers behavioural, fitted to that corner's sweep,
       and two runs of ten cycles on transistors alone started at the
       settled code.
     - The clean-clone run of ``.ci/run`` took 55.6 minutes on 8 cores;
       ``doc/notes/loop-runtime.md``. Later the two-run form took over at
       the typical corner too (section 7, CI-1).
   * - DR-14
     - ``divider_clock_duty`` read 54.12 % at band 0, code 1023 at typical.
     - moderate
     - Not the level restorer: ngspice's ``meas when`` misplaces a crossing
       that falls between its ``td`` and the next time point. The sweep now
       counts from the second crossing after ``td``. The duty over later
       cycles is 50.75 %.
     - ``dco`` bench row ``divider_clock_duty``.
       ``doc/notes/outbuf-duty-top-band.md``.

5. Review of the current-steering DAC plan
------------------------------------------

The plan of the current-steering DAC (``doc/notes/dac-steering-plan.md``)
went to a reviewer who had no part in it and read only the specification and
the plan. The reviewer worked the cases through short ngspice runs of single
devices and small circuits with the kit's models at the five corners and
crossings, and reported six findings. The table gives each with the fix in
the built cell (``doc/notes/dac-steering-attempts.md``).

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DAC-1
     - The dump follower has no dominant pole. Loaded with its switches and
       the off elements' common nodes, a 1 nA step at code 0 grew into a
       1.2 V limit cycle.
     - serious
     - A 10 pF MIM capacitor on the follower's gate node as the dominant
       pole, and the follower current raised from 9 to 72 uA. An 8 uA step
       into dump settles within about 20 ns.
     - ``dactoggle`` bench at every corner, which reads the dithered average
       with the follower in the loop.
   * - DAC-2
     - The dump level sat 4 to 33 mV above vring and moved with code,
       because the replica and the follower work at different
       drain-source voltages and the 8/4 replica left its mirror in triode
       at the cold crossing.
     - serious
     - Replica and follower at W/L 64/2 and 66/2, so dump sits within about
       1 mV of vring at code 511 at typical and slow.
     - ``dactoggle`` bench; the offset's share was measured at 0.0077 LSB a
       mV.
   * - DAC-3
     - With the dump switch driven from the line and the vring switch from
       one inverter, the element stays on 30 to 62 ps longer than the line,
       and the 511/512 carry read 0.047 to 0.098 LSB above the static mean
       with the dump at vring, over 0.1 LSB with the dump offset.
     - serious
     - Each switch gate has its own inverter, so both switch from sharp
       edges one inverter apart. The carry read 0.004 LSB with the dump at
       vring.
     - ``dactoggle`` bench, row ``dac_dither_error``.
   * - DAC-4
     - In the kit's device subcircuits ``mult`` scales only the mismatch
       term, so weights written with ``mult`` alone carry one unit's current.
     - moderate
     - The kit's xschem symbols write both ``mult`` and ``m``; every weighted
       device in the netlist carries both.
     - ``dac`` bench transfer (LSB 0.238 uA at typical) and its 30 mismatch
       samples.
   * - DAC-5
     - The source gate line holds about 113 pF and settles in about 3.7 us
       from a cold start, which the plan did not state.
     - minor
     - The sequencer waits for ``bias_ready`` from the DAC and then
       ``SETTLE`` cycles, 512 (10.2 us) by default (DR-19). The loop decks
       start from the running state.
     - ``coldstart`` bench at every corner; ``logic`` bench case
       ``bias_ready_late``.
   * - DAC-6
     - The plan's mismatch yield was 0.3 %; the worked figure is 0.09 % at
       typical and 1.4 % at -40 C.
     - minor
     - The figure is corrected in the design note. The mismatch run is made
       at typical, as the sign-off configuration draws samples there.
     - ``dac`` bench row ``dac_dnl_mismatch`` (30 samples at typical). The
       cold mismatch run is not made.

6. Review of the calibrating logic
----------------------------------

The plan of the calibrating logic (``doc/notes/logic-plan.md``) went to a
reviewer who read only the specification, the architecture and that plan,
and worked cases through it with small cycle-by-cycle loop calculations of
its own. One change came before the review, from model runs of the first
RTL. The table gives each finding, its fix, and the case that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LOGIC-0
     - After calibration the phase is arbitrary. Pulling up to half a cycle
       in with Ki = Kp/16 charged the integrator by up to 3 % of frequency;
       in model runs over 20 start phases at 800 MHz, eight ended in a
       slipping false lock and four in a loss event.
     - serious
     - The integrator is held until the decisions first change sign, and
       the shift schedule starts then. The same 20 starts locked at cycles
       214 to 372 with no loss.
     - Unit test and model tests of the capture; every cold start of the
       ``logic`` bench.
   * - LOGIC-1
     - With 5 to 5.65 ps rms at the detector, runs of 96 equal decisions
       come about once a millisecond in normal tracking, and each restarted
       the search. A 0.3 % step moves a 256-cycle count by only 0.77 edge,
       so the counter rule of the plan never saw it.
     - serious
     - Loss on a slip of two edges, summed over back-to-back 256-cycle
       windows from the first tracking edge. The equal-run rule stays as a
       backstop of 6,000.
     - ``logic`` bench: 20,000 tracking cycles with no loss, and the 0.3 %
       step flagged and relocked.
   * - LOGIC-2
     - A frequency error equal to the acquisition Kp parks the phase, so the
       capture never ends (17 of 40 starts in the reviewer's runs, and
       every start at exactly 1 % in the model's).
     - moderate
     - The capture ends after 256 decisions at most (since SUP-14, each 256
       equal decisions step the integrator by Kp, and the capture ends
       after 1,024 at most). Both loss rules act in the tracking gear only.
     - Model against RTL comparison with a run of 600 equal decisions.
   * - LOGIC-3
     - The plan did not say how the transistor runs set the override before
       the first decision, nor where a loss goes in override.
     - moderate
     - Register reset values are parameters of the top, which the d_cosim
       wrapper sets. A loss or restart in override reloads the presets. The
       override bit takes effect only at a restart.
     - ``tests/rtl`` d_cosim smoke run and the loop bench; ``logic`` bench
       register case.
   * - LOGIC-4
     - With the divider within a few edges per window of the reference, the
       slope sum's error reaches 1.99/W, so the measured gain could be off
       by 1.6 % at typical gain and 2.7 % at slow-like gain.
     - minor
     - A window within 8 edges of 2048 sends the calibration to codes 128
       and 640, at least 72 codes from the target, where the error is below
       0.1/W.
     - ``logic`` bench: measured K within 1 % in every case, and a target
       at code 256 of a slow-like table, which takes the second pair.
   * - LOGIC-5
     - Unspecified: the preset's sign, the band search's neighbour at the
       ends and ties, nsel = 3, zero DWELL, LOCK_WINDOW and LOSS_RUN, a
       restart during the settle time, the override changed in RUN.
     - minor
     - Each is now stated in the plan: magnitude and sign with overflow as
       a failure, no neighbour beyond bands 0 and 31 and the first band on
       a tie, nsel = 3 ignored, floors of 1, 8 and 16, a restart during the
       settle time taken at its end.
     - ``logic`` bench register case (floors, nsel = 3); out-of-range cases.

7. Findings of the model and ring benches
-----------------------------------------

The model bench, the ring bench and the crossing runs were built after the
plan's review, and each found a fault in the circuits that the earlier
benches could not show. The table gives each with its fix and the run that
covers it. These changes stay within the blocks and ports of the plan.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MODEL-1
     - With the noise sources measured on the typical schematic, the model
       lost lock in the tracking gear at 800 MHz. The ring's whole current is
       a copy of the bias cell's reference through the DAC's base chain, and
       the flicker noise of the beta multiplier and the chain reached the
       DCO at about 100 times the ring's own noise (8.6e5 against 4.5e3
       Hz^2/Hz at 10 kHz). A higher tracking gain could not meet the
       random-jitter and bandwidth rows together.
     - serious
     - Filters on the bias output vbp (about 20 MOhm with a 20 pF MOS
       capacitor, near 400 Hz), on the base source's gate line (about
       10 MOhm with 135 pF, near 120 Hz) and on the span cells' gate line,
       each with a bypass that shorts it while the bias starts.
     - ``model`` bench at every corner, rows ``rj_integrated``,
       ``jtf_bandwidth``, ``jtf_peaking`` and ``lock_time``; the fault
       ``bias_filter`` (CF left out), 33.07, 16.88 and 38.64 ps at typical,
       slow and fast with the kit resistors' noise in the estimate (DR-16),
       before the DAC's gate-line filters (section 10, SUP-15); the fault
       ``base_filter_short`` now moves the row to 517.7, 30.75 and 812.3 ps.
       ``doc/notes/loop-tracking-noise.md``,
       ``doc/notes/dco-current-noise.md`` and
       ``doc/notes/resistor-noise.md``.
   * - RING-1
     - The worst of 30 mismatch samples at typical put the four phases
       5.31 degrees from quadrature against the 4 degree limit, with 7 of 30
       samples over it. The output buffers' level restorers (input pair at
       W/L 2/0.15, mirror at 1/0.3) carried most of it.
     - serious
     - Restorer tail, pair and mirror widened and the mirror lengthened to
       0.45 um. The ring itself is unchanged.
     - ``ring`` bench with 30 fixed-seed samples (row ``quadrature``) and
       without mismatch at every corner (row ``quadrature_systematic``).
       ``doc/notes/ring-quadrature.md``.
   * - MODEL-2
     - The loop bench's model started the phase error from the frequency of
       the logic's reset code rather than the preset code, 1.5 % off, which
       raised the slow corner's model error from 15.8 to 19.0 %.
     - moderate (bench)
     - The model's DCO is set to the preset code before its start phase is
       taken.
     - ``loop`` bench row ``model_agreement``.
       ``doc/notes/model-agreement.md``.
   * - MODEL-3
     - With the quiet bias the model held lock, but the detector's sigma came
       to 5.0 to 6.9 ps (the ring's flicker noise) rather than the plan's
       4 ps. At a tracking Kp K / f of 2.4e-5 the bandwidth fell to 0.51 MHz
       at slow against the 0.5 MHz floor, and lock from the 90 degree start
       took up to 16.26 us against 15 us, because 64-cycle lock windows were
       missed. At 3.6e-5 the bandwidth rose to 2.3 MHz: sigma falls as the
       gain rises, so the bandwidth is steep in the gain.
     - serious
     - Tracking Kp K / f of 2.8e-5 (register ``TRACK_GAIN`` reset 30,065).
       Model runs with each corner's measured sources gave 0.86 to 1.35 MHz,
       at most 0.6 dB of peaking and 12.4 us. With the resized ring's lower
       noise it became 2.0e-5 (reset 21,475, section 10, SUP-11).
     - ``model`` bench rows ``jtf_bandwidth``, ``jtf_peaking`` and
       ``lock_time`` at every corner and rate.
       ``doc/notes/loop-tracking-noise.md``.
   * - CI-1
     - With the model and ring benches added, the full lock run at typical
       (53 minutes in the last CI run) left no room in the CI run's 60
       minutes.
     - serious (process)
     - The specification's two-run form at every corner, with a transistor
       step run for the model comparison. The full run is the bench
       ``lockfull``, recorded by ``make lock-full``.
     - ``loop`` bench at every corner; ``doc/notes/loop-runtime.md``.

8. Review of the model and the corners
--------------------------------------

A second review read the noise estimate, the changed cells (bias filter, DAC
gate-line filters, current-steering DAC) and the model with its comparison,
on the project at the state of the CI run that took 41.6 minutes. It ran
short ngspice runs of the bias and DAC cells, a ``.noise`` run with linear
resistors and the model in Python, one DCO-level run for the supply case,
eight mismatch samples at slow, and read the ring's wire loads against its
bank. The table gives each finding with its fix and the run that covers it.
DR-20, DR-22 to DR-24 and the second part of DR-21 were taken up in the
repair of the bias and the DAC, whose own review is section 10.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - A clean-clone CI run took 41.6 minutes on 8 cores before the
       extracted ring and the OpenROAD flow were added. The startup bench
       spanned about 55 minutes over its corners, and two planted faults on
       the model's row reran the model bench three times each.
     - serious (process)
     - The startup and DCO dither rows moved to the recorded make target
       ``make recorded`` (``runs/recorded/``), one planted fault on the
       model's row in place of two, the model bench's repeated sweeps cut,
       and the loop bench's DCO sweeps replaced by zero-gain runs of its own
       deck. Then the DAC's DC sweeps warm-start from point to point (a
       logic bridge on ``ready``, because the HSPICE compatibility mode
       solved every point as a new operating point), the DAC dithering
       runs end after the five periods that they average, and each DCO
       sweep setting stops after its read. Every binding row stays in CI at every corner it
       names, with its samples.
     - The clean-clone run of ``.ci/run`` on commit bb39f30 took 19.5
       minutes and 132 CPU minutes on 8 cores (``doc/notes/ci-budget.md``);
       the run on commit 1070924 had taken 33.8 minutes and 225.
   * - DR-16
     - The kit's poly resistor bodies carry no thermal noise in ``.noise``,
       so with the bias filter capacitor left out the estimate gave 4.25 ps
       where the filter resistor alone gives about 197 ps.
     - serious
     - Each noise deck adds the missing 4kT/R of every kit resistor from a
       linear stand-in at that resistor's operating point, corner and
       temperature, driven across the kit device by a noiseless controlled
       source (``doc/notes/resistor-noise.md``).
     - Known-answer tests against 4kTR within 1 % at -40, 27 and 125 C, and
       failing cases for a missing or garbled value. The fault
       ``bias_filter`` (CF left out) gave 33.07, 16.88 and 38.64 ps at
       typical, slow and fast against the 12 ps of ``rj_integrated``
       before the DAC's gate-line filters (SUP-15).
   * - DR-17
     - At slow the model missed the transistor step run by 21.69 %. Its DCO
       line came from the DCO-level sweep, 5.8 LSB from the whole loop's at
       slow band 0, and it left out the detector's balance point in the
       loop's frame and the vring lag.
     - serious
     - The model's DCO line comes from zero-gain runs of the loop's own deck
       over ten or more divider periods, and the model carries the balance
       point and the vring lag that zero-gain runs at that corner measure.
     - ``loop`` bench row ``model_agreement`` at every corner (8.59, 0.38 and
       0.56 % at typical, slow and fast in the clean-clone CI run on commit
       1070924; the earlier model gave 11.2 and 19.4 % on the typical and
       slow step runs of the bench's first version), and the recorded tracking-gear comparison ``make
       model-tracking`` (16.28 % of a 15 ps step at typical).
       ``doc/notes/model-agreement.md``, ``doc/notes/model-tracking.md``.
   * - DR-18
     - In steady lock 53 % of 64-decision windows failed the balance rule,
       so the lock time was the schedule plus a geometric tail of failed
       windows. A balance rule also passes a loop that slips with a period
       that divides its window.
     - serious
     - A window of 64 decisions with no run longer than ``LOCK_RUN`` (48),
       at least ``LOCK_CHANGES`` (6) sign changes, no divider slip, and the
       integrator off both ends (section 9). The lock time is the worst of
       1,008 independent model starts at each corner.
     - ``model`` bench at every corner: ``lock_time`` (13.98, 15.28 and
       12.60 us in the clean-clone CI run on commit 1070924; 13.24, 13.44
       and 10.08 us with the hand-over of section 9, in the run on commit
       bb39f30), the missed-lock
       and false-lock rates, and the project row ``lock_false_lock``;
       ``logic`` bench cases for slipping loops, a DAC held at an end and
       a lock within the schedule and one window; the RTL against the
       model.
   * - DR-19
     - From a 1 us supply ramp the DAC current seemed to settle with a 150
       to 180 us time constant after the filters released, +27 LSB when the
       gain windows start, and the logic had no signal that the bias had
       started.
     - serious
     - The tail is the simulator's tolerance: the same cold start reads
       within 0.17 LSB and flat from reltol 1e-4 down, and 1e-5 and 1e-6
       agree within 0.003 LSB. Two small physical tails were removed: the
       span bypass switch now sits in its own p-well (0.41 LSB of leakage at
       slow), and the release capacitors were doubled so the bias filter
       closes after the core has settled. The DAC drives ``bias_ready``,
       the settle counts from it, and a fall of ``bias_ready`` returns the
       sequencer to the settle.
     - ``coldstart`` bench at every corner, rows ``coldstart_settled`` and
       ``coldstart_restart_settled`` (within 0.25 LSB from 512 cycles after
       ``bias_ready``); ``make cold-start`` (``runs/cold-start/``) with the
       bench at default tolerances beside it; ``logic`` bench case
       ``bias_ready_late`` and the fault ``bias_ready_ignored``.
       ``doc/notes/cold-start.md``.
   * - DR-20
     - A 10 mV step on vdda moved the ring by 85 ppm/mV within 100 ns, and
       about 250 ppm/mV once settled, against a tracking step of 28 ppm.
     - serious
     - Measured at every corner, then repaired in part (section 10): the
       bias core and the DAC's mirror chain are cascoded and the base source
       sits behind a wide cascode. The DAC current's settled sensitivity
       fell from 437 to 19.6 ppm/mV at typical and its fast one from 136 to
       16.8, but the fast part still slips the loop. Open, on the pending
       list with three recorded attempts.
     - ``dco`` bench figures ``supply_fast_ppm_per_mv``,
       ``supply_settled_ppm_per_mv`` and ``vddd_delay_ps_per_mv``; project
       rows ``supply_step_error`` and ``supply_step_loss`` (``model``
       bench); ``doc/notes/dco-supply-rejection.md``,
       ``doc/notes/model-supply-step.md``.
   * - DR-21
     - The results quoted the ring's flicker noise as 3.6 of 4.1 ps, which is
       the sum of every linear part, and left the bang-bang remainder
       unnamed. The ring's white figure sits at or past the thermal bound
       of an ideal ring.
     - moderate
     - The model bench prints every part and the remainder, which add in
       quadrature to ``rj_ps``, and the results quote them as printed. The
       second estimate of the ring's white noise is not built yet.
     - ``model`` bench figures ``rj_part_ps_*``; a test of the quadrature
       sum. ``make ring-noise-check`` (``runs/ring-noise-check/``): a seeded
       transient with every ring device's white noise as a cyclostationary
       source agreed with the estimate's white part within 0.6 dB at typical.
       Both methods take the devices' densities from the same ``.noise``
       runs, so the closeness to the thermal bound is not settled by it.
   * - DR-22
     - The full transistor lock and the crossing runs were last recorded
       before the bias and DAC filters and the output buffer change.
     - moderate
     - Both made again once the repair stood. The full run's bound of 240
       cycles fell short of a start that parks the phase capture (SUP-14),
       so it is now 640. At the crossings the DAC's sweep tolerance and a
       cascode line released unsettled were mended, and the detector's
       misses and the DAC's DNL at ss, 125 C with low passives are listed.
     - ``make lock-full`` on f3eef38: lock at cycle 441, 0.847 ps of
       period jitter, 8.891 mW, model within 3.73 %
       (``runs/lock-full/``). ``make crossings`` on d55db52: 8 of 92
       lines missed, all listed (``runs/crossings/summary.md``).
   * - DR-23
     - At slow, band 0 at code 1023, eight mismatch samples gave a mean of
       830.5 MHz with 19.9 MHz of sigma, so the mean less three sigma is
       770.8 MHz.
     - serious
     - The full-scale current's sigma fell from about 4 to 1.9 % at slow
       (larger bias core and mirror units, cascoded chain), and the top of
       the range gained its margin on the ring's side (section 10).
     - Project rows ``range_top_mismatch`` and ``range_bottom_mismatch``
       (``dcorange`` bench, 30 fixed-seed samples, mean less or plus three
       sigma).
   * - DR-24
     - Every ring node carries 2.5 fF of estimated wire load, while the
       drawn node will reach five bank switches and 31 MIM units, 5 to
       10 fF more.
     - moderate (risk)
     - Wire loads from a floorplan of the ring and its bank at the kit's
       wire capacitance, 21 fF a ring node with coupling and vias counted
       (``doc/notes/dco_core-floorplan.md``). The ring was made faster to
       carry them: lvt NMOS, a lighter cross-coupled PMOS and half-width
       bank switches.
     - The range rows with those loads in ``spice/dco.spice``; the range
       rows on the extracted ring once it is drawn.

9. Review of the lock rule
--------------------------

The plan of the lock rule (``doc/notes/lock-rule-plan.md``, then with a
window of 128 decisions, a run bound of 96 and 10 sign changes) went to a
reviewer who read only the specification, the architecture and the plan,
and worked cases in a sampled loop model of its own. Each finding was then
settled on the built rule with the project's bit-true model, and section 9
of the plan gives the runs. The table gives each finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LOCK-1
     - The integrator held at code 0 or 1023 with the target 1e-6 to 1e-4
       beyond that end. The slip crosses the divider's falling edge slowly,
       the edge sum does not move, noise gives enough sign changes, and the
       flag rose over 1 to 4 of 7 to 57 slips in replays of the first rule.
     - serious
     - The window restarts while the integrator is at an end, the flag
       waits 128 cycles off the ends from the preset load and for the run
       at the window's end to end within ``LOCK_RUN``, and an end or a slip
       while locked, or no flag within 4,096 tracking cycles, is a loss.
     - ``logic`` bench case ``dac_end_never_locks``; the model's slipping
       records at every corner (row ``lock_false_lock``); tests of the
       end, hold and timeout against the RTL's bit-true copy.
   * - LOCK-2
     - The worst of 1,008 starts was read as the 1e-3 point, window failures
       were taken as independent, and false locks were counted per window.
     - moderate
     - The lock time is printed as the worst of N independent starts with
       the chance (0.999^N) that it lies below the 0.999 point. Every start
       and slipping record has its own seed, the bench prints the share of
       windows that fail after a failed one, and false flags are counted
       per slipping record.
     - ``model`` bench printout; ``tests/test_model_lockrates.py``.
   * - LOCK-3
     - ``LOSS_RUN`` was not held against the run lengths seen in lock.
     - moderate
     - A model study at the slow corner's noise over 4,000,000 cycles and
       eight seeds gave a longest run of 302 and none of 384, and no loss.
       The plan states ``LOCK_RUN`` (48) < longest run in lock (about 300)
       < ``LOSS_RUN`` (6,000).
     - Model study recorded in the plan, outside CI.
   * - LOCK-4
     - A detector whose decisions do not follow the phase raised the flag,
       which never fell, because a slow slip never reached two edges in a
       256-cycle window.
     - minor
     - From the flag on, the edge sum must stay within two adjacent values,
       so a second slip under the flag is a loss.
     - Model tests of a slip in lock however late; model study.
   * - LOCK-5
     - The plan said the count toggles in lock, which holds only for a
       counter that samples at the edge itself.
     - minor
     - Text corrected. The model's counter samples after a delay drawn
       from each run's seed between 0.3 and 10 ns, and the rates did not
       change with it.
     - Model test of a late counter sample in lock.
   * - LOCK-6
     - The lock registers' edge values were undefined, and a rule that never
       passes would leave the sequence waiting with the flag low.
     - minor
     - Widths, reset values and ranges in the register block, with floors
       and limits on the values in use, and a lock timeout of 4,096
       tracking cycles.
     - ``logic`` bench register case in both write orders; the timeout in
       ``dac_end_never_locks``.
   * - LOCK-7
     - The schedule's 236 cycles were not derived, and nine halvings from
       1 % undershoot the tracking gain.
     - minor
     - The plan lists the gears: tracking starts after the capture (26 or
       27 decisions) and 144 shift cycles, at cycle 172 or 173, and a
       noiseless start flags at 237 to 240.
     - Unit test of the gear schedule.

The built rule gave a lock time of 15.28 us at slow in the clean-clone CI
run on commit 1070924, against 15 us. The slow tail was one run of 285 to
397 equal decisions just after the step to the tracking gear. Each
acquisition gear had Kp / Ki of 16 and lasted 16 cycles, so it handed its
own limit cycle's spread on to the next, and the tracking gear began with
its integrator up to 2.7 tracking Kp off the value that it later held. Ki
now quarters on each halving that brings Kp within 2^``KI_TAPER`` (reset 3)
of the tracking Kp, never below the tracking Ki, which at every corner and
rate applies to gears 6, 7 and 8. The tracking gains and the schedule are
unchanged. The model bench then gave 13.24, 13.44 and 10.08 us at typical,
slow and fast (model with schematic block runs, the same in ``signoff sim
... model`` on commit d7dd9bb and in the clean-clone CI run on commit
bb39f30). The worst of 1,008 starts scatters by about 1 us
from one seed set to the next. Over five seed sets at slow (5,040 starts)
one start passed 15 us with the taper (17.8 us, a DCO frequency excursion
in the tracking gear after a clean hand-over) and three without it, so the
0.999 point stands below the limit, with less margin than the bench's own
seed set shows. Section 11 of ``doc/notes/lock-rule-plan.md`` gives the
study and every schedule that was tried. The taper is covered by the
unit test of the gear schedule with tapers of 0, 3 and 7, the RTL against
the model with the same tapers, and the ``logic`` bench's register case.

10. Review of the supply and range repair
-----------------------------------------

The plan of the repair (``doc/notes/supply-range-plan.md``) went to a
reviewer who read only the specification, the architecture and the plan,
and who ran small ngspice decks of the kit's devices and a sampled loop
model of its own. Each finding was then settled on the built circuits, and
three more came up while they were built (SUP-11 to SUP-13). The table gives
each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SUP-1
     - A plain cascode on the base source cannot reach 5 ppm/mV within the
       0.40 V left at slow: the reviewer's best stack gave 22 ppm/mV of
       current.
     - serious
     - Built as planned, the plain cascode gave 16.8, 103 and 15.2 ppm/mV of
       the DAC current at typical, slow and fast. A gain-boosted cascode
       then held the base path at 1.0 to 2.4 ppm/mV, but its reference
       carried the mirror chain's noise, the DAC's noise rose 1.4 to 1.7
       times and the model's lock time at typical passed its row, so it
       was left out. A filtered reference met the noise in a diagnostic
       deck at 5.2 to 5.4 ppm/mV. Open, with these three attempts; the span
       sources' gate line adds about 11 ppm/mV at slow.
     - ``doc/notes/dco-supply-rejection.md`` sections 4 and 9,
       ``doc/notes/dac-base-booster.md``; rows ``supply_step_error`` and
       ``supply_step_loss``, pending.
   * - SUP-2
     - Nothing between 100 ns and the filters was measured or modelled; a
       settled part of 300 ppm arriving in 1 us gives about 3 ns of phase
       error.
     - serious
     - The model bench measures the DAC current's response to the step
       from 10 ns to 8 ms on the bias and DAC with vring held, and the
       model's DCO follows it through d ln f / d ln I from its own tables.
     - Tests with known first-order and two-pole responses; a 300 ppm part
       through 1 us and 100 us poles in ``tests/test_model_supplystep.py``;
       ``doc/notes/model-supply-step.md``.
   * - SUP-3
     - The tolerance estimate was optimistic with noise: 50 ppm gave an
       ensemble peak of 26 to 32 ps against 25 ps without noise.
     - moderate
     - The figure is the largest value of the mean of 32 noisy runs with
       seed-drawn landing points, both step signs, and a loss in any run
       counts; the longest run of equal decisions is printed against the
       loss rule.
     - ``model`` bench figures ``supply_step_error_ps``,
       ``supply_step_noiseless_ps`` and ``supply_step_equal_run``.
   * - SUP-4
     - Other supply paths were left out: vddd reaches the ring through the
       level restorers' input load, and the settled part was not split by
       device.
     - moderate
     - The dco bench prints the output delay's shift with vddd
       (``vddd_delay_ps_per_mv``, -0.15 to -0.25 ps/mV) and its log the
       ring's own frequency change under the vddd step (-18 to -27 ppm/mV
       before the repair). The DAC's supply bench splits the settled and
       fast parts by path. The ring's vddd sensitivity is open: it needs
       the buffers' input stage off the logic supply.
     - ``dco`` bench; ``dacsupply`` bench (no row);
       ``doc/notes/dco-supply-figures.md``.
   * - SUP-5
     - The matching repair was undersized: a single LVT unit gave a 6.3 %
       current sigma, so each device of the chain needs thousands of
       square microns for 0.6 %.
     - moderate
     - Bias core at L = 4 and cascoded, MCOPY 16 times its former area,
       base units four times their W/L: the full-scale sigma fell to 1.9 %
       at slow, with the bias core's own offset the largest part. The range
       rows hold with it, so the 0.6 % aim is not pursued further.
     - ``dac`` bench samples; rows ``range_top_mismatch`` and
       ``range_bottom_mismatch``.
   * - SUP-6
     - Ten samples leave the three-sigma point loose: a design on the limit
       would pass 55 % of the time.
     - moderate
     - 30 fixed-seed samples for each range row, and a margin well beyond
       the limit.
     - ``dcorange`` bench.
   * - SUP-7
     - Restoring the top with more current raises the bottom of the range.
     - moderate
     - The top was restored on the ring's side (lvt NMOS, lighter
       cross-coupled PMOS, half-width switches), with the DAC's currents
       kept.
     - Rows ``range_low`` and ``range_bottom_mismatch`` at fast.
   * - SUP-8
     - The wire-load method left out coupling between nodes, routes over
       other layers and vias.
     - moderate
     - The floorplan's estimate counts the area and fringe of the layer
       beneath, the sidewall coupling to each neighbour as ground
       capacitance, and six via stacks, rounded up to 21 fF a node.
     - ``doc/notes/dco_core-floorplan.md``; the comparison with the
       extracted ring comes with the layout.
   * - SUP-9
     - Start-up, the cold start and the temperature slope were not checked
       for the new lines.
     - moderate
     - Start-up pull-downs on the cascode gate lines while nd is idle, a
       bypass of the base cascode's filter during start-up, and R1 and R3
       resized so that the DAC current still rises 37.3 % from -40 to
       125 C at typical.
     - Rows ``bias_start``, ``coldstart_settled`` and
       ``coldstart_restart_settled``; ``doc/notes/bias-design.md``.
   * - SUP-10
     - The cascode adds capacitance on vring, and the span sources near
       triode at the top codes threaten DNL and dithering.
     - minor
     - Checked on the built cells.
     - Rows ``dac_dnl_mismatch``, ``dac_dither_error`` and
       ``model_agreement``.
   * - SUP-11
     - The resized ring's flicker noise fell by about 11 dB, the detector's
       gain rose with the smaller jitter at its input, and the
       jitter-transfer bandwidth reached 2.0 to 2.7 MHz against 2 MHz.
     - serious
     - Tracking step Kp K / f of 2.0e-5 in place of 2.8e-5, with Ki at
       Kp / 128 (registers ``TRACK_GAIN``, ``KP_TRACK`` and ``KI_TRACK``).
       The smaller step tolerates less of a supply step (about 3.7 ppm/mV of
       fast sensitivity in place of 4.9).
     - Rows ``jtf_bandwidth``, ``jtf_peaking`` and ``lock_time`` at every
       corner; ``doc/notes/tracking-gains.md``.
   * - SUP-12
     - ngspice picks the kit's model bin by the total width when nf is set
       and evaluates the device per finger. The folded lvt band switch got
       a negative Pclm, and the model bench stopped at typical in a CI run.
     - serious
     - Every folded device is a device of the finger's width with mult
       equal to its fingers, in dco_core, bbpd, outbuf, refbuf and decap.
     - ``doc/notes/device-binning.md``; every bench of those cells.
   * - SUP-13
     - At fast the flat supply run, written with DC sources, took another
       operating point than the step runs, and the bench stopped because
       the two parted by 13 ppm/mV before the step.
     - moderate
     - Every supply run writes both supplies as steps, the flat ones with
       no height.
     - A test that every run writes both supplies alike; the check before
       the step in every run.
   * - SUP-14
     - With the resized ring and the repaired DAC the loop's preset at
       typical and slow lay one acquisition Kp above the target, so the
       proportional path alone held the frequency, the phase stayed 0.5 ns
       off and the capture waited its 256 decisions. The settling run's
       bound of 400 cycles ended in the gears, before lock.
     - moderate
     - The settling run's bound is 640 cycles and the full run's 640, past
       a parked capture and the gears. At slow the capture first ended on
       its bound of 256 with the integrator running from there, the gears
       handed over with it 10 LSB low, and the tracking Ki could not pull
       it in before the bench's loss run of 96 (CI run on ef7112e). Kp
       alone pulls in half a reference cycle within 50 decisions, so 256
       equal decisions mean a parked phase. The integrator now takes one
       Kp step in their direction at that point and the capture goes on,
       up to three such steps, before the gears start in any case.
     - Model tests of the step in both directions and of its bound, the
       model against the RTL with captures of 600 and 1,100 equal
       decisions, and ``lock_every_corner`` met at every corner: flags at
       cycles 438, 469 and 211 at typical, slow and fast (CI run on
       a1e9ae1, schematic).
   * - SUP-15
     - With CF left out of the bias cell, rj_integrated reads 2.86 ps at
       typical: the DAC's new filter on MCOPY's gate keeps the bias core's
       noise out by itself, so the planted fault on the bias filter is no
       longer caught.
     - moderate
     - Listed as a miss on the pending list. The fault
       ``base_filter_short`` (the base line's RB a hundred times too short)
       moves ``rj_integrated`` to 517.7, 30.75 and 812.3 ps at typical,
       slow and fast, so a circuit fault again moves a row of the model.
     - ``faults`` check: ``base_filter_short`` caught, ``bias_filter`` a
       listed miss.
   * - SUP-16
     - With the tracking step at 2.0e-5 the model's slipping case with the
       DAC held at code 1023 and the target 1e-5 beyond it raised one lock
       flag at fast, at N = 12 and 16. The ring's drift carried the loop
       above the target for about 1,500 cycles, so it tracked with the
       integrator between codes 1022.7 and 1024, and then ran out of range.
     - moderate
     - The lock flag waits for the integrator to stay 16 codes or more off
       both ends for the hold of 128 cycles. Once locked, only the ends
       themselves drop the flag. The band search leaves the calibrated code
       hundreds of codes from either end, so the guard costs no real lock.
     - Model tests of the guard at codes 15.9, 16.0, 1007.9 and 1008.0,
       the model against the RTL through the guard to the end, and
       ``lock_false_lock`` 0 at N = 12, 14 and 16 at every corner (CI run
       on a1e9ae1).

11. Review of the repaired bias and DAC
---------------------------------------

A review read a clean clone of commit fc85b84: the loop bench's three
corners with their lock pictures, the dco bench's supply runs, the pending
list, the sign-off configuration and the CI script, and ran the whole CI
once. The table gives each finding with its fix and the run that covers it.
DR-27 and DR-28 concern the project's own supply rows and are taken up once
the specification stands.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - The loop bench preset the integrator to the dco bench's code for
       800 MHz, which lay 21.0, 31.4 and 13.3 LSB above the code at which
       the loop settles on the line of its own zero-gain runs, about one
       acquisition Kp. The proportional step then cancelled the frequency
       error, so the 24-edge transistor run parked and never reached the
       first change of decision, and ``model_error_pct`` (0.98, 3.11 and
       0.76 %) compared only the DCO line and the vring lag.
     - serious
     - Every loop run (settling run, transistor runs and the full run) is
       preset to the code that the loop's own zero-gain line gives for
       800 MHz. The step run starts 0.5 ns off, and the bench fails unless
       it shows the first change of decision and at least eight bang-bang
       cycles after it. The parked start stays as a case of the model's
       tests and of the logic bench.
     - ``loop`` bench figures ``first_change_edge``,
       ``integrator_release_edge`` and ``bang_bang_cycles``; row
       ``model_agreement``; ``doc/notes/loop-step-capture.md``.
   * - DR-26
     - The committed lock picture read "model error 8.59 %" (CI run on
       bb39f30) beside a README figure of 0.98 % (a1e9ae1).
     - minor
     - The loop bench writes the commit and the command of its run into the
       picture's title, and a committed plot is copied from the run whose
       figures stand beside it.
     - The lock picture in ``doc/plots/``, named by its title.
   * - DR-27
     - At slow the DCO moves 65.4 ppm/mV within 100 ns of a 10 mV vdda step,
       because 800 MHz needs vring near 1.28 V and leaves 0.43 V across the
       base source and its cascode.
     - serious
     - Open: a faster ring at a lower vring, then the cascodes that the
       freed headroom allows.
     - Rows ``supply_step_error`` and ``supply_step_loss``, pending.
   * - DR-28
     - A 10 mV vddd step moves the ring by -26.2, -26.8 and -17.0 ppm/mV
       through the supply-dependent input load of the output buffers.
     - serious
     - Open: a first buffer stage on the ring's own supply, and a vddd step
       held in the model as the vdda step is.
     - A project row on the phase error after a vddd step, not yet written.
