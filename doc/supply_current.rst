Supply current by block
=======================

The macro draws all of its current through one VDD pin, and the pattern testbench reports only the average of that
current (``idd_ua``). The ``supply`` testbench splits the same current by block. It simulates a copy of the macro,
``wisrep_split``, in which each block has its own supply pin, and each pin is fed from the macro supply ``vddm``
through its own 0 V source. The current of ``vddm`` is therefore still the whole, and the 0 V sources give the parts.
The pin drivers and output loads stay on ``vddio``, which is not counted, as in the pattern testbench.

The copy is written at run time from ``spice/wisrep.spice`` and ``spice/column.spice``, so it follows the circuit as
it stands. The columns are split further through a copy of the column, ``column_split``, whose five sub-blocks each
have one supply pin shared by all 16 columns. Generating the deck fails if an instance that connects to VDD falls in
no block, or if a block has no instance.

.. list-table:: Blocks and their supplies
   :header-rows: 1

   * - Block
     - Instances
     - Supply source
   * - control
     - ``xctl``
     - ``vsupply_control``
   * - input registers
     - ``xreg*`` (22)
     - ``vsupply_registers``
   * - row decoder
     - ``xdec``
     - ``vsupply_decoder``
   * - replica column
     - ``xrep``
     - ``vsupply_replica``
   * - column precharge
     - ``xpre`` in each ``xcol*``
     - ``vsupply_precharge``
   * - column write drivers
     - ``xwrite`` in each ``xcol*``
     - ``vsupply_write_driver``
   * - column sense amplifiers
     - ``xsense`` in each ``xcol*``
     - ``vsupply_sense_amp``
   * - column output latches
     - ``xout`` in each ``xcol*``
     - ``vsupply_output_latch``
   * - column cells
     - ``xcell*`` in each ``xcol*`` (256)
     - ``vsupply_cells``

Schedule
--------

The testbench reuses the pattern's fixture, clock and transient settings (50 MHz, trtol=0.4, a largest step of 1 ns,
device bypass and KLU). After one
idle cycle, word 5 is written with 0xAAAA and read once. Four pairs of a write and a read of word 5 follow, with the
data alternating between 0x5555 and 0xAAAA. In each of these eight busy cycles every data register, every cell of
the word and every DOUT bit therefore flips. The address is held, so the address registers and predecoders see
only their clock. This differs from the pattern, whose alternating phase moves the address in every cycle.

Measurement
-----------

The charge of each block is integrated over each cycle, from one rising edge of CLK to the next. The charge per write
cycle and per read cycle is the mean over the four busy writes and the four busy reads, and the average current is
the charge of all eight busy cycles over their 160 ns. The idle current is the mean of each branch over the 10 ns
that end 1 ns before the first clock edge, 29 ns after the end of the supply ramp, so it is taken from the
transient and not from an operating point, which in ngspice can fail silently and leave latches metastable. The
testbench fails if the sum of the blocks differs from the
current of ``vddm`` by more than 1% over the writes, the reads or all busy cycles. It also fails on any ngspice error,
a missing or garbled data file, or an analysis at a temperature other than the corner's. It prints, for each block,
``q_write_fc_BLOCK``, ``q_read_fc_BLOCK``, ``share_pct_BLOCK``, ``idd_ua_BLOCK`` and ``idle_na_BLOCK``, then
``idd_ua_blocks``, ``idd_ua_macro``, ``idle_na_macro`` and ``bit_errors`` (bits of the busy reads that differ from
the written word). It also fails if the record holds no settled interval for the idle current before the first
clock edge.

``make supply-breakdown`` writes the scratch configuration ``build/supply/supply.toml``, which includes
``signoff/wisrep.toml`` and adds the command bench ``supply``, and runs it with
``signoff sim build/supply/supply.toml supply --corner tt --out build/supply/signoff``. The run folder holds the
deck ``supply.sp``, the log and the data file ``supply.dat``. ``python3 -m wisrep_bench.supply report FILE``
prints the table again from a data file. The run simulates the whole macro and holds about 3 GB.


Results
-------

The figures below come from ``signoff sim build/supply/supply.toml supply --corner tt --out build/sup_sa2`` (the
configuration that ``make supply-breakdown`` writes) at tt (1.8 V, 25 C) on commit ba93821, with the replica column
and the sense amplifier simulated from their extracted layout and the other blocks on the schematic with the
estimated wire loads of the SPICE levels. The run took 219 s of CPU time. The sum of the blocks equals the current
of ``vddm``, and the four busy reads gave no bit error. The average over the busy cycles, 244.1 uA, is close to the
239.1 uA that the ``pattern`` testbench gave on the same commit over its alternating phase, in which the address
also changes.

.. list-table:: Supply charge by block, tt, core extracted, commit ba93821
   :header-rows: 1

   * - Block
     - Write cycle (fC)
     - Read cycle (fC)
     - Average (uA)
     - Idle (nA)
   * - control
     - 1048
     - 1410
     - 61.4
     - 5
   * - column precharge
     - 1107
     - 1066
     - 54.3
     - 98
   * - replica column
     - 667
     - 474
     - 28.5
     - 2
   * - input registers
     - 689
     - 340
     - 25.7
     - 18
   * - row decoder
     - 481
     - 451
     - 23.3
     - 22
   * - column sense amplifiers
     - 71
     - 854
     - 23.1
     - 5
   * - column output latches
     - 217
     - 635
     - 21.3
     - 33
   * - column cells
     - 134
     - 0
     - 3.4
     - 193
   * - column write drivers
     - 118
     - 0
     - 3.0
     - 3
   * - macro supply
     - 4532
     - 5230
     - 244.1
     - 378

The idle current of the cells, 193 nA, is taken 29 ns after the ramp, while some unwritten cells are still settling
from it. On commit 98cbbab, before the sense amplifier's tail moved to STROBE, the same testbench gave 262.4 uA,
with the sense amplifiers at 71 fC in a write and 1607 fC in a read. The change by block since the schematic run
below, and the charge of each control line, are in ``doc/failures/supply_current.rst``.

Earlier runs of this testbench stopped with "timestep too small" in a sense amplifier (at 21.8 ns on commit 12cc838
and at 21.7 ns on commit 4f32ce5, both at ``xsense.saei``), when the testbench still held the step to 50 ps. With
the step control of the pattern it ran through on commits 98cbbab, ba93821 and 15e28d8 (a clock gate on the data
registers, later taken out). The stop was not reproduced, so its cause is still not known, and no run on commit
4f32ce5 itself was repeated.

The schematic figures of commit 30e503f follow, with the hand estimate that was checked against them.

.. list-table:: Supply charge by block, tt, schematic, commit 30e503f (idle current as measured on commit adc85c0)
   :header-rows: 1

   * - Block
     - Write cycle (fC)
     - Read cycle (fC)
     - Average (uA)
     - Idle (nA)
   * - column precharge
     - 1186
     - 907
     - 52.3
     - 64
   * - control
     - 987
     - 1105
     - 52.3
     - 5
   * - input registers
     - 623
     - 346
     - 24.2
     - 18
   * - column sense amplifiers
     - 88
     - 810
     - 22.5
     - 11
   * - replica column
     - 553
     - 305
     - 21.5
     - 2
   * - column output latches
     - 206
     - 627
     - 20.8
     - 33
   * - row decoder
     - 353
     - 324
     - 16.9
     - 21
   * - column cells
     - 135
     - 0
     - 3.4
     - 2
   * - column write drivers
     - 127
     - 0
     - 3.2
     - 4
   * - macro supply
     - 4258
     - 4424
     - 217.1
     - 159

The idle current of the whole macro is 0.16 uA, so no block has a static path, and none of the busy cycles shows a
current that lasts beyond the edges that cause it. In 0.2 ns bins every block is quiet from 5 ns after the clock
edge to the falling clock edge, apart from the replica column, whose write bank recharges through the RBL
precharge for about 6 ns after a write.

Hand estimate
-------------

The estimate counts C times 1.8 V for every node that rises once in the cycle, with gate capacitance of about
1.9 fF per um of width at L = 0.15 um (8.5 fF/um2 and the overlaps), 4.5 fF for a bitcell access gate, drains at
about 0.8 fF per um, 2 fF/um2 for MIM capacitors, the wire estimates of the SPICE levels, and C_BL of 30 fF per
bitline (15 fF of bitline and 15 fF of sense amplifier latch node, within the 25 to 35 fF of the design review).

.. list-table:: Hand estimate against the breakdown, tt, per cycle
   :header-rows: 1

   * - Block
     - What is counted
     - Estimate, write / read (fC)
     - Measured, write / read (fC)
   * - column precharge
     - one bitline of 16 swung to 0 in a write; 0.15 V on 16 bitlines and one latch node of 16 discharged in a read
     - 864 / 504
     - 1186 / 907
   * - control
     - CKB (83 fF), WLEN and RWLEN (76 fF each), PREB (76 fF), CKD2 with its copy of the SAE load (64 fF), and
       WEN (79 fF) in a write or SAE (56 fF) and STROBE (92 fF) in a read
     - 817 / 941
     - 987 / 1105
   * - input registers
     - the local clock phases of 22 registers (238 fF), and 16 data registers flipping in a write
     - 718 / 572
     - 623 / 346
   * - column sense amplifiers
     - the four enable inverters of 16 amplifiers (29 fF each) in a read
     - 0 / 835
     - 88 / 810
   * - replica column
     - RBL, seven trim units and the write bank (370 fF) falling 1.3 V in a write; RBL and four units (80 fF) in a
       read; the bank's enable inverters
     - 535 / 160
     - 553 / 305
   * - column output latches
     - 8 DOUT loads of 14 fF and three internal nodes of 16 latches in a read; the input inverters in a write
     - 100 / 610
     - 206 / 627
   * - row decoder
     - one wordline and RWL (85 fF each) with their driver inputs
     - 360 / 360
     - 353 / 324

Three blocks exceed the estimate, and the control exceeds the count of its lines:

* The column precharge takes 37% more than the estimate in a write. The bitline that the write driver holds high
  falls to about 1.4 V, because the NMOS pass gate only sources current below VDD - Vt while the cell pulls the
  bitline down before it flips (16 x 30 fF x 0.4 V, about 190 fC). The precharge also turned on 230 ps before the
  write drivers let go, and pulled against them (``doc/failures/write_enable_overlap.rst``).
* In a read it takes 80% more. The bitline goes on falling after SAE until the wordline closes three to four gate
  delays later. The 0.2 ns bins show 262 fC drawn after the wordline closes, where 0.15 V would take 72 fC, so the
  discharged bitline falls about 0.55 V. The 427 fC drawn when SAE falls matches the latch node alone.
* The output latches take 106 fC more in a write. While a bitline is held low, the sense amplifier's latch node
  follows it through the isolation device to about 0.77 V (seen in the copy of the ``write_margin`` testbench) and
  stays there for the 1.6 ns of the write pulse. The input inverters of every output latch then conduct, about
  95 uA for the 16 columns.
* The replica column takes about 145 fC more than the estimate in a read. That part was not broken down further.
* The control takes about 170 fC more than its lines, which is what the 40 or so internal nodes of its delay
  chains take at about 2.5 fF each.

The registers, the sense amplifiers and the row decoder are within their estimates. The design review's figure of
71 uA counted the bitlines, RBL, the write bank, the dummy load of the RWL advance and the register clocks. It left
out the enable lines that the control drives across the columns (about 45 uA), the enable inverters of the sense
amplifiers (about 20 uA), the output latches with their DOUT loads (about 20 uA), the wordlines (about 17 uA) and the
registers' data and local clocks (about 14 uA). These, and the 20 uA by which the precharge exceeds its estimate,
account for the difference.

Against the budget
------------------

The macro's budget is 2.8 pC a cycle (140 uA) with the core extracted, and the design aims at 2.5 pC (125 uA).
Each block has its own line, and a block may go over its line only where another comes in under it by as much. The
measured charge below is from ``make supply-breakdown`` at tt on commit c0dc816 (``signoff sim
build/supply/supply.toml supply --corner tt``), with the replica column and the sense amplifier extracted from the
guard-ringed core that the design still draws and every other block on the schematic. Its sum equals the
current of ``vddm`` and the busy reads gave no bit error. The pattern testbench on the same commit drew 232.9 uA
at tt.

.. list-table:: Supply charge against the budget, tt, core extracted, commit c0dc816
   :header-rows: 1

   * - Block
     - Budget, write / read (fC)
     - Measured, write / read (fC)
     - Over the budget, write / read (fC)
   * - control
     - 750 / 1000
     - 1082 / 1446
     - 332 / 446
   * - column precharge
     - 530 / 560
     - 1107 / 1067
     - 577 / 507
   * - replica column
     - 200 / 300
     - 668 / 474
     - 468 / 174
   * - input registers
     - 450 / 300
     - 534 / 176
     - 84 / -124
   * - row decoder
     - 380 / 350
     - 481 / 451
     - 101 / 101
   * - sense amplifiers
     - 250 / 450
     - 71 / 853
     - -179 / 403
   * - output latches
     - 150 / 550
     - 217 / 635
     - 67 / 85
   * - cells and write drivers
     - 250 / 0
     - 253 / 0
     - 3 / 0
   * - macro
     - 2960 / 3510
     - 4411 / 5103
     - 1451 / 1593

The macro is 1.5 pC a write and 1.6 pC a read over the table's own lines, which sum to 3.2 pC a cycle and so
reach only about 160 uA. Only the registers in a read and the sense amplifiers in a write are under their lines. The replica column and the row
decoder wait on the compact core with RWL in metal, the sense amplifiers' read line on a smaller latch and the
precharge's read line on the latch-node restore that a smaller latch reduces. The isolation held off through
writes, which moves charge from the output latches and the precharge to a shared isolation line, needs the same
redrawn sense amplifier. The attempts and their figures are in ``doc/failures/supply_current.rst``.
