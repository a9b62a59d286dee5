Design review
=============

Findings R1 to R11 come from a review of the plan made before design from the specification and the plan
alone. Cases S1 to S5 were later found by reading the same two documents. Findings D1 to D7 come from a review of
the first transistor-level cut, read as netlists, benches and waveforms. Each finding that held was worked into
the first transistor-level cut. Findings E1 to E6 come from a review of the landing that closed the five corners and
drew the core, and B1 to B5 from a review of the supply-charge budget against the measured breakdown. T1 comes
from runs at the supply and temperature ends that the sign-off corners leave out. The last column names the bench or run in this project that covers it. A
finding whose part is not built yet is listed in ``signoff/pending`` and says so here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The replica ended the write pulse as it ends a read, so codes 0 to 2 could not flip the far cell.
     - Serious
     - In a write, RBL carries every trim unit and a write bank of 32 units joined by the registered write
       enable, which TRIM does not touch. The write drivers are enabled from the precharge-off signal.
     - ``write_margin`` bench at codes 0 and 7, project row ``write_pulse``; the row ``pattern``.
   * - R2
     - The fixed trip-to-SAE delay added 100 to 250 mV to the differential.
     - Serious
     - RWL leads WL by a copy of the trip-to-SAE chain (trip gate, latch gates with their loads, the SAE
       driver with a dummy load). Access devices of 0.42/1.2 set the cell current. In the CI run the average
       bitline slew from WL to SAE is 0.90 mV/ps at tt and 1.14 mV/ps at ff.
     - ``replica`` bench (advance error, differential at all eight codes), rows ``dv_default`` and ``dv_trimmed``.
   * - R3
     - DOUT followed the written bitlines through the isolation devices during a write.
     - Serious
     - ``dout_latch`` is set and reset only through STROBE, which is derived from SAE.
     - ``pattern`` bench checks DOUT at the end of every cycle, writes included.
   * - R4
     - C_BL left out the latch nodes, and the latch was sized for 15 mV of offset.
     - Serious
     - Latch NMOS 3/0.3 and PMOS 2/0.3. C_BL with the latch nodes is 27.5 fF at tt.
     - ``offset`` bench (row ``sa_offset``), ``replica`` bench prints ``cbl_ff``.
   * - R5
     - CLK to WL at ss was budgeted at a typical figure.
     - Moderate
     - The budget reads 1.4 ns to WL at ss.
     - ``pattern`` bench prints CLK to WL, WL to SAE and SAE to DOUT beside ``access_ns``. In the first whole
       run on the schematic, CLK to WL is 1.89 ns at tt and 2.79 ns at ss, twice the budget, and ``read_access``
       misses at ss (5.13 ns). Both are listed in ``signoff/pending``.
   * - R6
     - Equal data in every word hid a swapped predecoder output.
     - Moderate
     - Bit b of word w is the parity of w AND b, and each write is followed by a read of another word.
     - ``make check-predecoder-swap`` runs the pattern at tt on a copy with predecoder outputs PA1 and PA2
       exchanged. Its one run, outside CI, failed row ``pattern_typical``: in the read of word 1 in cycle 6,
       wordline 1 never rises, and the measurement stops there.
   * - R7
     - The replica equation used the wrong swing, and the skewed corners were misread.
     - Moderate
     - The model uses VDD - V_M(corner). The corners are sf (fast nfet, slow pfet) hot and fs cold.
     - Row ``model_agreement`` at every corner, with V_M from a DC sweep of the trip gate in the model bench: 2.57 mV
       at sf and 10.28 mV at fs against 20 mV (``signoff sim`` on commit f251338, ``doc/model.rst``).
   * - R8
     - Clearing the self-test's fail also reset the trim code.
     - Moderate
     - start clears done and fail; rst_n is the power-up reset only.
     - Row ``bist_bench``, whose bench checks in every run that start clears done and fail and that TRIM holds the
       loaded code, with the tester's codes stepped without a reset (``doc/self_test.rst``).
   * - R9
     - A first pass at code 7 was kept with no guard step, and the reject branches were never run.
     - Moderate
     - A first pass above code 6, or no pass, rejects the part.
     - ``tests/test_trim.py`` with first passes at 0, 6, 7 and none. ``make trim-threshold`` with a planted latch
       threshold shift at ss and ff keeps code 4 for the mid shift and rejects the part for the beyond shift
       (``doc/trim.rst``).
   * - R10
     - The CI time budget left out faults, builds and layout.
     - Moderate
     - Faults aim at short benches. The timed CI run is in the README.
     - A whole CI run on a clean clone. Not met: the model's planted fault reruns the whole model bench, about
       540 s of CPU a corner, at the five corners, and the whole CI run is above its budget (``ci_budget`` in
       ``signoff/pending``).
   * - R11
     - The energy table was converted to current wrongly.
     - Minor
     - The table reads about 71 uA against 150 uA.
     - Row ``supply_current``, which measures 239.1 uA at tt with the core extracted, unmet and listed in
       ``signoff/pending`` (``doc/failures/supply_current.rst``).
   * - S1
     - A write after a long run of reads connects trim units and the write bank sitting near 0 V to RBL, which
       drops to about VDD/2 at once and ends the write pulse.
     - Serious
     - Each idle unit is held at VDD by its own keeper PMOS, and the RBL precharge stays on until just before
       RWL rises.
     - ``write_margin`` starts with every unit at 0 V and writes in its first cycle.
   * - S2
     - The kept trim code is lost at power-up, because the trim register resets to 4.
     - Serious
     - The self-test's trim register must load from the SoC outside test mode too, and the datasheet must say
       that the SoC reloads the kept code after every reset.
     - Not built yet (self-test logic and datasheet).
   * - S3
     - Data of w times 0x1111 cannot show two exchanged data columns.
     - Moderate
     - The parity pattern of R6 gives every column and every word its own data.
     - ``tests/test_pattern.py`` checks that exchanged columns 3 and 7 give bit errors.
   * - S4
     - The undelayed trip ended WLEN before or just as the wordline opened.
     - Serious
     - WLEN is ended by the trip delayed through the same chain that fires SAE, so the far wordline is high at SAE.
     - ``replica`` bench, project row ``replica_far_wordline`` at code 0.
   * - S5
     - The bench trimmed again at each corner, so no code was carried from the tester's condition.
     - Moderate
     - The search runs at 1.62 V and 25 C on the corner's process, and the kept code is measured at the corner's
       own supply and temperature.
     - ``trim`` bench, row ``dv_trimmed``. Carried to the corner, the kept code misreads at ss cold and gives
       184 mV at ff, so the row is unmet and listed (``doc/failures/trim_guard_at_ff.rst``).
   * - D1
     - At ss the latch nodes received almost none of the bitline differential, and the latch stayed
       metastable for about 2 ns, so even words read as their complement.
     - Serious
     - The sense amplifier delays SAE by two inverters to its isolation gates, its tail follows STROBE three
       gates after SAE, and the isolation devices are 2.0/0.15. The pattern bench prints the differential signed and saves SA, SAB
       and STROBE of bits 6, 9 and 15 (``doc/failures/slow_corner_sweep_reads.rst``).
     - ``pattern`` at every corner, with no bit error on the schematic; ``replica`` prints ``latch_code*_mv``
       at the rise of SAEI; ``tests/test_pattern_post.py`` and ``tests/test_decks.py`` check the sign for both
       data.
   * - D2
     - The sense window was the difference of two gate chains and did not track the cell, so the differential
       at the default code spread from 73 to 249 mV.
     - Serious
     - Both fixes were simulated. Firing WL and RWL together gave 940 to 970 mV at tt
       (``doc/failures/sense_window_without_advance.rst``), so the RWL advance stays, and its copy of the trip-to-SAE chain
       now has the same gates and sizes and drives the input gates of 16 sense amplifiers. Four short-channel
       stages with gate loads in the copy set the default differential (T1). The window terms are in
       ``doc/sense_timing.rst``.
     - Rows ``dv_default`` (106.1 to 187.3 mV over the five corners with the core extracted, commit 58fb8ca) and ``dv_trimmed``;
       the replica bench agrees with the pattern within 4 mV at code 4 at every corner.
   * - D3
     - A third of the slow-corner access was delay that served no timing (the copy chain, the latch's
       metastable wait and four long-channel stages before STROBE).
     - Serious
     - STROBE follows SAE by two short stages, and a latch that receives its differential resolves at once.
       The copy chain stays, because the window needs it (D2).
     - Row ``read_access``: 4.57 ns at ss with the core extracted (CI run on commit 2942604), against 3.76 ns
       on the schematic before the RWL advance took its MIM load.
   * - D4
     - Reads after writes and reads after reads started from different RBL charge, and the timing benches ran
       only the first.
     - Serious
     - The 32 switched bank units became one ``write_bank`` leaf of the same capacitance, so far fewer switch
       edges reach RBL. The replica bench registers its enables as the macro does and reads after a write and
       after a read at every code.
     - ``replica`` prints ``dv_after_write`` and ``dv_after_read``; ``pattern`` prints
       ``dv_after_write_mv`` and ``dv_after_read_mv`` (within 8 mV of each other at every corner).
   * - D5
     - The supply current left out most of the switched capacitance.
     - Serious
     - The dummy row gates on RWLEN are held off like unselected rows, the bank is one unit, and the copy
       chain's linear 100 fF dummy became gate loads of about 40 fF, and the write enable ends before the
       precharge returns, and the tail of each sense amplifier is driven by STROBE in place of its own two
       enable inverters. The measured current is 239.1 uA at tt with the core extracted (CI run on commit 2942604).
     - Row ``supply_current``, unmet and listed; ``make supply-breakdown`` gives the charge of each block's
       supply (``doc/supply_current.rst``).
   * - D6
     - A wordline opened during the supply ramp at sf.
     - Moderate
     - CKD is a NOR of CKN and the delayed clock, so it is low while CLK is low, and it is a fourth input of the
       wordline enable gate (``doc/failures/power_up_wordline.rst``).
     - Project row ``ramp_wordline``, at most 100 mV: 73 to 93 mV at ss, ff, sf and fs on the schematic.
   * - D7
     - CI did not fit a 2-core machine.
     - Serious
     - The pattern runs 66 cycles in place of 82, the job count follows the cores and the memory, the replica
       bench runs codes 0 and 4 in CI, and the trim search runs on the replica testbench's circuit. The step
       control was compared at ss (``doc/step_control.rst``). The 50 ps cap was 10 mV off, so the step follows the
       truncation error, at trtol=0.5 in the pattern.
     - The CPU time of one whole CI run, recorded in the README: 10,601 s on commit e11aa1f (9,083 s on 2942604 with fewer jobs at once), above the 8,000 s
       limit, listed as ``ci_budget``.
   * - E1
     - The supply current needs every block leaner: 239 uA at tt, spread over nine blocks, and the levers that
       hold every row reach only about 160 uA.
     - Serious
     - A budget line for each block (``doc/supply_current.rst``). The registers take their slave phase from CKB
       and the copy chain of the RWL advance runs at half width, which cut 6.2 uA. Closing the wordline two gates
       after SAE held the timing but saved nothing and was not kept (``doc/failures/supply_current.rst``). The
       other levers are not built.
     - Row ``supply_current``, unmet and listed: 232.9 uA at tt in the pattern on commit c0dc816. The breakdown
       against the budget from ``make supply-breakdown`` on the same commit.
   * - E2
     - The drawn replica cell is six guard-ringed devices (116 um2), so RWL carries 77 fF and RBL 47 fF of wire
       where the array's lines are estimated at 8 and 10 fF.
     - Serious
     - A compact 6T replica cell of 3.485 by 4.075 um (14.2 um2) under logic rules, a column of it with RWL and RBL
       in metal 2 (25.5 and 42.4 fF extracted) and the sense amplifier two cell pitches wide were drawn and pass
       DRC and LVS. With them the window from the far wordline to SAE fell from 222 to 74 ps at tt, so the replica
       rows failed at every corner, and the design still draws the guard-ringed core.
     - Listed as ``compact_core`` in ``signoff/pending``, with the window's loss by stage in
       ``doc/failures/compact_replica_wordline.rst``.
   * - E3
     - CLK to WL is two thirds of the read access at ss (3.15 of 4.57 ns).
     - Moderate
     - The two supply levers kept CLK to WL as it was: the CKB driver was doubled and the first delay stage
       shortened. The aim of 4.0 ns at ss is not met.
     - Row ``read_access``, with CLK to WL beside it: 4.569 ns at ss with CLK to WL 3.145 ns in the pattern on
       commit c0dc816.
   * - E4
     - The trim bench reported an unsigned differential, so a split of the wrong sign passed.
     - Minor
     - ``sense_edge()`` signs BL less BLB by the data read.
     - Trim bench tests of both data and of swapped bitlines, which now give a negative figure.
   * - E5
     - The default code misses its floor with MIM capacitance high at ff (72.8 mV).
     - Moderate
     - The advance has no MIM capacitor left (T1), so the MIM corner no longer moves the window.
     - ``make crossings`` with MIM high at ff and MIM low at ss.
   * - E6
     - The wordline ceiling during the supply ramp is met by 2 mV at ss.
     - Minor
     - None in the circuit. The level is set by the wordline driver's PMOS, which conducts before its input has
       followed the supply (``doc/failures/power_up_wordline.rst``), and is common to every row.
     - Project row ``ramp_wordline``: 98.1 mV at ss in the pattern on commit c0dc816, as before the leaner control.
   * - B1
     - Removing the MIM capacitors from the advance breaks ``dv_default`` at ff.
     - Serious
     - The long-channel pair and its MIM loads were replaced together by four short-channel stages with gate
       loads (T1), which hold ``dv_default`` at ff.
     - ``replica`` bench and row ``dv_default`` at the five corners.
   * - B2
     - The control's budget was below the lines it must drive.
     - Serious
     - Its line is 750 fC a write and 1000 fC a read. It takes 1082 and 1446 fC, and the line-load levers are not
       built.
     - Breakdown against the budget in ``doc/supply_current.rst``.
   * - B3
     - The row decoder and the output latches were cut with no lever.
     - Serious
     - The decoder's line rests on RWL in metal (E2), and the output latches keep 550 fC a read. They take 451 and
       635 fC a read.
     - Breakdown against the budget in ``doc/supply_current.rst``.
   * - B4
     - The precharge read budget left out the latch-node restore and counted a saving twice.
     - Serious
     - The read line carries the restore and is reduced only by a smaller latch with less wire, which is not built.
       The precharge takes 1067 fC a read against 560 fC.
     - Breakdown against the budget in ``doc/supply_current.rst``.
   * - B5
     - Holding the isolation off through writes adds its own charge and can bring back D1.
     - Serious
     - The shared isolation line, with a driver that turns it off before STROBE at ss, is not built. It needs the
       redrawn sense amplifier.
     - Row ``supply_current``, listed.
   * - T1
     - With slow transistors at 85 C the sense window shrank, giving 51.5 mV at the default code.
     - Serious
     - The advance's long-channel, MIM-loaded pair became four gate-loaded short-channel stages.
     - ``make crossings``, rows ``dv_default`` and ``dv_trimmed``.
