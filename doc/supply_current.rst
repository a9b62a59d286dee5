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

The testbench reuses the pattern's fixture, clock and transient settings (50 MHz, 50 ps largest step, KLU). After one
idle cycle, word 5 is written with 0xAAAA and read once. Four pairs of a write and a read of word 5 follow, with the
data alternating between 0x5555 and 0xAAAA. In each of these eight busy cycles every data register, every cell of
the word and every DOUT bit therefore flips. The address is held, so the address registers and predecoders see
only their clock. This differs from the pattern, whose alternating phase moves the address in every cycle.

Measurement
-----------

The charge of each block is integrated over each cycle, from one rising edge of CLK to the next. The charge per write
cycle and per read cycle is the mean over the four busy writes and the four busy reads, and the average current is
the charge of all eight busy cycles over their 160 ns. The testbench fails if the sum of the blocks differs from the
current of ``vddm`` by more than 1% over the writes, the reads or all busy cycles. It also fails on any ngspice error,
a missing or garbled data file, or an analysis at a temperature other than the corner's. It prints, for each block,
``q_write_fc_BLOCK``, ``q_read_fc_BLOCK``, ``share_pct_BLOCK`` and ``idd_ua_BLOCK``, then ``idd_ua_blocks``,
``idd_ua_macro`` and ``bit_errors`` (bits of the busy reads that differ from the written word).

``make supply-breakdown`` writes the scratch configuration ``build/supply/supply.toml``, which includes
``signoff/wisrep.toml`` and adds the command bench ``supply``, and runs it with
``signoff sim build/supply/supply.toml supply --corner tt --out build/supply/signoff``. The run folder holds the
deck ``supply.sp``, the log and the data file ``supply.dat``. ``python3 -m wisrep_bench.supply report FILE``
prints the table again from a data file. The run simulates the whole macro and holds about 3 GB.

Results
-------

One run has been made, at tt (1.8 V, 25 C) on the schematic, by ``make supply-breakdown`` on commit 12cc838 with
the replica bitline wire estimate ``crbl`` moved from the replica column to the macro level in the work tree, which
leaves the circuit unchanged. The transient stopped at 21.8 ns, in the idle interval after the supply ramp and
before the first clock edge at 60 ns, with "Timestep too small" at node ``xdut.xcol1.xsense.saei``. The testbench
exited with an error, so no cycle was simulated and no breakdown of the write and read cycles exists yet.

The data file of that run covers the ramp and the first 1.8 ns after it. At 21.8 ns the sum of the blocks equals the
current of ``vddm`` to within 1 nA, which shows that the split copy wires every block. The macro is still settling
from the ramp at that time, so the currents below are no idle figure. The pattern testbench of ``signoff run
signoff/wisrep.toml`` at tt, on commit c766424 with the same SPICE levels and cell netlists, draws the same 352 uA
from ``vddm`` at 21.8 ns, 418 uA at 25 ns and at most 1.2 uA from 40 ns to the first clock edge. That run passes the
point at which the split copy stopped. The two decks differ in the nine 0 V sources, the order of the netlist and
the length of the transient, and which of these leads to the failure was not tested.

.. list-table:: Supply current by block at 21.8 ns, 1.8 ns after the ramp, tt, schematic (stopped run)
   :header-rows: 1

   * - Block
     - Current (uA)
   * - column cells
     - 336.4
   * - replica column
     - 14.8
   * - column precharge
     - 1.1
   * - column output latches
     - 0.4
   * - row decoder
     - 0.2
   * - control, input registers, write drivers, sense amplifiers
     - below 0.1 each
   * - sum of blocks
     - 352.7
   * - macro supply
     - 352.7

A rerun of the ``supply`` testbench, on a circuit that settles from the ramp without a timestep failure, is still
needed for the breakdown of the write and read cycles.
