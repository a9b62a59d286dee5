Sense timing
============

A read is timed by the replica bitline. RWL rises from CKD through the same gates as a wordline, and the 16
replica cells discharge RBL, whose load is the replica column and the trim units selected by TRIM. When RBL
crosses the threshold of the trip gate, the trip latch sets, SAE rises and the wordline enable falls. The
wordline itself leads from CKD2, which follows CKD through a copy of the chain from the trip gate to SAE: a nand2
with tied inputs, the two latch NOR gates, two inverters, four short-channel inverters (0.84/0.15 and 0.42/0.15)
each loaded by the gate of an nfet of 1.15/1 um, the nand3 and the SAE driver, loading CKD2 with the input gates of
16 sense amplifiers and the gate of an nfet of 0.8/1 um for the SAE wire. The copy cancels the trip-to-SAE delay,
so the window from the wordline to SAE is the replica's discharge time less the delay of the four loaded stages,
and the differential at SAE is

    dv = I_cell * (t_replica(code) - t_stages + t_error) / C_BL

where t_error is what is left of the trip-to-SAE chain after the copy. The loaded stages are gates of the same
kind as the chain, so t_stages speeds up and slows down with it over supply and temperature, and no MIM capacitor
is left in the advance (``doc/failures/sense_window_temperature.rst``). The sense amplifier delays SAE by two
inverters to its isolation gates, and its tail is driven by STROBE, which the control raises three gates after
SAE, so the latch takes the differential that the bitlines hold just after SAE.

Window terms
------------

Figures from the ``replica`` bench in ``signoff run signoff/wisrep.toml`` on commit 58fb8ca, with the replica column
and the sense amplifier simulated from the extraction of the drawn core and every other block from its schematic.
The drawn replica column puts 47 fF of wiring on RBL and 77 fF on RWL, against the estimates of 10 and 8 fF of the
array. The terms are at code 4 in the read of 0 that follows a read. The RWL advance is RWL to WL at half swing,
RWL to RBL runs to RBL at half swing, and the advance error is the advance less the time from RBL at half swing to
SAE.

.. list-table::
   :header-rows: 1

   * - Corner
     - RWL to RBL (ps)
     - Advance (ps)
     - RBL to SAE (ps)
     - Advance error (ps)
     - Window (ps)
     - Slew (mV/ps)
     - dv, code 4 (mV)
     - Code 4, all reads (mV)
   * - tt, 1.8 V, 25 C
     - 315
     - 632
     - 566
     - 67
     - 248
     - 0.60
     - 149.8
     - 136.5 to 153.9
   * - ss, 1.62 V, -40 C
     - 404
     - 928
     - 860
     - 68
     - 336
     - 0.47
     - 158.5
     - 145.6 to 160.0
   * - ff, 1.98 V, 85 C
     - 265
     - 486
     - 420
     - 66
     - 199
     - 0.74
     - 148.1
     - 134.7 to 153.2
   * - sf, 1.62 V, 85 C
     - 393
     - 721
     - 705
     - 16
     - 376
     - 0.48
     - 181.5
     - 168.5 to 183.6
   * - fs, 1.62 V, -40 C
     - 358
     - 772
     - 668
     - 104
     - 254
     - 0.46
     - 116.6
     - 105.0 to 121.3

The far wordline at SAE at code 0 is 94.2 to 97.8% of VDD over these corners. The same bench at the supply and
temperature ends of tt, ss and ff is in ``doc/crossings.rst``.

Replica bench against the pattern
---------------------------------

The replica testbench drives the same control, decoder, replica column and column as the macro, with registered
enables and the loads of the other 15 columns, but holds the address at word 15. Until its unwritten cells were
given stored data it read 40 to 55 mV higher than the pattern at ss and fs, because those cells sat at mid-rail and
sped up wordline 15 (``doc/failures/replica_bench_mid_rail_cells.rst``). With the cells set, the CI run on a
clean clone of commit 79b0db3, with the core extracted, gave the ranges below at the default code (code 4). The
replica bench reads word 15 four times, and the pattern reads every word after a write and after a read.

.. list-table:: Differential at SAE at code 4, CI run on commit 79b0db3, core extracted
   :header-rows: 1

   * - Corner
     - Replica bench (mV)
     - Pattern (mV)
   * - tt
     - 108.1 to 127.3
     - 109.4 to 131.3
   * - ss
     - 91.0 to 106.7
     - 91.3 to 110.3
   * - ff
     - 145.7 to 168.1
     - 145.9 to 170.0
   * - sf
     - 114.4 to 131.3
     - 114.9 to 132.7
   * - fs
     - 86.0 to 104.3
     - 87.8 to 106.3

Both ends of the ranges agree within 4 mV at every corner, so the trim search runs on the replica testbench's
circuit (``doc/trim.rst``). The window terms above come from runs made before the cells were set.

Mismatch at the default code
----------------------------

``make mismatch-replica`` runs the replica bench at code 4 only, at tt (1.8 V, 25 C), in 20 mismatch samples with
the kit's mismatch models and fixed seeds 1 to 20 (``signoff sim -j 1 tools/mismatch_replica.toml replica --corner
tt``). The deck is ``benches/replica.sp`` with its loop over the codes cut to code 4, and
``python3 -m wisrep_bench.mismatch_replica`` reads the signed differential at SAE of the four reads from each
sample's log. The run is outside CI. Figures from one run on the circuit of commit 79b0db3 with the core extracted
and the unwritten cells set (``make mismatch-replica``, configuration as in commit c35ebd1):

.. list-table::
   :header-rows: 1

   * - Read
     - Mean (mV)
     - Sigma (mV)
     - Lowest (mV)
     - Highest (mV)
   * - 0 after a write
     - 135.3
     - 16.7
     - 97.4
     - 159.8
   * - 1 after a write
     - 120.8
     - 15.4
     - 83.3
     - 147.7
   * - 0 after a read
     - 130.9
     - 16.7
     - 93.5
     - 156.1
   * - 1 after a read
     - 116.5
     - 15.4
     - 79.9
     - 144.6

All 80 reads ended right. One read, the read of 1 after a read in sample 4, gave 79.9 mV, below the 80 mV of
``dv_default``, so the make target's own row failed and the target exits non-zero. ``dv_default`` itself is judged
without mismatch. An earlier run on commit 30e503f, before the core was drawn and while the unwritten cells still
sat at mid-rail, gave means of 118 to 123 mV and sigmas of 17.0 to 17.6 mV. In that run the four differentials of a sample
correlated by 0.98 or more, the read of 0 less the read of 1 after a read had a sigma of 3.4 mV, and the RWL
advance had a sigma of 17.6 ps against 0.7 ps for RWL to RBL, so the mismatch of the gate chain that sets the
advance was the largest term. Those correlations were not computed for the later run.
