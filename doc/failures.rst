Design failures
===============

Each entry gives what failed, its cause and the fix. The run that showed it is named where one exists.

Charge pump and detector
------------------------

Up current 6 % below down
   The 20 µA NMOS copy in the source mirror had only 0.53 V across it at tt. The source mirror now uses
   low-threshold devices, which leaves about 1.0 V. Shown by ``benches/design/pump.sp``.

Charge of an up and down pair 50 to 65 ps off
   The drain nodes of the current sources floated while both steering switches were off, and were then
   recharged from ``vctrl``. The steering is now driven by NOR and NAND latches that switch the ``vctrl``
   switch at equal depth on both edges and overlap the dummy switch. The pull-up width on ``down_on_b`` is
   trimmed to 0.84 µm. Shown by ``benches/design/pump.sp``.

Detector never armed, and no pulses at ff and -55 °C
   The set node lost to its NMOS keeper. Long keepers then slowed the outputs through their gate
   capacitance. The keepers are now W = 0.42 µm with L = 0.5 µm (PMOS) and L = 1 µm (NMOS), the load devices
   are wider, and the two reset-delay inverters were removed. Shown by ``benches/design/pfd.sp``.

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
