Supply current above 150 uA at tt
=================================

Seen in the ``pattern`` bench at tt in the whole run of ``signoff run signoff/wisrep.toml``, on the schematic:
215 uA, averaged over the alternating reads and writes at 50 MHz, against at most 150 uA. The pin drivers are on
their own supply and are not counted. The other corners give 182 uA (ss) to 282 uA (ff).

Cause
-----
``make supply-breakdown`` at tt on commit 30e503f splits the 217 uA of its own write and read cycles by block
(``doc/supply_current.rst``). The idle current is 0.16 uA, so there is no static path, and every block draws its
charge within a few gate delays of the edges that cause it. The charge of each block matches C times V of the
nodes that it switches, within about 20%, except for three losses: the precharge turning on while the write
drivers still pulled the bitline low, the read bitline falling about 0.55 V before the wordline closes, and the
output latches conducting while the sense amplifier's latch nodes sit at about 0.77 V during a write. Together they
are about 14 uA.

Most of the current is the switched capacitance itself. The plan's count of 71 uA left out the enable lines that the
control drives across the 16 columns, the enable inverters inside each sense amplifier, the output latches and
their DOUT loads, the wordlines, and the data and local clocks of the 22 registers, which together are about
115 uA.

Fix
---
The write enable now ends before the precharge returns (``doc/failures/write_enable_overlap.rst``). The other
losses and the larger loads need changes to blocks that are drawn or timed by the replica, each estimated from the
breakdown:

.. list-table::
   :header-rows: 1

   * - Change
     - Estimated saving (uA)
   * - sense amplifier held isolated during writes, so its latch nodes and the output latches stay still
     - 13
   * - isolation and tail gates of the 16 sense amplifiers driven by two lines from the control in place of four
       inverters in each amplifier
     - 14
   * - wordline closed at SAE, so the read bitline falls no further than the differential needs
     - 5
   * - undriven bitline held at VDD during a write
     - 5

With all four the estimate is still about 175 uA, so ``supply_current`` also needs less capacitance on the lines
that switch in every cycle. The row stays in ``signoff/pending``.
