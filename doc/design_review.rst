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
     - ``line`` prints the stop voltage and the gain at both thresholds, and the ``model`` bench starts
       cold at 400, 500 and 640 MHz at every corner and sweeps 400 to 640 MHz in 2 % steps.
   * - DR2
     - A band that cannot reach the period has no exit, so ``cal_fail`` never rises (ss_hot, 640 MHz, an
       extracted band 0 that is 15 % slow).
     - serious
     - ``cal_fail`` when band 0 is late at ``v_high`` or band 3 is early at ``v_low``, and after the last
       band's time-out.
     - ``make -C rtl test`` (each exit of the search), the logic bench's ``fail_low`` and ``fail_high``
       cases, and the model's scenarios outside the line's range at every corner.
   * - DR3
     - No reserve for extraction, and the range judged at the wrong points. An extracted line runs at 0.45 to
       0.8 of schematic speed, and a long delay near the stop voltage proves nothing.
     - serious
     - Range taken at the comparator thresholds, with schematic budgets of 1.25 ns (band 0, ss_hot) and
       2.8 ns (band 3, ff_cold), and the lower threshold 0.3 V above the stop voltage.
     - ``line`` at every corner, with the project rows ``line_budget_fast``, ``line_budget_slow`` and
       ``line_stop_margin``. The budgets were not met by the first line (1.555 ns at ss_hot, 2.68 ns at
       ff_cold) and are met by the present one (1.248 ns at ss_hot and 3.03 ns at ff_cold, 0.63 V or more above a stop voltage of 0 V, CI). At the ff_hot crossing band 3 loses an edge
       at the lower threshold, which is listed in ``signoff/pending``. The extracted line is not drawn yet.
   * - DR4
     - A filter or pump strike of 1 pC moves the line by more than a period at the gain the plan allowed, so
       the loop relocks at twice the period.
     - serious
     - The step is 2π·Q·BW/Icp periods and must stay under half a period, which caps the bandwidth at 9 MHz
       with 120 µA. A lock at twice the period is flagged by the sequence detector and read as late.
     - ``strike_filter`` and ``strike_pump``, run at tt and not yet in CI: a 1 pC filter strike stepped
       ``vctrl`` by 175 mV and lost no pulse (``signoff/pending``), and the model's filter strikes at
       640 MHz at every corner.
   * - DR5
     - A late strike leaves UP on for a period and the return puts the error on ``ph0`` as a 54 % to 62 %
       duty cycle.
     - serious
     - ``hold`` holds the pump and resets the detector from the gap on. The selector returns only after two
       good periods with tap 8 inside the lock window.
     - ``strike_late`` (a strike timed to remove a tap-8 edge) and ``strike_bias``, run at tt and not yet
       in CI. Both missed 2 pulses at tt against a limit of 1 (``signoff/pending``).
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
     - ``line`` carries every tap load, and ``spacing`` runs 30 mismatch samples at tt.
   * - DR8
     - Benches that start in lock were defeated by the sequencer's preset and by 16-sample lock counts.
     - serious
     - Benches start in lock with the band override, short lock counts written through the register port,
       and ``vctrl`` by ``.ic``.
     - ``strike_early`` prints ``sel_enable`` at each strike and its switchovers.
   * - DR9
     - The strike measure counted only missing pulses, so an added runt or a phase step was misjudged.
     - serious
     - ``missed`` first counted the difference between reference edges and good pulses plus the pulses
       that are not good, which CR12 and CP4 found wrong. It now counts the reference slots that do not
       hold exactly one good pulse. Duty leaves out cycles that hold a missed pulse.
     - ``tests/test_measure.py``: an extra pulse, a removed pulse, a runt and a split pulse each count
       once, a lost pulse with an extra one elsewhere counts twice, a phase step of 0.3 of a period
       counts 0, and garbled input fails.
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
     - Logic cosimulation deck ``benches/design/logic_cosim.sp``, ``make -C rtl test`` and the model's
       ``reference_loss_*`` scenarios. A transistor run with the reference stopped is not built yet.
   * - DR12
     - CI exceeded its CPU budget with strike runs that had to reach lock first.
     - serious
     - Strike runs start in lock and last at most 250 ns. The loop run was first capped at 0.8 µs, and
       PR4 replaced the cap by a run until settled, up to 1.3 µs.
     - Not met. The per-bench times are in the README, from one CI run. The strike run lasts 196 ns and
       starts 6 to 28 ps from lock, and its line-alone search takes 8 to 14 % of the bench's wall time
       (``strike_early``, CI). The loop runs 398 to 610 ns. The whole CI run took about 71 minutes on 8
       cores, far over the 180 CPU-minutes of this fix, with four strike benches left out (FR11, CR14).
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
       returns and the loop reacquires. The pump is also steered back toward the window by one small
       charge packet a period while the selector passes the reference.
     - ``strike_filter`` at tt (not yet in CI) lost no pulse, and the steering brought the line back in
       13 periods, but two windows ended 55 and 74 ps out of lock because ``pbias`` trails ``vctrl``. The
       model's filter strikes at 640 MHz pass at tt and ss_hot and fail at ff_cold, where the step
       detector gives no sign (``signoff/pending``).
   * - SR2
     - Sampling tap 6 in the middle of its half period leaves no time for the flip-flop, the selector and the
       50 ps margin before the gap reaches tap 8 at 640 MHz and ss_hot.
     - serious
     - Each tap is sampled an eighth of a period after each edge, from tap k-3, so the gap is seen a quarter
       period before it reaches tap 8.
     - The stage 6 strike at 640 MHz and ss_hot was run once through ``signoff sim`` on the strike bench's
       stage-6 plan. It lost no pulse, but the selector reached the reference only 22 ps ahead of the gap
       at tap buffer 8, against 50 ps (``strike_640mhz`` in the pending list). The late request's own
       branch (CR4) is the fix that is planned.
   * - SR3
     - After a long loss of reference ``vctrl`` has drifted to a rail and the loop restarts from there
       without a preset, and may lock at twice the period or at the fast end.
     - serious
     - Preset and a fresh search from band 0 when the reference returns.
     - ``make -C rtl test`` (reference lost while locked and while searching, each followed by a preset
       and a new search), and the model's ``reference_loss_*`` scenarios.
   * - SR4
     - The search can accept a lock point just above the clamp, so a later rise of the supply or a fall in
       temperature moves the threshold past the lock point and the loop loses lock.
     - serious
     - Search thresholds inside the clamps, with room for the drift of supply and temperature, and a drift
       run after lock.
     - The window comparator has ``s_low`` and ``s_high`` at 13/30 and 17/30 of vdd; ``make -C rtl test``;
       the model's ``drift_slow`` and ``drift_fast`` scenarios hold lock or search again.
   * - SR5
     - One sample in the middle of each half period misses a pulse that a strike cuts short after its
       middle, which reaches ``ph0`` as a 37.5 % pulse.
     - serious
     - Each tap is also sampled an eighth of a period before its next edge.
     - ``strike_early`` strikes stages 6 and 1 at four times across the period each, in both polarities
       (CI at tt, ss_hot and ff_cold). The sweep of every node at sixteen times a period is not built yet
       (``strike_sweep`` in the pending list). Moves of an edge by less than an eighth of a period still
       pass unseen (CR3).
   * - SR6
     - ``ref_miss`` takes an extra or early line edge after a strike for a lost reference, blocks the
       selector when it is needed, freezes the pump and clears ``locked``. At cold start it fires on every
       edge of a fast line.
     - serious
     - ``ref_miss`` is armed only while ``sel_enable`` is high, no gap is flagged and the selector passes
       the line, and its latch clears when ``sel_enable`` falls. A lost reference is judged by the
       activity detector's ``present``, which works without ``clk_div``.
     - ``benches/design/correction.sp``, ``benches/design/ref_detect.sp``, and ``strike_early``, where
       ``sel_enable`` is high at each strike at every corner.

Review of the first loop
------------------------

The first transistor loop, locked at tt in band 1, was read block by block and checked with short block
simulations at single corners. The cases below are the ones that held, each with the state of the design
as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR1
     - Band 0 gives 1.555 ns at the upper threshold at ss_hot, against 1.5625 ns at 640 MHz and a 1.25 ns
       budget, so comparator offset can clamp the up current in lock and an extracted line misses the row.
     - serious
     - Band 0 made faster, so that it gives at most 1.25 ns on the schematic at ss_hot.
     - ``line`` at every corner, with the project row ``line_budget_fast``. Band 0 gives 0.937, 1.248 and 0.692 ns at tt, ss_hot and ff_cold (CI).
   * - FR2
     - The slow end is set by an always-on NMOS with its gate at vdd. Band 3 passes no pulse at the lower
       threshold at ss_hot, bands 2 and 3 swallow the first edge up to 0.8 V there, and band 3 gives only
       2.68 ns at ff_cold.
     - serious
     - A slow-end current referenced to a poly resistor, shared as ``nslow`` and filtered in every stage.
       Every band must pass pulses of at least 40 % of the period from 0.23 V below the lower clamp up.
     - ``line`` at every corner, with the project rows ``line_budget_slow``, ``line_pulse`` and
       ``line_stop_margin``. Every band passes pulses down to 0 V, the narrowest pulse is 46.2 % or more, and band 3 gives
       3.03 ns at ff_cold (CI). At the ff_hot crossing band 3 stops at 0.529 V. One attempt at the cause (replica
       devices built from the stage's own fingers) mended ff_hot but lost band 3's edge at ss_hot and was
       taken back (``doc/failures.rst``, ``signoff/pending``).
   * - FR3
     - The ``ph7`` to ``ph0`` interval is 14 ps long, because only the ``ph0`` path carries the detector's
       feedback input and a correction-circuit gate, and stage 1 and the reference replica see the
       receiver's sharper edges.
     - serious
     - Dummy copies of every ``ph0``-path load on the other phases and the replica, one replica buffer on
       ``tap0``, and a dummy stage ahead of stage 1 inside the line.
     - ``benches/design/phases.sp`` (open loop, worst interval error 1.34 ps at tt, 0.66 ps at ss_hot and
       1.13 ps at ff_cold), and ``loop`` in lock with the project row ``phase_intervals``. In lock the worst interval error is 4.1 ps at tt (CI).
   * - FR4
     - One 1 pC strike on the shared ``pbias`` stalls the whole line, losing three output pulses and
       leaving tap 8 690 ps late.
     - serious
     - ``pbias`` from an NMOS follower matched to the replica's own, with a short resistor in each stage, so
       the shared node has a low impedance. ``nslow`` carries 3 pF and a 40 ns filter in each stage and in
       the replica.
     - ``benches/design/bias_strike.sp`` (open loop, vctrl held). Not met in the closed loop:
       ``strike_bias``, run at tt and not yet in CI, lost 2 pulses for ``pbias`` struck up, because the
       whole line slows at once and the selector moved 539 ps after the gap reached tap buffer 8.
   * - FR5
     - A filter strike moves the line by 0.30 to 0.38 of a period, and the switchover then holds the pump
       with tap 8 outside the lock window, so the selector never returns until the lock detector times out.
     - serious
     - Steering the pump from ``early`` and ``late`` while the selector passes the reference.
     - One MIM packet of about 0.1 pC a period, steered by ``early`` and ``late`` while ``hold`` is high
       (``benches/design/pump.sp``, 76 to 138 fC at tt). The loop draws 5.64 mW at tt with it (``loop``,
       CI), after the detector copies on the phases stopped pulsing. Not yet shown in the closed loop. The
       ``strike_filter`` figures quoted before (the line back in 13 periods after a 175 mV step) came
       from a 274 ns run of an earlier revision that the present bench cannot make, and the bench is not
       in CI (CR5, CR15).
   * - FR6
     - The sequencer has no band search and no ``cal_fail``, so the loop sits in band 0 at ss_hot and
       ff_cold, and a calibration that cannot succeed goes unreported.
     - serious
     - Band search from band 0 with search thresholds inside the clamps, a 64-sample time-out a band, and
       ``cal_fail``.
     - ``make -C rtl test`` (cases for each exit of the search, and for ``cal_fail`` by band 3's time-out
       and by band 0 late at ``v_high``); ``loop`` starts in the band that the same rule picks from an
       open-loop search. The ``model`` bench starts cold at 400, 500 and 640 MHz at every corner.
   * - FR7
     - A lost reference is not handled while unlocked, because ``clk_div`` stops with it and ``ref_miss``
       is armed only in lock, and nothing restarts on its return.
     - serious
     - The reference activity detector ``ref_detect`` gives ``present`` without ``clk_div``. A fall of
       ``present`` freezes the pump and clears ``locked``, and the return presets and searches again.
     - ``benches/design/ref_detect.sp`` (time-out 4.93 ns at tt, 6.02 ns at ss_hot, 4.05 ns at ff_cold,
       4.38 ns at ss_cold and 5.96 ns at ff_hot, no fall at 400 or 640 MHz with a 40/60 reference) and
       ``make -C rtl test``. The model's scenarios of a lost reference pass.
   * - FR8
     - The ``hold`` mask is two cycles out of step with the synchronised ``early`` and ``late``, raw ``hold``
       reaches flip-flop data pins, and two ``hold`` pulses in one ``clk_div`` period cancel.
     - serious
     - ``hold`` is counted by a Gray counter that it clocks, and the count passes the same synchroniser as
       ``early`` and ``late``.
     - ``make -C rtl test``: ``hold`` and ``late`` together, two pulses in one period, and ``hold`` stuck.
   * - FR9
     - The switchover count triples when ``switched`` is high at reset release.
     - serious
     - Rises and falls of ``switched`` are counted apart and added, so the level at reset does not count.
     - ``make -C rtl test``: reset released with ``switched`` high, and back-to-back switchovers.
   * - FR10
     - The logic leaves reset disabled, so a cold start needs a register write, and the reset test sees only
       an idle block.
     - serious
     - The logic leaves reset enabled and presets and searches at once.
     - ``make -C rtl reset`` runs preset, search and lock and finds no unknown output (16 bits checked).
   * - FR11
     - CI took 61 minutes with three benches, and each loop run 37.5 to 60 minutes.
     - serious
     - KLU, and loop and strike runs that start from an open-loop search in the same bench, with the band
       strapped and ``vctrl`` set by ``.ic``.
     - Not met. The per-bench times are in the README, from one CI run of this revision, which took about
       71 minutes. The strapped start now raises ``start`` near 40 ns instead of 104 ns, the strike run
       lasts 196 ns instead of 250, and the model bench takes 8 to 11 minutes instead of 20 to 27, but the
       loop runs still took 55 to 69 minutes, because every deck with the logic runs at ``trtol`` 1. The
       two-run scheme is not built, and four strike benches are kept out of CI (``signoff/pending``).

Review of the changed plan
--------------------------

The fixes above changed the plan, and the changed parts were read once more by calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR1
     - A ``ref_miss`` that freezes and restarts the loop whether locked or not stops every cold start,
       because tap 8 rises three stages before the next reference edge after a preset.
     - serious
     - Only a fall of ``present`` freezes the pump and starts a new search. A ``ref_miss`` in lock clears
       ``locked`` and the loop resumes in its band and ``vctrl``.
     - The logic's part by ``make -C rtl test`` (``ref_miss`` with ``present`` high resumes with no
       preset) and the model's ``missing_edge`` case. The selector's blocking by
       ``benches/design/correction.sp`` at tt, ss_cold and ff_hot, where ``ref_miss`` blocks the selector
       only when no reference edge comes within half a period of tap 8. No strike bench in CI yet prints
       ``ref_miss``, ``freeze`` and ``preset`` for a filter or late strike (``strike_filter`` and
       ``strike_late`` are not in CI).
   * - PR2
     - A +1 pC filter strike speeds every stage, and the narrowest pulse appears only at taps 7 and 8, too
       late for the sequence detector.
     - serious
     - A control step detector on ``vctrl`` that moves the selector to the reference.
     - ``benches/design/step_detect.sp`` (answer 0.7 to 2.0 ns after a 1 pC filter strike) and
       ``strike_filter`` at tt, which lost no pulse (not yet in CI).
   * - PR3
     - Search thresholds that reject a lock outside them leave no accepted span at the fast end and gaps at
       the band boundaries, and a -1 pC filter strike lands up to 0.18 V below ``v_low``.
     - serious
     - A lock anywhere between the clamps is accepted. Below ``s_low`` the next band is tried, and the
       first band found at or above ``s_low`` is kept, or the earlier one if the next is late at
       ``v_high``. The narrowest-pulse budget starts 0.23 V below ``v_low``.
     - ``make -C rtl test``; ``line`` prints the narrowest pulse (project row ``line_pulse``); the
       ``model`` bench sweeps 400 to 640 MHz in 2 % steps at every corner and prints band and lock
       ``vctrl``.
   * - PR4
     - A 0.4 µs cap on the loop run leaves no room to settle at a 1 MHz bandwidth and then hold for 300 ns.
     - serious
     - The run goes on until the phase error has stayed under 50 ps for 300 ns, up to 1.3 µs.
     - ``loop`` prints its simulated length, CPU time a ns and wall time at each corner. It stops itself
       once the error has held, so no estimate of the settling time is needed.
   * - PR5
     - With the logic leaving reset enabled, the first preset pulls ``vctrl`` off every bench's ``.ic``.
     - serious
     - Strap inputs sampled while ``rst_n`` is low force a band and skip the first preset.
     - ``make -C rtl test`` (``preset`` never rises with the strap set), and ``loop`` and
       ``strike_early``, which fail if ``preset`` rises.
   * - PR6
     - A ``hold`` that sticks keeps ``locked`` high for good, the shared slow-end bias is a second
       ``pbias``, and the pump has no input for the steered charge.
     - minor
     - At most 16 masked samples in a row, ``nslow`` filtered in every stage like ``pbias``, and
       steering inputs on the pump.
     - ``make -C rtl test`` (``hold`` stuck drops ``locked``); ``benches/design/bias_strike.sp`` strikes
       ``nslow``.

Review of logic, model and corners
----------------------------------

The revision with the band search, the model and the corner runs was read block by block, with runs of the
landed benches at single corners, short block decks and a profile of the loop deck. The cases below are the
ones that held, each with the state of the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - 1 pC on the activity detector's output or timing node holds ``present`` low for 1 to 1.7 ns. The
       logic counts every fall, so it freezes the pump, drops ``locked`` and presets into a new search,
       which leaves ``ph0`` out of lock for microseconds.
     - serious
     - Two independent activity detectors, and a loss of the reference only when both report it.
     - The logic takes ``present_a`` and ``present_b`` and acts only when both are low (``make -C rtl test``, where one input low for 2 ns or 100 ns changes nothing and both low freeze at once, and the model's ``activity_fall_a`` and ``activity_fall_b_640`` scenarios and the logic bench's ``activity_fall_a``, which hold).
       The top level still has one detector and feeds both inputs from it, and ``strike_detector`` is not
       built, so the circuit's side is open.
   * - CR2
     - A strike on ``pbias`` or ``nslow`` moves every stage at once. ``pbias`` is driven by a class-A
       follower that sinks only about 100 µA, so an upward hit takes over 5 ns to clear, and the per-stage
       filters on ``nslow`` stretch a downward hit for tens of ns.
     - serious
     - Both bias nodes held at a low impedance in both directions, so 1 pC moves tap 8 by less than a tenth
       of a period, with any added pole above five times the loop bandwidth.
     - Not built. ``strike_bias`` missed 2 at tt on an earlier revision and is not in CI.
   * - CR3
     - A stage strike that moves a tap edge by 5 to 12.5 % of the period passes between the samplers, which
       sit an eighth of a period from each edge, and reaches ``ph0`` as a 44 % pulse with no switchover.
     - serious
     - ``ph0``'s fall timed from its own rise by half a period from the line, so a moved edge shifts a
       whole pulse, and samplers on the stages' mid nodes for every larger move, with thresholds from the
       measured spread of edges.
     - Not built.
   * - CR4
     - The late request waits behind every other request in the same set stack, about 170 ps, so a tap-8
       edge held back at 640 MHz leaves a 39 % ``ph0`` pulse, and a stage-6 strike at ss_hot reaches the
       reference only 22 ps ahead of the gap.
     - serious
     - A full-width set branch of its own for a tap 8 still low at the reference edge, gated by the
       reference's high half.
     - Not built. The model's ``strike_late_640`` still fails its assertion (``signoff/pending``).
   * - CR5
     - A filter strike at ss_hot is caught 1.19 ns after its gap, leaves a 39 % runt and, in another
       window, a 62 % duty cycle that is not recovered in 16 periods.
     - serious
     - The step detector trips within a stage at every corner and gives the step's sign, and the steered
       recovery returns inside the lock detector's time-out at the slowest bandwidth.
     - Not built. ``strike_filter`` is not in CI.
   * - CR6
     - Four whole detectors held as dummy loads on ``ph1`` to ``ph7`` are a sixth of the loop's devices,
       draw power and still load those phases 3 ps differently from ``ph0``.
     - serious
     - A copy of the detector's input gates alone on each phase, trimmed to the running detector's load.
     - ``blocks/pfd_load.spice`` on ``ph1`` to ``ph7``, whose edges lie 0.6 and 1.3 ps behind the running detector's input (``benches/design/pfd_copies.sp``, tt), so no trim was needed. The worst phase interval error in lock is 1.19 ps at tt and 2.09 ps at ff_cold (``loop``, signoff sim at revision 3dd2af7).
   * - CR7
     - The detector's minimum pulse reaches the model through a ``real`` port driven by a package
       parameter, which Icarus 13 leaves at 0, so the model never pumps down while ``v_high`` blocks up and
       misses the pump mismatch over the reset pulse.
     - serious
     - Block values enter as parameters or variables, the model prints every value it used, and the bench
       stops where one differs from the measured value.
     - The ``model`` bench compares every value that the model prints with the one it measured, and fails where one differs or is missing (``tests/test_model_bench.py``, with ``tests/cases/real_port.sv`` showing the Icarus fault). The correction circuit's lock window and flag delays are measured at the corner, which puts the late path at 318, 417 and 237 ps at tt, ss_hot and ff_cold (``model``, signoff sim). With the pulse, ``fail_high`` ends in band 3. The agreement run now starts at the line-alone lock point, steps once the error has stayed within 6 ps for four periods, and must be within 10 ps of lock at the step, which it was at tt, ss_hot and ff_cold (4.9, 4.1 and -2.9 ps, ``agreement``, signoff sim, revision d1c174a).
   * - CR8
     - The search accepts a lock with a clamp flag up. At ss_hot and 640 MHz a band 0 up to 90 ps slow at
       ``v_high`` reads as locked, with up to 90 ps of static error.
     - serious
     - During the search a lock counts only with both clamp flags low. Once running, only a clamp that
       outlasts the steered recovery with ``hold`` low leads to a new search (CP3).
     - ``make -C rtl test``, the logic bench's clamp cases and the model's ``clamp_fast`` and ``clamp_slow`` scenarios, which hold at tt and ss_hot (``model``, signoff sim). A lock held a few mV inside a clamp is caught by counting the flags' rises between samples (``doc/failures.rst``). In the run state a clamp that chatters between samples counts as persisting, and only eight quiet samples in a row clear the count, so the logic bench's ``clamp_persist_run`` searches again (``logic``, signoff sim at revision 19f8dc6, and a unit test of the chattering case).
   * - CR9
     - A line longer than a period when the detector arms can lock at twice the period, because the first
       feedback edge is the copy of the reference edge before the arming one.
     - serious
     - The line is emptied before ``start`` rises and its input gate and the detector's arming are retimed
       by one flop on the reference, so the first feedback edge is the copy of the arming edge.
     - The line gate (``blocks/line_gate.spice``) and the model's gated line. The model's ``long_line_band2`` and ``long_line_band3`` scenarios lock at one period at tt and ss_hot (``model``, signoff sim). On transistors a strapped start in band 2 at tt with the line 0.79 ns past a period locked at one period in 108 ns with 3.3 ps of static error, but the same start without the gate locked too, so no transistor run shows the fault yet. A start in band 3 at ff_cold from the lower clamp, with the line about 3 ns long, locked at one period in 82 ns (``loop`` with ``LOOP_START``, signoff sim at revision 96dec6f). The gated start exposed a fault of the detector's arming after a ``hold`` in the search. The detector now clears its arming on ``hold`` while ``sel_enable`` is low, which brings ``step_400`` at tt and ``sweep_549`` at ff_cold to lock (``benches/design/pfd.sp`` at three corners and ``model``, signoff sim at revision 8f0ab63).
   * - CR10
     - The search never reads ``s_high``, so a band that locks just below ``s_low`` is left for the next one
       even when that one locks above ``s_high``.
     - serious
     - The search compares both candidates and keeps the one nearer mid-window.
     - ``make -C rtl test`` and the logic bench's ``adjacent_bands`` case (band 0 below ``s_low``, band 1 above ``s_high``, back to band 0).
   * - CR11
     - The model's assertions miss what they exist for (``present`` read on the edge that sets it, no count
       of ``ph0`` pulses while the selector passes the reference, no upper bound on a pulse), and 49 of 55
       scenarios print a verdict that no figure reads.
     - serious
     - Count ``ph0`` pulses against reference edges while the selector passes the reference, bound pulses
       at 60 % as well as 40 %, and print the scenarios that missed as a figure with a project row at 0.
     - The ``model`` bench at every corner, with a slot count of ``ph0`` pulses while the selector passes the reference, bounds at 40 % and 60 %, ``present`` read on its fall, and ``scenario_misses`` with the project row ``scenario_misses`` at 0. The row is missed (``signoff/pending``), mostly by the correction circuit's late path (CR4).
   * - CR12
     - The strike measure adds the shortfall of good pulses to the count of bad ones, so one runt reads 2
       against a row that allows 1.
     - serious
     - ``missed`` counts the reference slots that do not hold exactly one good pulse (CP4).
     - ``tests/test_measure.py`` (a runt, a lost pulse, an added glitch, a split pulse, a lost pulse with an extra good or runt pulse elsewhere, phase steps of 0.3 of a period, garbled input) and ``tests/test_strike_post.py``.
   * - CR13
     - Decks without an XSPICE device run at ngspice's default ``trtol`` of 7, which moved loop edges by
       18 ps and one phase interval by 5 ps.
     - serious
     - Every transient deck sets ``trtol=1``.
     - Not built for every deck yet (the loop and strike decks hold XSPICE devices and run at 1).
   * - CR14
     - The run cost cannot hold every row. CI took 71 minutes without four strike benches, each strike run
       spends half its length reaching lock, each ngspice start spends 35 to 55 s in the operating point,
       and every node is saved.
     - serious
     - Fewer idle devices, saved vectors only, one start-up a corner shared by its strike plans, CI
       strikes on one node a block, line-alone searches, shorter loop runs, and a core-minute budget for
       every bench summing to 480.
     - In part. The phases carry detector input copies (CR6), the loop deck saves only its written vectors, the loop's search runs on the line alone and its first look comes at the predicted settling, which took the loop at tt from 97 to 45 minutes (``loop``, signoff sim at revision 3dd2af7). The strike benches still run one start-up a plan, and the strike plans other than ``strike_early`` are not in CI. The README's time table comes from one CI run.
   * - CR15
     - Four strike benches out of CI quote results of an earlier revision, and four more have neither a
       bench nor a pending row.
     - serious
     - Every strike bench in the configuration, and every row or bench not built in ``signoff/pending``
       with the revision behind each figure.
     - ``signoff/pending`` names every bench and row not built, the four tabled strike benches among them, and the revision behind each figure it quotes. The strike benches are still out of CI (CR14).
   * - CR16
     - The README's commands fail on a plain Debian machine, where ``pip install`` is refused, and ngspice
       is checked for presence only.
     - minor
     - The install tries the Debian package, then ``pip`` for another interpreter, checks each import, and
       checks for ngspice 45 with ``vlnggen``. ``HOME`` is set before the install.
     - ``tools/install.sh`` was run here with each tool hidden in turn, with Debian's interpreter and a stand-in ``apt-get``, and in a fresh virtual environment with an empty ``HOME``; ``.ci/run`` sets ``HOME`` first.
   * - CR17
     - The loop's power leaves out the logic, whose 198 flops take every ``clk_div`` edge and add 0.60 mW.
     - minor
     - One clock gate, open only when some flop's next value differs.
     - ``loop`` ``power_mw``, with the logic from its synthesised cells.

Review of the second changed plan
---------------------------------

The fixes above were read once more by calculation against the landed circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CP1
     - Samplers 3 % of a period from an edge would false-alarm in lock, because mismatch, the mid-node
       clocks' own spread, setup drift and jitter spread the edges by about 60 ps at 640 MHz.
     - serious
     - ``ph0``'s fall timed from its own rise, and thresholds from the measured spread, with ``loop``
       printing the switchovers in lock.
     - Not built.
   * - CP2
     - The time rules cannot carry every locked row: about 790 core-minutes, or 100 minutes on 8 cores.
     - serious
     - A core-minute budget for every bench summing to 480, strikes at the times the rows need, one
       start-up a corner, loop runs ending 200 ns after settling.
     - Not built.
   * - CP3
     - Refusing every lock with a clamp flag up would turn a filter strike near a clamp into a restart and
       a 10 µs search, because 1 pC at ff_cold moves ``vctrl`` 0.225 V against 0.267 V from centre to
       clamp.
     - serious
     - The clamp rule applies to a lock accepted during the search. Once running, only a clamp that
       persists past the recovery's time-out with ``hold`` low restarts.
     - ``make -C rtl test`` and the logic bench's ``clamp_touch_run`` and ``clamp_touch_strike`` (no new search, lock kept), and ``clamp_persist_run`` (a clamp held in the run searches again, as in CR8).
   * - CP4
     - The first corrected count still miscounts a lost pulse with an extra one elsewhere, a lost pulse
       with an extra runt, and a pulse split into two runts.
     - serious
     - Slot counting, as in CR12.
     - As CR12.
   * - CP5
     - No 3 ns qualification of ``present`` has a place to live, because the logic's clock stops with the
       reference and an analog filter is one more node that a strike can hit.
     - serious
     - Two independent activity detectors, and a loss only when both report it.
     - The logic's side as CR1. The second detector is not built.
