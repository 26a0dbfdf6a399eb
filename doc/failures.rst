Design failures
===============

Each entry gives what failed, its cause and the fix. The run that showed it is named where one exists.

Charge pump and detector
------------------------

Up current 6 % below down
   The 20 µA NMOS copy in the source mirror had only 0.53 V across it at tt. The source mirror now uses
   low-threshold devices, which leaves about 1.0 V. Shown by ``benches/design/pump.sp`` at tt.

Charge of an up and down pair 50 to 65 ps off
   The drain nodes of the current sources floated while both steering switches were off, and were then
   recharged from ``vctrl``. The steering is now driven by NOR and NAND latches that switch the ``vctrl``
   switch at equal depth on both edges and overlap the dummy switch. The pull-up width on ``down_on_b`` is
   trimmed to 0.84 µm. Shown by ``benches/design/pump.sp`` at tt.

Detector never armed, and no pulses at ff and -55 °C
   The set node lost to its NMOS keeper. Long keepers then slowed the outputs through their gate
   capacitance. The keepers are now W = 0.42 µm with L = 0.5 µm (PMOS) and L = 1 µm (NMOS), the load devices
   are wider, and the two reset-delay inverters were removed. Shown by ``benches/design/pfd.sp`` at ff,
   1.89 V and -55 °C.

Detector armed through a hold in the search
   The search before the model scenario ``step_400`` ended in ``cal_fail`` in band 0 at ``v_high`` at tt,
   and ``sweep_549`` ended the same way at ff_cold (``model``, signoff sim at revision a9d2c73). In the
   model at tt the missing-reference hold, latched when the reference of the previous scenario stopped in
   lock, stayed high until 5.9 ns after ``start``, and the detector armed during it and stayed armed. Its
   first edge after the hold was then a reference edge, which paired the 0.94 ns line of band 0 with its own
   reference edge instead of the next one, and ``up`` drove the line to the fast clamp. The arm flop of the
   circuit was cleared only by ``start`` too. With a 1.5 ns line at 500 MHz and a hold in the search, the
   first pulse after the hold was an ``up`` of 1825 ps (``benches/design/pfd.sp``, tt, schematic). The arm
   flop and its twin on ``fb`` are now also cleared while ``hold`` is high and ``sel_enable`` is low, so the
   detector arms again on the first reference edge after such a hold, and the same deck gives a ``dn`` of
   837 ps, about the 500 ps error plus the minimum pulse. In the run state a hold is a switchover with
   ``ph0`` near the reference, and a new arming there would pair a lagging ``ph0`` with the next reference
   edge, so the arming is kept. The clear has its own hold inverter, because on the reset path's ``hold_b``
   its gates slowed the hold edge there from 57.6 to 65.7 ps (tt). The model's detector takes the same rule.
   With both changed, ``step_400`` at tt locks in band 3 and ``sweep_549`` at ff_cold in band 2, and the
   loop bandwidth over 400 to 640 MHz is 5.75 to 6.87 MHz at tt and 9.46 to 12.73 MHz at ff_cold (``model``,
   signoff sim at revision 8f0ab63). ss_hot kept its 2.54 to 3.58 MHz and its five missed scenarios. The minimum pulse, the gain, the arming delay and the first comparisons
   after ``start`` moved by less than 0.01 ps and 0.02 % at tt, ss_hot and ff_cold
   (``benches/design/pfd.sp``, schematic, the old and new detector run side by side at trtol 1).

Detector minimum pulse twice the budget (open)
   The detector's minimum pulse is 349 ps at tt, 448 ps at ss_hot and 295 ps at ff_cold
   (``benches/design/pfd.sp``), against the 150 ps that the static phase error budget assumes. Two
   attempts have been made. A reset taken from early copies of ``up`` and ``dn`` reached 150 ps, but it
   cut the later output before it reached the rail, so the width difference grew to 2.4 times the input
   offset and the loop gain with it (tt). A reset taken from the outputs through a coincidence gate, with
   reset devices about twice as wide, gave 222, 290 and 177 ps with no dead zone, but the loop then drew
   6.02 mW at tt in one CI run (``loop``), over the 6 mW row, because the detector and its four dummy
   copies on the phases all toggle every period. The 350 ps reset was restored. The pump also gives only
   10.0 to 10.9 fC of about 17.5 fC for 150 ps pulses at ss_hot (``benches/design/pump.sp``), so a shorter
   pulse needs faster pump switching first.

Offset fit extrapolated
   The first ``offset`` bench fitted the drift of ``vctrl`` against four feedback offsets whose span did
   not contain the zero, and read 47.4 ps (tt). The offsets were widened, and a pair 8 ps either side of
   the fitted zero now gives the figure. This was a testbench fault.

Offset read before the dummy node settled
   The ``offset`` bench gave -22 ps of systematic offset at tt, which was taken for unequal up and down
   switching. The detector's arming edge gives a 2.3 ns ``dn`` pulse that drove the pump's 0.5 pF dummy
   node 400 mV off ``vctrl``, and it took 25 ns to return, well into the fit. The dummy hold is now
   0.1 pF and the fit starts at the eighth cycle, and the settled first-cut pump gave -1.7 ps. Together
   with a PMOS source mirror of four times the area (the low-threshold device has the kit's widest
   threshold spread) and an up switch trimmed to turn on with the down switch, the worst of 10 samples
   fell from 70.3 to 23.0 ps (``offset``, tt, schematic, five attempts).

Pump bench deck stopped by KLU
   With KLU from the corner header, ``benches/design/pump.sp`` found -40 mA on ``vctrl`` at its 0.9 V
   operating points while every device carried picoamps. The deck now uses the sparse solver.

Delay line
----------

``pbias`` collapsed to 0.35 V
   The regular PMOS has a threshold near 1 V, so a regular-PMOS mirror pulled ``pbias`` far down and left
   no headroom. The PMOS starving devices and the replica diode are now ``pfet_01v8_lvt`` with L = 0.35 µm.
   Shown by ``benches/line.sp`` at tt.

Rise and fall skew in band 3
   The first inverter of each stage is 0.7 times the second, but both carried equal band capacitors, so
   band 3 had about 0.36 ns of skew and the pulses shrank along the line. The first inverter's capacitors
   are now scaled to 0.67 times the area. The deck and corner of that figure were not recorded.

Replica current that moved with the corner
   The first replica kept the stage's W/L but not its L, so the mirror ratio changed across corners. The
   replica is now an exact 0.14 times copy of the pull-down with the stage's own lengths.

Band 3 stops passing pulses at ss_hot
   The slow end of each stage was set by an always-on NMOS with its gate at vdd. Its current spreads about
   2.8 times between ss_hot and ff_cold (``line`` at both corners), so no size kept band 3 alive at the
   lower threshold at ss_hot while reaching 2.8 ns at ff_cold. The slow-end devices now take ``nslow``, a
   current referenced to a poly resistor, and every band passes pulses down to 0 V at tt, ss_hot and
   ff_cold (``line``). The same failure remains at ff, 1.71 V and 125 °C, where band 3 loses an edge at the
   lower threshold (``line`` at ff_hot), because the replica does not sit at the stage's own operating
   point there.

No pulse below the lower threshold
   The first referenced slow end was a 49 µm resistor into a 3/0.5 diode, and its current was far too
   small, so no band passed a pulse at ``v_low`` at tt, ss_hot or ff_cold (``benches/design/line_range.sp``).
   The slow-end devices are now L = 0.3 µm on a 1:20 mirror and carry about the vctrl device's current
   at mid-window.

Delay fixed by the switches
   With P4/N2 switches about 1.06 ns of the 1.33 ns band 0 delay at tt did not depend on vctrl, and band 0
   gave 1.77 ns at ss_hot (``benches/design/line_quick.sp`` at tt and ss_hot). The switches are now P8/N4
   with a 14 µm vctrl device, for 1.24 ns at ss_hot (``line``).

Pulses collapsing in band 3 below the lower threshold
   At ss_hot the tap widths grew about 20 ps a stage until the pulse died (``line_quick.sp``). The first
   inverter was 0.35 times the second with 0.33 times the band capacitors, and the PMOS was weak at the
   slow end. The first inverter is now exactly half of the second, the replica copies the switch PMOS,
   and the replica diode is 0.65 of the scaled PMOS.

Four pulses lost to a strike on ``pbias``
   With 8 ns stage filters and 3.2 pF on the shared node, an upward 1 pC strike lost four tap-8 pulses
   (``benches/design/bias_strike.sp`` at tt). Larger filters (40 ns a stage, 7.2 pF shared) cured the
   strike, but made the next failure.

Bias too slow for the loop
   With the 40 ns stage filters and 7.2 pF on ``pbias`` the line delay reached 63 % of a 20 mV vctrl step
   at once through the NMOS side and then crawled, missing 90 % after 30 ns at tt, ss_hot and ff_cold
   (``benches/design/bias_step.sp``). That is a pole inside a loop of about 6 MHz bandwidth. ``pbias`` now
   comes from an NMOS follower matched to a follower that closes the 1:10 replica through a level shift,
   with a 2 µm resistor in each stage. With eight units of follower current the step reached 90 % in
   2.9 to 5.4 ns at the three corners, and with the five units now used it reaches 90 % in 5.1 ns at tt,
   where ``pbias`` itself reaches 63 % in 1.9 ns (``bias_step.sp``). A 5-transistor amplifier was tried first and lost its tail current at
   ``pbias`` near 0.4 V, and a follower closed straight from the replica drain compressed the
   ``pbias`` curve by 110 mV (scratch decks at tt).

Band 3 pulses narrowed without the stage resistor
   Without a series resistor in each stage the band 3 pulses at ss_hot fell from 47 % to 42 to 44 % of the
   period and the first pulse after start-up was lost (``line_range.sp`` at ss_hot), because every stage's
   switching kick spread over the shared node. A 2 µm resistor in each stage restored 47 to 48 %.

Strike on ``nslow`` reaching ``pbias``
   The replica saw the unfiltered ``nslow`` while the stages see a filtered copy, so a strike on ``nslow``
   pulled ``pbias`` to 0.5 V (``bias_strike.sp`` at tt). The replica now filters ``nslow`` as each stage
   does.

Loop run from a false operating point
   The first loop and search decks of this line used ``reltol=5e-3`` with loose ``abstol`` and
   ``vntol``. ngspice then settled the operating point with ``nslow`` at 0.05 V and ``pbias`` at 0.12 V,
   and the slow bias nodes took microseconds to recover, so the search read stopped bands and the loop at
   tt drifted for 400 ns (``loop`` at tt, and a scratch deck of the search at tt). With the default
   tolerances, or ``reltol=2e-3``, the same deck starts with ``nslow`` at 0.97 V and ``pbias`` at 0.88 V.
   Every bench now keeps the default tolerances, at about 25 % more run time.

Power over the budget
   The line and its bias draw 2.45 mW at tt and 500 MHz in its lock band (``bias_step.sp``), against the
   1.6 mW of the budget, and the whole loop drew 6.04 mW with the first follower (``loop`` at tt, before
   the change), over the 6 mW limit. The follower now carries five units of bias current instead of
   eight, which saves 0.1 mW.

Detector copies pulsing every period
   With the strike recovery circuits in, the loop drew 6.02 mW at tt (``loop``). The detector copies that
   load ``ph1`` to ``ph6`` armed and pulsed every period, because each pair of phases is an eighth of a
   period apart, and each drew 164 µW (``benches/design/pfd_copies.sp``, tt). Their ``hold`` inputs are now
   tied high, so they keep their input devices on the phases but never pulse, and the loop draws 5.53 mW
   with 2.4 ps of interval error (``loop``, tt, schematic). A copy held this way leads the running
   detector's input by 3.0 ps at tt, against 6.2 ps for a copy with ``start`` held low.

Band 3 at the ff_hot crossing (open)
   At ff, 1.71 V and 125 °C band 3 stops at 0.529 V and passes no edge at the lower threshold (``line`` at
   ff_hot). The minimum-width slow-end diode carries 1/14 to 1/22 of the stage's current over the
   corners, lowest at ff_hot, and the replica devices scale against the stage's by 10.8 to 13.5 instead of
   10. Building the replica and the slow-end diode from fingers of the stage's own devices gave ratios of
   10.0 to 10.4 and passed edges down to 0 V at ff_hot, but band 3 then lost its edge at the lower
   threshold at ss_hot and the replica drew 20 µA more at tt, so the change was taken back. This was the
   first attempt.

Correction circuit and selector
-------------------------------

Consensus term skewed the selector
   The consensus devices of the selector made the real selector 10 to 20 ps off its dummies, because a
   dummy with its reference input at vss never used them. They were removed. Every branch of the pull-up
   holds a ``line`` or ``ref`` device, so the output still cannot glitch while both inputs are equal.
   The deck and corner of that figure were not recorded.

Unselected input shared charge with the output
   With the data devices on the output side, the unselected input's node shared charge with the output,
   for 29 ps of skew. The select devices now sit on the output side. The deck and corner of that figure
   were not recorded.

Switch to the reference too late
   One 32-input ratioed NOR fell too slowly and gave a switch margin of -54 ps for a gap at tap 6 (tt). Four
   NORs, one for each pair of taps, now drive the set of ``use_ref`` directly, and the tap inverters are
   wider. The margin is now 77 ps at tt and 500 MHz, and -14 ps at ss_hot and 640 MHz, where the output
   pulse still stays at 50 %. Shown by ``benches/design/correction.sp``, at tt and in one unrecorded run
   of the same deck at ss, 1.71 V, 125 °C and 640 MHz.

Lock window three times too wide
   Inverters of 0.3 µm length made the window about 300 ps wide. The window now uses 0.15 µm inverters with
   first stages of 0.18 µm and 0.22 µm, for about 85 ps early and 95 ps late. The deck and corner of these
   figures were not recorded.

``hold`` late on a lost reference
   The ``early`` output load slowed the ``ref_miss`` path, so ``hold`` came 286 ps after the unmatched
   feedback edge. Buffering ``early`` brought it to 204 ps. The deck and corner of these figures were not
   recorded.

Pump held for good by a ``ref_miss`` latch that powered up set
   In the first whole transistor loop (``loop`` at tt) ``vctrl`` moved by 8 mV in 500 ns and the phase
   error stayed at 557 ps. The ``ref_miss`` latch in the correction circuit held itself through its own
   feedback until both reference checks read good, and those checks compare the reference with tap 8
   within the lock window. A latch that powered up set therefore held ``hold``, and with it the pump,
   for as long as the loop was out of the window, which is for good. The feedback now also needs
   ``sel_enable``, so the latch clears while the loop is unlocked. On a real loss of reference the logic's
   ``freeze`` holds the pump once ``sel_enable`` has fallen.

Lock at twice the period read as settled
   At ss_hot the ``loop`` bench starts band 1 at the typical corner's ``vctrl``, where the line is 1.8
   periods long, and the loop locked at two periods with every phase interval near 500 ps. Pairing
   each feedback edge with the nearest reference edge read this as settled at 180 ns with 30 ps of phase
   error. The loop script now fails when the eight phase intervals do not add up to one period, and a
   test covers it. The correction circuit's window already reads such a lock as late, so ``locked`` never
   rose.

Selector 22 ps ahead of the gap at 640 MHz (open)
   A stage-6 strike at 640 MHz and ss_hot lost no pulse, but for tap 6 pulled down 3/16 of a period into
   its high phase the selector reached the reference only 22 ps before the gap reached tap buffer 8,
   against 50 ps (a strike bench in development, ``signoff sim`` at ss_hot). The C and D samplers sit an
   eighth of a period before the next edge, so a strike just after the A and B samples waits almost a
   quarter period. A sample in the middle of each half period would remove the wait.

Strike recovery, first design (not in this revision)
   A first pump steering (one MIM packet of about 0.1 pC a period), control step detector and set of
   correction fixes was built and run at tt. Its packets first came out 20 % short because 1.68 µm share
   switches did not settle in the 0.9 ns dump phase, and were widened to 3 and 6 µm
   (``benches/design/pump.sp``). Its first correction additions drew 160 µW, because long resistors on
   the tap-8 nodes charged their own capacitance every half period, and timers drained by a weak long
   device brought that to 47 µW. A displaced line reads as a sequence gap every period, so steering keyed
   on "no gap" passed one packet only, and steering keyed on the gap folded into ``late`` pushed two packets
   the wrong way after a stage-3 strike. With all of it the ``loop`` at tt drew 6.02 mW, over the 6 mW row,
   until the detector copies stopped pulsing (see "Detector copies pulsing every period").

Pump held for good by an early reading out of lock
   The first recovery design raised ``hold`` on every early window reading, whether or not ``sel_enable``
   was high. A loop started 500 ps early at tt never pumped, because ``hold`` stayed high from 3.3 ns on
   (``loop`` deck cut to 60 ns, schematic), and a cold start would stall the same way once the line
   passed half a period. The early reading now holds the pump only while ``sel_enable`` is high.

Detector kick on the return to the line
   After a pump strike ``hold`` fell about 370 ps before a reference edge, before the detector's
   reference flop had loaded, so it missed that edge and ``dn`` stayed on for a period, stepping
   ``vctrl`` down 38 to 44 mV (``strike_pump``, tt). ``hold`` now also waits for a flop clocked on the
   reference's falling edge, which gives the detector the whole low half to load, and the rerun showed
   no step above 1.4 mV.

Timer sinks that stop every ss run
   At 0.42 by 20 µm the stopped-line timer sinks fall in a bin of the kit's ss models with a negative
   ``Pclm``, and ngspice stops at the operating point (``benches/design/correction.sp`` at ss_cold, and
   the model bench at ss_hot). The sinks are now 0.65 µm wide, in a bin that runs at all five corners,
   with larger MIM capacitors to keep the timers' length.

Filter strike windows too short
   The first filter strike windows counted a window as settled while ``ph0`` was the reference itself.
   A window now ends only once the selector is back on the line and the error is under 50 ps, and the
   filter plan takes 16 periods, because steering takes 13 periods at tt while ``pbias`` trails
   ``vctrl`` by about 20 mV/ns (``strike_filter``, tt). Two of its four windows still end 55 and 74 ps
   out of lock.

Window comparator and activity detector
---------------------------------------

No current in the ``s_low`` comparator at ff_cold
   The first ``s_low`` comparator was a PMOS pair with its tail biased from its own threshold. At ff and
   -55 °C the tail carried 29 nA and the comparator took over 200 ns to answer
   (``benches/design/window_comparator.sp`` at ff_cold), because the PMOS threshold near 1 V leaves no
   headroom at 0.82 V. It is now an NMOS pair with its tail biased from the upper clamp's node.

Comparator offset against the 60 mV spacing
   With 0.35 µm divider units and 1/1 pairs, ``v_low`` had a standard deviation of 15.5 mV over 12 seeds
   at tt (a scratch sweep, not a project deck). The divider now uses 1.41 µm units, the pairs are 4/2 and
   8/2 and the loads 2/2, for 5.1 mV at most. The larger devices answer a 50 mV step in 23 to 56 ns
   instead of 10 to 19 ns, which is listed in ``signoff/pending``.

No ``v_low`` at ss_cold
   At ss, 1.71 V and -55 °C the ``v_low`` comparator's tail gate sat at the lower threshold and carried
   almost no current, so ``v_low`` never rose for a 50 mV step (``benches/design/window_comparator.sp``
   at ss_cold). The tail gate now sits at 6/30 of vdd with a low-threshold pair, and the other three
   comparators use pairs and loads of L = 1 µm. The answer to a 50 mV step is now 18.5 ns at ss_cold and
   5.3 ns at ff_hot, and the threshold error of ``v_low`` grew to 3.3 to 10.4 mV.

Activity detector time-out over the corners
   The time-out of ``present`` ran from 3.73 ns at ff_cold to 7.56 ns at ss_hot against the plan's 5 ns
   (``benches/design/ref_detect.sp``), because the timer's RC followed the resistor and MIM corners
   together, with the resistor's temperature coefficient and the sense inverter's threshold on top.
   The timers now charge an NMOS gate capacitor, which moves about 2 % over the corners, through high_po
   resistors, and two comparators sense them against 0.6 vdd from a divider. The time-out is 4.05 to
   6.07 ns over tt, ss_hot, ff_cold, ss_cold and ff_hot, at 18 µW more at tt. The xhigh_po resistor was
   tried first, but ngspice drops the temperature coefficient of its model card, so it is used only in
   the divider, where the ratio alone counts (seven attempts).

Search of the phases deck
   ``benches/design/phases.sp`` first started its search at 0.45 V, where tap 8 never arrived, then
   converged slowly on a fixed gain guess, and at ff_cold repeated one point four times. It now starts
   mid-window and takes a bounded secant step, counting a failed run as slow (tt and ff_cold).

Lost-reference measure of the correction deck
   ``benches/design/correction.sp`` expected ``ref_miss`` to stay high until the reference returned, but
   the latch clears when ``sel_enable`` falls. The clear is now measured from the fall of ``sel_enable``
   (tt). This was a testbench fault.

Closing the first loop
----------------------

Behavioural stage that never passed an edge
   The stand-in stage's current source had its sign reversed, so the slew node moved away from the input.
   The sign was corrected in the behavioural scaffold of the first loop, which has since been removed. This
   was a testbench fault.

Band override written while the logic was still in reset
   The register write came on the first ``clk_div`` edge after ``rst_n`` rose, while the reset
   synchroniser still held the logic, so the sequencer never saw the override. The write now comes on the
   third edge. This was a testbench fault, shown by the behavioural scaffold of the first loop.

Start search beyond the clamps
   At ss_hot the 500 MHz lock lies in band 1 near ``s_low``, and no ``vctrl`` between the clamps makes the
   line a quarter period late or early (``loop`` at ss_hot). The search now also tries points below the
   lower clamp and above the upper one, where the slow end keeps the line passing edges, and starts the
   loop a quarter period early from 1.51 V.

No quarter period in reach at ss_hot
   With the smaller follower, band 1 at ss_hot is at most 455 ps late (below the lower clamp, where the
   slow end flattens the delay) and 450 ps early (at 1.51 V) anywhere, so the ``loop`` run of one CI run
   stopped after its search. The bench now starts such a band from the largest error it reaches.

Wrong-way start at ff_cold
   In the same CI run the ff_cold ``loop`` started 625 ps late instead of 500 ps, because the search
   interpolated the start across a 0.24 V bracket. The first comparisons after ``start`` then pumped
   down for about 70 ns, ``vctrl`` fell from 0.78 V to 0.53 V and the loop settled only at 268 ns, 28 ns
   too late for its 540 ns run. The detector arms on the first feedback edge after ``start`` and lets that
   edge set ``dn``, so a line started late by e gets a ``dn`` pulse of T - e each period until a feedback
   edge falls inside the reset. This happened for 12 periods at ff_cold (e = 626 ps), once at tt
   (e = 505 ps) and not at ss_hot (e = 456 ps), in ``loop`` runs by ``signoff sim``. The bench now starts a
   quarter period early where the band reaches it, and runs until the error has stayed under 50 ps for
   300 ns. The detector now arms on the first reference edge (see "Detector kick at start").

Detector kick at start
   Started 11 ps from lock at tt, the loop stepped ``vctrl`` by 35 mV on its first comparison and was
   143 ps late before it recovered at about 138 ns (a strike bench in development, ``signoff sim`` at
   tt). The reference flop is held in reset until the arming feedback edge, so the reference edge that
   comes with it is lost and ``dn`` stays on for a whole period. The detector now arms on the first
   reference edge after ``start``, which sets neither output, and releases both flops together, so the
   first pulses from lock are within 4 ps of the minimum pulse at all five corners
   (``benches/design/pfd.sp``), and ``strike_early`` at tt moved ``vctrl`` by 0.2 mV at its start.
   A line later than 250 to 350 ps (by corner) still reads as early, as a short line after a preset must.

No detector pulses at ss_cold
   At the ss_cold crossing the NMOS keeper held each set node near 1.0 V against its precharge, and the
   detector gave no pulse (``benches/design/pfd.sp``). The keeper is now a 0.42/0.5 switching device over
   a 0.42/1 tail that is held on, which lets the precharge win and cuts the detector's power from 177 to
   165 µW at tt.

Strike run started 70 ps from lock at ss_hot
   The first line-alone search read each point two periods after a step of ``vctrl``, before ``pbias``
   had followed it, so ``s_low`` read -21 ps instead of +16 ps and the ``strike_early`` run at ss_hot
   started 70 ps from lock. The search now waits four periods and takes the lock from refined points, and
   the run at ss_hot started 27 ps from lock (``signoff sim``). This was a testbench fault.

Behavioural line slower than the transistors
   For the two-run scheme, a behavioural line of integrating current sources raised a 30 ns run of the
   loop deck from 2137 to 3447 time points at tt, because its smooth ramps cost more steps than the
   stages they replaced. The line and divider are only 191 of about 1760 transistors, so the scheme was
   not built.

Twice the time points in every deck with the logic
   Whenever a deck holds an XSPICE device, ngspice lowers ``trtol`` from 7 to 1, so the loop and strike
   decks take about 71 time points a ns against 35 without the logic (12 ns of the loop deck at tt). With
   ``trtol`` back at 7 every ``ph0`` and tap-8 edge moved 9 to 14 ps, and at 2 by about 4 ps, so the
   tighter setting is kept. The line and model decks still run at 7, which is listed in
   ``signoff/pending``.

Logic
-----

``freeze`` unknown during reset
   The reset test in Icarus (``make -C rtl reset``) finds ``freeze`` unknown from the assertion of
   ``rst_n`` to the first ``clk_div`` edge. The pulse catcher that stretches ``ref_miss`` is set
   asynchronously by its input and reset synchronously, because Yosys accepts one asynchronous control a
   flip-flop, and the divider stops ``clk_div`` while ``rst_n`` is low. The catcher now toggles a flop on
   each rising edge of its input and waits on the clock side until it has seen the toggle, so every flop
   has one asynchronous reset.

Lock count written while counting
   With the old catcher, the lock detector had counted six samples inside the window when the bench wrote a
   lock count of two, and the count compared for equality never met it again until it wrapped. The new
   catcher's shorter stretch showed this in ``make -C rtl test``. The counts now compare for at least.

Preset overwrote the starting control voltage
   The logic left reset with the loop enabled, so the sequencer asserted ``preset`` before the testbench
   could write the band override, and ``vctrl`` was pulled to the fast end. The behavioural scaffold then
   settled late or not at all (its runs with every block behavioural and with the pump on transistors). The
   enable bit now resets to 0, so the loop waits for its first write, and a single write of the control
   register sets the override and enables the loop.

Switchover count running backwards
   With ``switched`` high at reset release, one switchover read as 3 (``make -C rtl test``), because the
   rise and fall toggles were decoded as one Gray count that assumes a rise first. Rises and falls now
   have their own counters, which are added.

Strap band dropped for a cycle
   When the strap pins changed after ``rst_n`` rose, the band fell to 0 for one cycle
   (``make -C rtl test``), because the choice between pins and captured straps used the synchronised
   reset. It now switches on ``rst_n`` itself.

Strapped band preset again and again
   After a return of the reference, the strapped band was preset every 12 cycles (``make -C rtl test``),
   because ``vctrl`` sits above ``v_high`` after a preset and the sequencer read that as a lost lock at a
   clamp. A restart at a clamp now needs a lock held in that run.

Logic power left out of the loop's power
   The loop bench runs the logic as ``d_cosim``, which draws nothing from the supply, so its power figure
   held the analog blocks alone. Synthesised onto the kit's cells, the logic had 198 flops in 736 cells,
   every one clocked by ``clk_div``, and drew 0.603 mW in lock at tt, which took the loop from 5.70 to
   6.31 mW against the 6 mW row (``loop`` with the logic's power added, signoff sim at tt, revision
   c3a580b, schematic and synthesised cells). The logic now has one clock gate, the kit's integrated cell,
   open only when some flop's next value differs from its present one, so every flop loads what it did
   before. Only the 25 first stages of the synchronisers and pulse counters take every edge. The logic
   draws 0.093 mW and the loop 5.80 mW, with every other figure of the run unchanged (same bench, revision
   ba99924).

Band search failing from 400 to 469 MHz
   After the preset, band 0's shortest delay is under half the period below 470 MHz, so the window
   samplers read late while ``v_high`` was still set, and the sequencer took four such samples as a band
   too slow and set ``cal_fail`` (``model`` bench at tt, scenarios ``cold_400`` to ``sweep_469``). Late at
   ``v_high`` now counts only after ``vctrl`` has left the clamp, or after 16 samples. A case in
   ``make -C rtl test`` covers it, and fails with the old rule.

Mismatch and the phases
-----------------------

Lock past band 1's clamp
   One mismatch sample of the ``spacing`` bench was 287 ps fast and could not reach 2 ns in band 1 (tt).
   The bench now steps band as the sequencer would. This was a testbench fault.

Spacing measures out of interval behind the line gate
   With the line gate, four of 23 samples of ``spacing`` at tt stopped on a ``meas`` out of interval for
   the second rise of ``pfd_ref`` or ``ph0`` (``signoff sim`` at revision 302f0d3). In each of them source
   stepping had failed, and the transient operating point that ngspice falls back on ignores ``.ic``, so
   the gate's flops came up low and held the first one or two reference edges out of the line. The
   measures counted rises from t = 0 and ran past the end of the run. The deck now starts the reference
   high, so the gate is open after two falls whatever the operating point, and the bench reads the
   second edge after that from the waveform. A unit test runs the read window against every state of the
   two flops and fails with the old window. This was a testbench fault.

   In the first CI run with the fix, sample 3's source stepping failed again, and its transient operating
   point ran past the 20-minute limit of a run. The deck now finds its operating point by gmin stepping,
   which took about a minute for that sample, and the 30 samples then gave at most 15.4 ps (``spacing``,
   signoff sim at revision 40bed86, schematic).

Tap spacing over 20 ps
   Eighteen of 30 samples of ``spacing`` at tt are over 20 ps, the worst at 40.2 ps. The tap-to-phase
   paths (tap buffer and dummy selector) spread 25 ps in the median sample, against 7 ps from the stages,
   so the tap buffers and selectors need larger devices. That run drew the pump and replica mirrors as
   single devices, because they carried ``m`` without the kit's ``mult``, which is now set. This was the
   first attempt.

Tap spacing, second and third attempts
   The tap buffer's 0.5/0.15 input NMOS alone gave 7.3 ps rms of a 7.96 ps path sigma
   (``benches/design/tap_path.py``, tt), because its threshold spread of 44 mV turns into delay on the
   tap's 164 ps rise. It is now 0.84/0.3 and the selector's input 1.5/0.25, with rise and fall rebalanced
   after the first resize lengthened the phases' high time by 58 ps at ss_hot. The worst of 30 samples
   fell from 40.2 to 23.1 ps with one sample over 20 ps (``spacing``, tt, schematic), at 125 µW more at
   tt, and band 0 gives 1.247 ns at the upper threshold at ss_hot (``tap_path.py``, against the 1.25 ns
   budget). The remaining sample's error is not explained by the paths' own devices. The 30 samples
   now stay under 20 ps (15.4 ps worst) on the line, tap buffers, selectors and tap loads alone, with
   the detector input copies on the phases and gmin stepping for the operating point (``spacing``,
   signoff sim at revision 40bed86), so the row is met on the schematic.

Phase tracking in lock (open)
   In the ``agreement`` bench a line 120 ps early raised ``ref_miss`` and cleared ``locked`` for 77 ns
   (tt, a 150 ps longer period), and a line 168 ps late read as a gap at the tap-1 sampler, which switched
   to the reference and held the pump to the end of the run (ss_hot, a 150 ps shorter period). The bench
   then stepped the period 80 ps shorter, and now steps it 60 ps shorter (Agreement step outside the lock
   window, below). In lock the correction circuit therefore tracks only about -90 to +80 ps of phase error
   before it acts.

Findings of the model
---------------------

These come from the ``model`` bench at tt, ss_hot and ff_cold. The first three were fixed by the strike
recovery design, and the model bench no longer shows them.

Stopped line read as locked
   With no tap-8 edges the window samplers and the sequence detector get no clock and keep in-window
   values, so a line that passes no pulse reads as locked. Timers on tap 8 now read a stopped line as
   late.

Runt after a tap-8 gap
   A gap at tap 8 is found an eighth of a period after the missing edge, while the reference is high, and
   the selector switches at once, which leaves a pulse of 38 % of the period on ``ph0``. The late request
   now waits for the reference's low half.

Last pulse cut by a lost reference
   When the reference stops in lock, the draining line reads as a gap while ``sel_enable`` is still high,
   and the selector switches to the dead reference. The selector now moves only while the line and
   ``ref_buf`` agree.

Late strike at 640 MHz (open)
   A tap-8 strike at 640 MHz leaves a ``ph0`` pulse of 39 % at every corner, because ``ph0`` rises 170 ps
   after the reference. A run of the model with a 140 ps late path gave no assertion at tt, so the
   correction circuit's late path must be shortened to about 140 ps. The 170 ps were design values. The
   model bench now measures the lock window and the flag delays of ``blocks/correction.spice``, and the
   late path came out at 318 ps at tt, 417 ps at ss_hot and 237 ps at ff_cold (``model``, signoff sim,
   schematic). With those values ``strike_late``, ``strike_late_640``, ``strike_stage6_640`` and
   ``stopped_line_low`` each leave one cut ``ph0`` pulse at tt. With the 60 % bound on pulses, runs of the
   model on the logic bench's parameters put the limit at about 125 ps.

Reference stopped high (open)
   When the reference stops high in lock, as in ``reference_loss_locked_high``, its missing fall reads as
   a gap at tap 1 with ``early`` low. The correction circuit's missing-reference check arms only without a
   gap and looks for a reference that stays low, so ``ref_miss`` stays low, the selector moves to the dead
   reference at the next tap-8 rise, and ``locked`` stays high until ``present`` falls 5 ns after the last
   edge. ``ph0`` is then high past 60 % of the period while the loop claims the clock, and ``present``
   falls with the selector on the reference (two assertions, logic bench). A reference that stops low
   raises ``ref_miss`` and drops ``locked`` as ``ph0`` falls, which is why that case passes. The fix is a
   look at the reference on the rise of tap 6, three quarters of a period after the edge that tap 6
   carries, that raises ``ref_miss`` when the reference is still high, armed by ``sel_enable`` and the
   selector's own state but not by the gap. A scratch copy of the model with that look cleared both
   assertions and changed no other logic case (logic bench parameters).

   A first circuit for it was drawn and run in the model and the correction circuit's deck: a flop on the
   rise of tap 6 that raises ``ref_miss`` while the reference is high, tap 8 low and tap 3 high. The logic
   bench then passed every case, and at 640 MHz it raised ``ref_miss`` 211 ps (tt) and 288 ps (ss_hot)
   after tap 6 with no false alarm in lock (``benches/design/correction.sp``, schematic). The deck's ff_cold
   run stopped on a time step too small, and the cases with the line moved by 0.3 of a period were not
   run. By calculation the look fires on a line about a third of a period early, because tap 6 then
   rises before the reference falls, and that is the range that the steered recovery of a filter strike
   must pass through with the selector free. So the circuit was not taken into the product, and the
   model keeps the circuit as it is. The check needs a discriminator that a fast line cannot meet, and
   it moves on with the correction circuit's work.

Falling filter strikes at ff_cold (open)
   The step detector has no sign output, so after a falling filter strike the selector cannot tell which
   way to steer, and four scenarios at ff_cold fail. With a step sign in the model only the late strike
   at 640 MHz remains.

Line table cost
   The model bench's line table took 1029 s at tt, with 32 operating points and two 4 ns pulses each. It
   is now one transient that steps ``vctrl`` through seven levels placed at the thresholds, with three
   edges for each band and level, and takes 273 s, with delays within -14 to +30 ps of the old table.
   A lone timed pulse read rise delays up to 98 ps long in bands 2 and 3, because the edge ahead of it
   loads the shared bias, so each timed edge now follows another by 2 ns.

Step threshold read mid-step
   The step detector's threshold was read from 10 mV steps, which put it in the middle of a step, and the
   ramp back ended 20 ns before the next step. A 250 ns ramp with a 1 mV pass moved it from +125 to
   +120.5 mV at tt and to +143.5 mV at ss_hot, which cleared the rising filter strikes at ss_hot. This
   was a fault of the model bench.

Agreement start kick at ff_cold
   In the ``agreement`` run at ff_cold the first lone edge left the line late, so the detector pumped
   down for a period (43 mV), and enabling the correction circuit after 6 periods switched over. The
   circuit is now enabled after 14 periods.

Search at the clamps
--------------------

Lock read at ``v_high`` on the way down
   In the logic bench's ``adjacent_bands`` case, band 1 read locked at 1.262 V, above ``v_high``, while it
   still came down from the preset, and a rule that rejected every lock with a clamp flag up would have
   left a band that settles inside the clamps. The band timer now restarts once at the first lock seen at
   ``v_high``, and only a lock still there at the time-out makes the band too slow.

Rejected lock on the pins
   Going back from a locked band to a faster candidate left a 0.5 ns ``ph0`` pulse at 690 MHz, because
   the lock detector's ``locked`` reached the pins during the search (logic bench, tt parameters).
   ``locked``, ``sel_enable`` and the loss-of-lock flag now show only once the search has taken a lock.

Lock held just inside a clamp
   With the detector's minimum pulse and the measured lock window in the model, a band whose lock lies
   45 ps past ``v_high`` stops ``vctrl`` a few mV under the threshold, because the pump's own clamp
   blocks the up current there. The comparator rises for a period or so between ``clk_div`` samples and
   its filter holds the flag low, so the search took the lock (model scenarios ``clamp_fast`` and
   ``clamp_slow``, and six logic-bench cases, on the logic bench's parameters). A first fix that judged
   the lock by the synchronised flags over 8 samples still took it, because most rises fall between
   samples. The flags' rises are now counted between samples, as ``hold``'s are, and a lock counts only
   after 8 samples with no clamp touched. Both scenarios then held, and the logic bench's failures went
   from 7 to 2 of 26.

Clamp in run that chatters
   In the logic bench's ``clamp_persist_run`` case the line stays slow in lock, ``vctrl`` sits on
   ``v_high``, and the comparator rises for a period or so between ``clk_div`` samples, so the filtered
   flag stays low and the run state's clamp count never grew. Counting the touches and clearing the count
   only after 8 quiet samples mended the case but counted a clamp through its release and failed the unit
   test of masked samples, so it was not kept. The run state now reads the synchronised flags and their
   rises between samples, and each touch also counts the quiet samples since the one before. Only 8 quiet
   unmasked samples in a row clear the count, a search starts only on a touch, and the samples after the
   last touch never count. The case then searched 816 ns after ``v_high`` reached the logic and locked in
   band 1, the released-clamp and masked-sample cases still pass, and a unit test now chatters the flag
   every second, eighth and ninth sample (logic bench and ``make -C rtl test``, two attempts).

Line gate
---------

Gate flops wired data first
   The first long-line loop runs never opened the gate on time, because the kit flops were connected
   data first. The kit cell takes its clock first. The gate's own deck (``benches/design/line_gate.py``)
   now checks every phase of ``start`` before a loop run.

``sel_enable`` later behind the gate
   In ``strike_early`` at tt the first strike found ``sel_enable`` low and lost a pulse. The line is empty
   until ``start``, so the correction circuit reads a stopped line as late, and that reading passes the
   logic's synchroniser into the first sample, which puts lock near 104 ns instead of 88 ns. The first
   strike now comes at 112 ns. The strike bench also reads its start error from the comparisons after
   ``start``, because the gated line gives no feedback edge before it.

Long-line start without the gate
   A strapped start in band 2 at tt from ``vctrl`` = 0.66 V, with the line 0.79 ns longer than the period,
   locked at one period with and without the gate (``loop`` with ``LOOP_START``, signoff sim, schematic).
   The detector did not take the earlier edge there, so this run does not show the fault on transistors.
   The model showed it (the detector with its minimum pulse restored sat unlocked at ``v_low`` from a line
   1.5 periods long) and holds the fix.
   A strapped start in band 3 at ff_cold from the lower clamp (0.69 V), where the line is about 3 ns
   long against the 2 ns period, locked at one period with the gate in 82 ns, with 1.5 ps of static
   error and every phase interval within 2.1 ps of 250 ps (``loop`` with ``LOOP_START="3 0.69"``,
   signoff sim at revision 96dec6f, schematic, 44 minutes). That run is too long for CI, so it is not a
   bench of its own.

Model and its benches
---------------------

No minimum pulse in the model
   Icarus 13 leaves a ``real`` input port driven by a package parameter at 0, so the detector's 349 ps
   minimum pulse never reached the model (``tests/cases/real_port.sv`` reproduces it). Block values now
   enter as parameters or variables, the model prints every value it uses, and the bench fails where one
   differs from what it measured. With the pulse, ``fail_high`` ends in band 3 after 1.9 µs instead of
   band 2 after 1.16 µs, and the static error at 500 MHz moved from 0 to -1.2 ps (model, tt parameters).

Lock-window deck missed its edges
   The first lock-window deck started its early sweep past the edge, because the line ran about 60 ps
   faster than the table's mean delay, and a flop glitch near the edge read as a rise. Lateness is now
   timed from ``tap0`` and ``tap8``, the sweep starts at 2 ps, an edge between samples more than 24 ps
   apart fails the bench, and only rises that stay high count.

Agreement step away from lock
   The agreement step came 62 ps from lock at ss_hot, from a start 60 ps early taken from the model's
   table. Starting at the lock point of the line alone brought it to 13.4 ps, still over the 10 ps that
   the bench requires, because the line alone locks about 20 ps from the whole loop and the loop closes
   slowly there (``agreement``, signoff sim, ss_hot, revision a9d2c73, schematic). The run now pauses a
   quarter period before each reference rise from rise 18 on, and once the last four errors lie within
   6 ps it alters the reference source's pulse so that the period is stepped from that rise. A run that
   has not held lock by rise 70 fails. The loop held lock at rise 25, 41 and 19 at tt, ss_hot and
   ff_cold, and the step came 4.9, 4.1 and -2.9 ps from lock, with step errors of 16.0, 10.5 and 6.9 %
   (``agreement``, signoff sim, revision d1c174a, schematic and model). At ss_hot the run simulates 133 ns
   of the loop against 87 ns before.

Agreement step outside the lock window
   At ff_cold an 80 ps shorter period put the first error at 78.3 ps on the transistors and 77.5 ps on
   the model, past the correction circuit's late window of 76.0 ps (78.4 ps early) that the model bench
   measures there. On the transistors ``late`` rose once for 82 ps with no hold and no switchover, but the
   model raised ``hold`` and passed the reference for two periods, so the bench gave no figure
   (``agreement``, signoff sim, ff_cold, revision a9d2c73, schematic and model). The step is now 60 ps at
   every corner, and the bench fails before the transistor run unless the step plus the 10 ps lock bound
   fits in the corner's measured window. With the 60 ps step the first error at ff_cold was 58.7 ps and no
   flag rose on either side. The model still switches over on one late reading that the transistors ride
   through.

Assertions that missed their cases
   The model's selector check read ``present`` on the edge that sets it, and no assertion counted a
   ``ph0`` pulse lost while the selector passed the reference or bounded a pulse from above. With a slot
   count and a 60 % bound, ``strike_late`` and ``stopped_line_low`` leave a 60.4 % low pulse at 500 MHz,
   ``stopped_line_high`` keeps ``ph0`` high for 3 ns because the selector waits for equal levels, and
   ``reference_loss_locked_high`` keeps it high for 42 ns because a reference that stops high reads as a
   gap with ``early`` low (model, tt parameters). These are faults of the correction circuit.

Measurements
------------

Missed pulses miscounted
   ``missed`` added the shortfall of good pulses to the number of bad ones, so one cut pulse counted 2, a
   lost pulse with an extra good one elsewhere 0, and a pulse split into two runts 2. Each reference edge
   now owns a slot of half a period either side of its expected ``ph0`` edge, placed by the lock offset
   before the strike, and a slot counts unless it holds exactly one good pulse.

Line gain from a failed measure
   The line deck printed a gain whenever its threshold points passed, even when a step point beside them
   had lost its edge, so a gain could come from a delay of 0. Each gain now needs both of its points, and
   the lock point checks every stage. The bench's ``may_fail`` also named two measures that the deck no
   longer has.

Install refused on Debian
   ``pip install`` is refused by Debian's own interpreter, and ngspice was checked for presence only. The
   install now takes Debian's packages for Debian's interpreter and ``pip`` for any other, checks every
   import again, and requires ngspice 45 or later with ``vlnggen``.

