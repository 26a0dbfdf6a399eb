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

Band 3 stops passing pulses at ss_hot (open)
   The slow end of each stage is set by an always-on NMOS with its gate at vdd. Its current spreads about
   2.8 times between ss_hot and ff_cold (``line`` at both corners), so no size keeps band 3 alive at the lower threshold at ss_hot
   while reaching 2.8 ns at ff_cold. Driving that device from a resistor-referenced bias is the planned
   fix. The rows of the line stay in the pending list.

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

Closing the first loop
----------------------

Behavioural stage that never passed an edge
   The stand-in stage's current source had its sign reversed, so the slew node moved away from the input.
   The sign was corrected in ``benches/scaffold/behavioural.spice``. This was a testbench fault.

Band override written while the logic was still in reset
   The register write came on the first ``clk_div`` edge after ``rst_n`` rose, while the reset
   synchroniser still held the logic, so the sequencer never saw the override. The write now comes on the
   third edge. This was a testbench fault, shown by ``benches/scaffold/loop_scaffold.sp``.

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
   settled late or not at all (``benches/scaffold/run_swaps.sh``, groups ``none`` and ``pump``). The
   enable bit now resets to 0, so the loop waits for its first write, and a single write of the control
   register sets the override and enables the loop.
