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
   * - registers take their slave phase from CKB and keep one local clock inverter, CKB driver doubled
     - 9dc1a2c
     - 239.9
     - not run
   * - wordline ended by TB1 in a read, one stage before SAE
     - work tree on 9dc1a2c
     - not finished
     - not run
   * - copy chain of the RWL advance at half width, its MIM wire capacitor at half area
     - work tree on 9dc1a2c
     - 237.9
     - not run
   * - WLEN from a nor of WN and SAE, RWLEN from a copy of it, first two delay stages shortened
     - work tree with the change above
     - 237.9
     - not run
   * - copy chain at half width with its load trimmed to hold the RWL advance
     - c0dc816
     - not run
     - 232.9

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

The next changes were measured against the breakdown of commit 67fe012, 244.1 uA at tt (4532 fC a write and 5230 fC
a read), the same figures as the table in ``doc/supply_current.rst``. CLK to WL was checked on each of them in a
scratch testbench of the control, the 22 registers and the row decoder, which reads word 15 after word 0 with the
control's lines loaded by their wire estimates alone. There it was 3031 ps at ss, 2045 ps at tt and 1571 ps at ff,
and RWL led WL by 1169, 774 and 564 ps.

The fourth change removed the second local clock inverter of each register, so the slave gates and the master's
feedback gates take CKB itself. The registers fell from 689 to 534 fC a write and from 340 to 172 fC a read, but CKB
now carries the gates that the removed inverters drove, and the control rose from 1048 to 1126 fC a write and from
1410 to 1489 fC a read, so the macro saved 4.2 uA. The heavier CKB delayed the wordline by 141 ps at ss, so the CKB
driver was doubled and the first long-channel delay stage shortened from 0.5 to 0.45 um. CLK to WL was then 3029,
2044 and 1569 ps. The registers' clock to output fell from 660 to 590 ps at ss, so the address still settles more
than 2 ns before WLEN. The replica testbench at tt gave 68.0 to 80.0 mV at code 0 and a far wordline of 93.1% at SAE,
and ``write_margin`` a pulse ratio of 2.59 at tt. One clock pair shared by all 22 registers would save about 5 uA
more, but it gives the register a second clock pin, and the replica circuit and the register timing testbench
instantiate the register as it is.

The fifth change took the read input of the wordline gate from TB1 instead of H1. The wordline then began to fall
before SAE. The replica testbench at tt gave 39.2 to 50.7 mV at code 0, 81.4 to 96.6 mV at code 4 and a far wordline
of 88.8% at SAE, below the 90% of ``replica_far_wordline``. ``write_margin`` gave 2.52 at ff. Its breakdown was
stopped unfinished.

The sixth change halved the copy chain of the RWL advance. The driver of CKD2 and the copy of the SAE load are half
as wide, and the MIM capacitor that stands for the SAE wire has half its area, while the MIM capacitor on Y1 stays as
it is (B1 in the design review). A gate load on A6 keeps the copied sense enable nand at its old load. The control
fell by 42 fC a write and 41 fC a read, and the macro drew 237.9 uA. The advance was then about 4 ps longer at ss,
so the copy of the SAE load was trimmed by 0.7 um of gate. After the trim RWL led WL by 1169, 773 and 565 ps, and CLK
to WL was 3031, 2043 and 1570 ps at ss, tt and ff.

The seventh change closed the wordline two gates after SAE in a read. WLEN came from a nor of WN and SAE, with a
series pull-up twice the width of the inverter it replaced, and RWLEN from a copy of that nor with its SAE input
held low. The nor delayed WLEN by about 60 ps at ss, which shorter first and second delay stages (0.35 and 0.45 um)
made up, and the copy of the SAE load took half the new gate. Without the copy on RWLEN the advance had grown by about
65 ps at ss, and the replica testbench at tt gave only 49.4 to 60.8 mV at code 0. With it the replica testbench at
tt gave 71.2 to 83.4 mV at code 0, 115.9 to 133.4 mV at code 4 and a far wordline of 93.4%, and ``write_margin``
2.34 at ff. The read charge of the precharge fell by only 44 fC, and the wider drivers and the copy of the nor added
13 fC a write and 22 fC a read to the control, so the macro drew 237.9 uA as before. The change was not kept.

The circuit kept is that of commit c0dc816. Its breakdown gave 4411 fC a write and 5103 fC a read (237.9 uA), with
the control at 1082 and 1446 fC and the registers at 534 and 176 fC, and every other block within 5 fC of its old
figure. Its pattern at tt read every bit right and drew 232.9 uA against 239.1 uA, with an access of 3.10 ns (CLK to
WL 2.123 ns, WL to SAE 0.229 ns, SAE to DOUT 0.747 ns), a differential of 114.8 to 133.0 mV and a highest wordline
of 84.1 mV during the ramp. It took 31,323 time points and 120,348 iterations, against 31,548 and 121,327 in an
earlier run of the unchanged circuit, so the registers' fewer nodes did not shorten the run, and its 2490 s of CPU
time, with other simulations sharing the machine, is no measure of a change. The pattern at ss also read every bit
right, with an access of 4.57 ns (CLK to WL 3.145 ns, WL to SAE 0.275 ns, SAE to DOUT 1.149 ns), a differential of
96.2 to 114.0 mV, a highest wordline of 98.1 mV during the ramp and 193.3 uA, in 34,239 time points and 2735 s. The
trim testbench at fs kept a differential of 65.8 mV. At the five corners ``write_margin`` gave pulse ratios of 2.28
(ff) to 2.89 (ss), and the replica testbench 55.5 (fs) to 98.1 mV (ff) at code 0 and a far wordline of 91.7% (ss) to
95.1% (ff), every one of them met.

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
   * - one clock pair shared by the 22 registers
     - 5
     - a second clock pin on the register, and the testbenches that instantiate it follow
   * - WLEN gating the predecoder outputs instead of the 16 row gates, and RWLEN without its 15 dummy gates
     - 5
     - two more stages between WLEN and the wordline, which the delay chain must give back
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
