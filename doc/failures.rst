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
