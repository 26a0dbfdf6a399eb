Design review
=============

The plan of the loop was reviewed before any circuit was drawn, by readers who had no part in it and who
worked concrete cases through it by calculation. Every finding below was checked against the plan, and the
plan was changed where the finding held. No limit of the specification was eased. The last column names the
run that covers each finding, and says plainly where that run does not exist yet. Parts that are not built
yet are listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At tt and 400 MHz the loop slews ``vctrl`` below the control window within about 110 ns, because a
       starved line slows without bound near threshold. The band search never leaves band 0 and the loop
       locks where the gain gives about 90 MHz of bandwidth.
     - serious
     - A window comparator at 20 % and 80 % of the control window clamps the pump and drives the band
       search. A band ends when ``v_low`` rises while the line is early, or after 64 samples.
     - ``line`` prints the stop voltage and the gain at both thresholds. The model's cold start at 400,
       500 and 640 MHz is not built yet.
   * - DR2
     - A band that cannot reach the period has no exit, so ``cal_fail`` never rises (ss_hot, 640 MHz, an
       extracted band 0 that is 15 % slow).
     - serious
     - ``cal_fail`` when band 0 is late at ``v_high`` or band 3 is early at ``v_low``, and after the last
       band's time-out.
     - Not built yet: the band search, its logic-bench cases and the model scenarios at 350 and 700 MHz.
   * - DR3
     - No reserve for extraction, and the range judged at the wrong points. An extracted line runs at 0.45 to
       0.8 of schematic speed, and a long delay near the stop voltage proves nothing.
     - serious
     - Range taken at the comparator thresholds, with schematic budgets of 1.25 ns (band 0, ss_hot) and
       2.8 ns (band 3, ff_cold), and the lower threshold 0.3 V above the stop voltage.
     - ``line`` at every corner. The crossings and the extracted line are not run yet.
   * - DR4
     - A filter or pump strike of 1 pC moves the line by more than a period at the gain the plan allowed, so
       the loop relocks at twice the period.
     - serious
     - The step is 2π·Q·BW/Icp periods and must stay under half a period, which caps the bandwidth at 9 MHz
       with 120 µA. A lock at twice the period is flagged by the sequence detector and read as late.
     - Not built yet: ``strike_filter``, ``strike_pump`` and the model's filter strike at 640 MHz.
   * - DR5
     - A late strike leaves UP on for a period and the return puts the error on ``ph0`` as a 54 % to 62 %
       duty cycle.
     - serious
     - ``hold`` holds the pump and resets the detector from the gap on. The selector returns only after two
       good periods with tap 8 inside the lock window.
     - Not built yet: ``strike_late`` and ``strike_bias`` with a strike timed to remove a tap 8 edge.
   * - DR6
     - Tap 8 bypassed the tap buffer, so the last phase interval was about 88 ps short.
     - serious
     - Every tap passes an identical, identically loaded tap buffer.
     - ``loop`` prints the eight phase intervals in lock.
   * - DR7
     - The correction circuit loaded some raw taps and not others, for 9 to 19 ps of spacing error.
     - serious
     - Every raw tap carries the same correction-circuit load (two flip-flop data inputs, two clock inputs
       and one inverter), with dummy inverters where tap 8 alone feeds the window samplers.
     - ``line`` carries every tap load. The ``spacing`` mismatch run is not built yet.
   * - DR8
     - Benches that start in lock were defeated by the sequencer's preset and by 16-sample lock counts.
     - serious
     - Benches start in lock with the band override, short lock counts written through the register port,
       and ``vctrl`` by ``.ic``.
     - ``strike_early`` prints ``sel_enable`` at each strike and its switchovers.
   * - DR9
     - The strike measure counted only missing pulses, so an added runt or a phase step was misjudged.
     - serious
     - ``missed`` counts the difference between reference edges and good pulses plus the pulses that are
       not good, in a window for each strike. Duty leaves out cycles that hold a missed pulse.
     - ``tests/test_measure.py``: an extra pulse, a removed pulse and a runt each count, a clock shifted by
       0.3 of a period counts 0, and garbled input fails.
   * - DR10
     - A strike can cut a pulse short without removing its edge, which an edge-only detector never flags.
     - serious
     - Each tap is sampled an eighth of a period after each edge and an eighth before the next.
     - ``strike_early`` strikes in both halves of the period and in both polarities.
   * - DR11
     - Loss of reference was handled late through the logic, and ``locked`` survived the outage.
     - serious
     - ``ref_miss`` raises ``hold`` and blocks the selector within a stage. The logic clears ``locked``
       asynchronously and needs fresh samples after the reference returns.
     - Logic cosimulation deck ``benches/design/logic_cosim.sp``. The transistor run at ss_hot with the
       reference stopped is not built yet.
   * - DR12
     - CI exceeded its CPU budget with strike runs that had to reach lock first.
     - serious
     - Strike runs start in lock and last at most 250 ns; the loop run lasts at most 0.8 µs.
     - The per-bench times in the README, from the CI log.
   * - DR13
     - The switchover count sampled a 6 ns event on a 16 ns clock.
     - minor
     - ``switched`` toggles at each switchover and the register counts toggles.
     - ``benches/design/logic_cosim.sp`` with two and three switchovers within one ``clk_div`` period.

Second review
-------------

A second reading of the plan and the specification gave six more cases. Each is entered here with the
state of the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A filter strike makes the line fast enough to shorten a pulse. The selector moves to the reference
       and ``hold`` stops the pump, so tap 8 never re-enters the lock window, the selector never returns and
       ``locked`` stays high while ``ph1`` to ``ph7`` stay wrong.
     - serious
     - The lock detector drops ``locked`` when ``hold`` stays high for more than 16 samples, so the selector
       returns and the loop reacquires. Steering the pump from ``early`` and ``late`` while the selector
       passes the reference is not built.
     - Still open: no filter-strike run exists yet (``filter_strike_recovery`` in the pending list).
   * - SR2
     - Sampling tap 6 in the middle of its half period leaves no time for the flip-flop, the selector and the
       50 ps margin before the gap reaches tap 8 at 640 MHz and ss_hot.
     - serious
     - Each tap is sampled an eighth of a period after each edge, from tap k-3, so the gap is seen a quarter
       period before it reaches tap 8.
     - The stage 6 strike at 640 MHz and ss_hot is not run yet (``strike_640mhz``).
   * - SR3
     - After a long loss of reference ``vctrl`` has drifted to a rail and the loop restarts from there
       without a preset, and may lock at twice the period or at the fast end.
     - serious
     - Preset and a fresh search from band 0 when the reference returns.
     - Not built yet: it comes with the band search (``ref_return_preset``).
   * - SR4
     - The search can accept a lock point just above the clamp, so a later rise of the supply or a fall in
       temperature moves the threshold past the lock point and the loop loses lock.
     - serious
     - Search thresholds inside the clamps, with room for the drift of supply and temperature, and a drift
       run after lock.
     - Not built yet: it comes with the band search (``search_thresholds``).
   * - SR5
     - One sample in the middle of each half period misses a pulse that a strike cuts short after its
       middle, which reaches ``ph0`` as a 37.5 % pulse.
     - serious
     - Each tap is also sampled an eighth of a period before its next edge.
     - ``strike_early`` strikes a quarter and three quarters into each half period. A sweep of the strike
       time across the period is not run yet (``strike_time_sweep``).
   * - SR6
     - ``ref_miss`` takes an extra or early line edge after a strike for a lost reference, blocks the
       selector when it is needed, freezes the pump and clears ``locked``. At cold start it fires on every
       edge of a fast line.
     - serious
     - ``ref_miss`` is armed only while ``sel_enable`` is high, no gap is flagged and the selector passes
       the line, and its latch clears when ``sel_enable`` falls. The logic's ``freeze`` then holds the
       pump.
     - ``benches/design/correction.sp``, and ``strike_early``, where ``sel_enable`` is high at
       each strike at tt. Detecting a lost reference by a time-out while the loop is unlocked is not
       built yet.
