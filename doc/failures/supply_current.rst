Supply current above 150 uA at tt
=================================

Seen in the ``pattern`` bench at tt in the whole run of ``signoff run signoff/wisrep.toml``, averaged over the
alternating reads and writes at 50 MHz, against at most 150 uA. The pin drivers are on their own supply and are not
counted. On the schematic (first cut) it was 215 uA, with 182 uA at ss and 282 uA at ff. With the replica column and
the sense amplifier simulated from their extracted layout, the CI run on commit 79b0db3 (repeated on commit 2e4c723)
gave 257.5 uA.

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

The increase with the drawn core
--------------------------------
The same testbench on commit 98cbbab, with the core extracted, gave 262.4 uA. Against the schematic breakdown of
commit 30e503f the blocks changed as below. The wiring figures are the sums of the coupling capacitors of each net
in the netlists that ``signoff`` extracted for that run. No run with the layout keys removed was completed (one on
commit ba93821 was stopped unfinished after 23 minutes of CPU time), and the commits between 30e503f and 98cbbab
also changed the control (the write enable gate and the 3.4 um capacitor of the RWL advance), so the split below is
by block and not by cause alone.

.. list-table:: Change of each block, tt, commit 30e503f (schematic) to 98cbbab (core extracted)
   :header-rows: 1

   * - Block
     - Change (uA)
     - Extracted wiring that accounts for it
   * - column sense amplifiers
     - +19.5
     - 7.0, 6.2, 4.3 and 4.1 fF on the four enable nodes (SAEI, SAET, SAEN, SAEM) and 8.4 fF on each latch node,
       of each of the 16 amplifiers, where the schematic had none
   * - replica column
     - +7.1
     - 47 fF on RBL against the 10 fF estimate, and 36 fF on the bank and unit enable WE
   * - row decoder
     - +6.4
     - 77 fF on RWL against the 8 fF estimate
   * - column precharge
     - +5.4
     - the latch nodes, recharged through the bitlines after each read
   * - control
     - +5.3
     - the 3.4 um MIM capacitor of the RWL advance (53 fC a cycle) and the heavier RWL and RBL timing
   * - others
     - +1.6
     -

A copy of the pattern-like testbench with the control split by output net (scratch run on commit 98cbbab, four
write and read pairs with the address moving) gave the charge of its lines per cycle: CKB 115 fC, PREB 97 fC,
RWLEN 95 fC, WLEN 93 fC, the CKD2 copy of the SAE load 82 fC, the RWL advance capacitor 53 fC, WEN 100 fC in a write,
and SAE 180 fC and STROBE 107 fC in a read. The rest of the control, about 40 internal nodes, draws 5 to 30 fC each.

Attempts
--------
Each figure below is from one run at tt (1.8 V, 25 C) with the replica column and the sense amplifier extracted and
the rest on the schematic. The breakdown is ``signoff sim build/supply/supply.toml supply --corner tt`` (the
configuration that ``make supply-breakdown`` writes), and the pattern is ``signoff sim signoff/wisrep.toml pattern
--corner tt``.

.. list-table::
   :header-rows: 1

   * - Change
     - Tree
     - Breakdown (uA)
     - Pattern (uA)
   * - none
     - 98cbbab
     - 262.4
     - 257.5 (CI)
   * - sense amplifier isolated by SAE itself, tail on STROBE, all four enable inverters removed
     - work tree on 98cbbab
     - not run
     - not run
   * - tail on STROBE, the last two enable inverters of each amplifier removed
     - ba93821
     - 244.1
     - 239.1
   * - data registers clocked through a write clock gate
     - 15e28d8
     - 239.7
     - 234.8

The first change was dropped before any supply run, because the latch received only 52 to 91 mV where the bitlines
held 113 to 179 mV (``doc/failures/isolation_on_sae.rst``). The second took the read charge of the sense amplifiers
from 1607 to 854 fC, and STROBE took 157 fC more for the 16 tails, so the macro saved 18.3 uA in the breakdown and
18.4 uA in the pattern. The pattern run on ba93821 read every bit right, with an access of 3.10 ns and a
differential of 113.2 to 132.0 mV at tt, in 1179 s of CPU time. The third cut the read charge of the registers from
340 to 152 fC and saved 4.4 uA in the breakdown and 4.3 uA in the pattern, with every bit read right. It was taken
out again (commit 9748086), because the masters of the data registers then stay transparent for several cycles at a
time, and in that state ngspice needed about three times as many iterations per time step. A scratch copy of the
breakdown deck cut at 75 ns took 7166 iterations with the gate, 2161 with the registers clocked by CKB, 7058 with
their clock tied low and 3227 with it tied high. The pattern took 1311 s of CPU time against 1179 s, and the
breakdown 1186 s against 219 s, and the pattern is already over its share of the CI time (``ci_budget`` in
``signoff/pending``). The circuit kept is that of commit ba93821, at 239.1 uA. On that commit the pattern at ss
(``--corner ss``) also read every bit right, with an access of 4.57 ns, a differential of 96.4 to 114.8 mV and a
highest wordline of 96.8 mV during the ramp, in 1412 s of CPU time.

Candidates not tried
--------------------
The figures are estimates from the breakdown and the control split.

.. list-table::
   :header-rows: 1

   * - Change
     - Estimated saving (uA)
     - Cost
   * - sense amplifier held isolated during writes, so its latch nodes and the output latches stay still
     - 7
     - the isolation line switches twice per write and read pair, which takes back half of the 15 uA it saves
   * - copy chain of the RWL advance at half width with half its load
     - 6
     - the advance mismatch, the largest term of the differential's spread, grows by 1.4
   * - wordline closed at SAE in reads
     - 1.5 to 5
     - a faster stage on H1 in reads, which also moves the precharge return
   * - output latch input inverters off during writes
     - 3
     - a footer on SAE, which adds a third to the SAE load and changes the advance
   * - replica write bank replaced by a delay on the write pulse
     - 8
     - the write pulse no longer tracks the cell

With all of these the macro would still draw about 200 uA. The lines that every cycle must switch (CKB, PREB,
WLEN, RWLEN, WL and RWL with 16 access gates each, and the RBL swing) and the sense amplifier latch nodes, which are
recharged through the bitlines after every read, already take about 120 uA, so the row needs a leaner periphery
than these changes give: smaller access devices or a shorter column for the wordlines, and a sense amplifier whose
latch nodes are not recharged from the bitlines. The row stays in ``signoff/pending``.
