Far wordline still rising at SAE at code 0
==========================================

Seen in the ``replica`` bench in the whole run of ``signoff run signoff/wisrep.toml`` on commit c766424, on the
schematic: at code 0 the far wordline is at 88.6% of VDD when SAE rises at ff, and below 90% at tt and sf as well,
against the project's own floor of 90% (row ``replica_far_wordline``).

Cause
-----
The wordline is slow because of its load, and the window at code 0 is shorter than the last part of its edge. Each
wordline carries 32 access gates of 0.42/1.2, about 145 fF with its wire by the usual gate capacitance estimate, and
the wl_driver's 4.2 um PMOS charges it. A scratch copy of the replica bench cut to code 0, not kept in the project,
with the edges of WL15 and its driver input measured in the read of 0 after a read, gave at ff (1.98 V, 85 C) on the
circuit of commit 30e503f:

.. list-table::
   :header-rows: 1

   * - Edge
     - Time (ps)
   * - WLN15, 90% to 10%
     - 118
   * - WL15, 10% to 90%
     - 196
   * - WL15 50% to SAE 50% (the window)
     - 116
   * - WL15 50% to 90%
     - 121

The wordline reaches 90% 5 ps after SAE (89.2% at SAE in that copy). The driver's input is not the limit.
Doubling the nand3 pull-down devices cut WLEN to WLN15 from 74 to 39 ps, but slowed WLEN by 67 ps and left the far
wordline at 89.5%.

A stronger wl_driver meets the floor, but raises the wordlines during the supply ramp. At ss cold, with CLK held
low, the control and the decoder are not defined until VDD reaches about 1.2 V, because no PMOS conducts below its
threshold. Until then WLEN sits near 0.3 V and WLN near 55% of VDD, so the driver's PMOS conducts below threshold
and charges the wordline. The same copy of the replica bench, with both supplies ramped over 20 ns and CLK held low
for 60 ns, gave at ss:

.. list-table::
   :header-rows: 1

   * - wl_driver (PMOS/NMOS, um)
     - Far wordline at SAE, ff, code 0
     - Highest WL15 in the ramp, ss
     - Highest WL0 in the ramp, ss
   * - 4.2/2.1 (as built)
     - 89.2%
     - 158 mV
     - 188 mV
   * - 5.6/2.8
     - 92.4%
     - 171 mV
     - 226 mV
   * - 8.4/4.2
     -
     - 193 mV
     - 287 mV

The copy gives higher ramp levels than the pattern (93.4 mV at ss for the built driver), because WL0 to WL14
carry one cell each there, but the change from one size to the next is a guide to the change in the macro. A weak
PMOS (0.42/1.0) from VDD to WLN, gate at VSS, left WL15 at 190 mV with the 8.4/4.2 driver, since it stays off
for the same reason as the nand3's own pull-ups.

Fix
---
None yet, and the row stays in ``signoff/pending``. The driver at 5.6/2.8 gives the margin at ff but lifts the
wordlines in the pattern's supply ramp above the ceiling. A scratch copy of the pattern cut to its first 59 ns (the
ramp, with CLK low) gave at ss 93.4 mV with the built driver, the figure of the CI run, and 107.7 mV at 5.6/2.8. A
fix must either hold the wordlines low before the logic is defined, with a device that needs no PMOS to conduct, or
speed the wordline without a wider driver PMOS. A clamp gated through a capacitor from VDD would follow only a fast
ramp such as the bench's 20 ns, not a slow one. The whole pattern was not run with any of these sizes.
