Sense timing
============

A read is timed by the replica bitline. RWL rises from CKD through the same gates as a wordline, and the 16
replica cells discharge RBL, whose load is the replica column and the trim units selected by TRIM. When RBL
crosses the threshold of the trip gate, the trip latch sets, SAE rises and the wordline enable falls. The
wordline itself leads from CKD2, which follows CKD through a copy of the chain from the trip gate to SAE: a nand2
with tied inputs, the two latch NOR gates, two inverters, a long-channel pair (0.84/0.30 and 0.42/0.30) loaded by
a 3.3 um MIM capacitor, the nand3 and the SAE driver, loading CKD2 with the input gates of 16 sense amplifiers and
a MIM capacitor for the SAE wire. The copy cancels the trip-to-SAE delay, so the window from the wordline to SAE
is the replica's discharge time less the delay of the loaded pair, and the differential at SAE is

    dv = I_cell * (t_replica(code) - t_pair + t_error) / C_BL

where t_error is what is left of the trip-to-SAE chain after the copy. The sense amplifier delays SAE by two
inverters to its isolation gates, and its tail is driven by STROBE, which the control raises three gates after
SAE, so the latch takes the differential that the bitlines hold just after SAE.

Window terms
------------

Figures from ``signoff sim signoff/wisrep.toml replica --corner CORNER`` on the circuit of commit 49d53aa, on the
schematic, at the default code 4, in the read of 0 that follows a read. The bench then loaded CKB with 2 registers
only; the other 20 registers and the 20 fF clock wire of the macro were added after these runs, which in one run
at tt moved CLK to SAE by 160 ps and the differentials by under 1 mV. The RWL advance is RWL to WL at half swing,
the trip is RWL to RBL at half swing, and the advance error is the advance less the time from RBL at half swing to SAE.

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
   * - tt, 1.8 V, 25 C
     - 191
     - 460
     - 462
     - -2
     - 193
     - 0.58
     - 112
   * - ss, 1.62 V, -40 C
     - 231
     - 653
     - 690
     - -37
     - 268
     - 0.55
     - 148
   * - ff, 1.98 V, 85 C
     - 166
     - 353
     - 349
     - 5
     - 162
     - 0.75
     - 121
   * - sf, 1.62 V, 85 C
     - 238
     - 559
     - 569
     - -10
     - 248
     - 0.43
     - 107
   * - fs, 1.62 V, -40 C
     - 211
     - 529
     - 546
     - -16
     - 227
     - 0.60
     - 136

The differential of the same runs at every code, read of 0 after a read, in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 1
     - Code 4
     - Code 7
   * - tt
     - 54
     - 65
     - 112
     - 171
   * - ss
     - 92
     - 105
     - 148
     - 199
   * - ff
     - 60
     - 72
     - 121
     - 185
   * - sf
     - 53
     - 64
     - 107
     - 160
   * - fs
     - 81
     - 92
     - 136
     - 186

A read after a write gives up to 16 mV more at tt and sf, and up to 5 mV more at the other corners, because the
registered write enable still settles on the trim units when the RBL precharge turns off.

Window terms with the extracted core
------------------------------------

The drawn replica column puts 47 fF of wiring on RBL and 77 fF on RWL, against the estimates of 10 and 8 fF that
the tables above used, so its discharge takes about 120 ps longer at tt and 170 ps longer at ss. The trim units
were reduced to 1.6 um MIM capacitors, which keeps the step of about 12 ps a code, and the long-channel pair of the
advance drives a 3.4 um MIM capacitor, whose delay grows at ss as the slower RWL and RBL do. Figures from
``signoff sim signoff/wisrep.toml replica --corner CORNER --out build/replica_CORNER`` on the extracted replica
column and sense amplifier, on commit b04de8c. All five corners were run. The terms
are those defined above, at code 4 in the read of 0 that follows a read.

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
   * - tt, 1.8 V, 25 C
     - 315
     - 675
     - 580
     - 95
     - 220
     - 0.56
     - 123
   * - ss, 1.62 V, -40 C
     - 404
     - 995
     - 881
     - 114
     - 290
     - 0.50
     - 147
   * - ff, 1.98 V, 85 C
     - 265
     - 487
     - 433
     - 54
     - 211
     - 0.76
     - 161
   * - sf, 1.62 V, 85 C
     - 393
     - 815
     - 723
     - 92
     - 300
     - 0.43
     - 128
   * - fs, 1.62 V, -40 C
     - 359
     - 793
     - 685
     - 108
     - 251
     - 0.54
     - 136

The differential of the same runs, read of 0 after a read, in mV, and the range over the four reads at code 4:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 1
     - Code 4
     - Code 7
     - Code 4, all reads
   * - tt
     - 78
     - 88
     - 123
     - 160
     - 108 to 128
   * - ss
     - 108
     - 117
     - 147
     - 177
     - 130 to 149
   * - ff
     - 110
     - 123
     - 161
     - 201
     - 144 to 167
   * - sf
     - 86
     - 96
     - 128
     - 161
     - 115 to 147
   * - fs
     - 96
     - 106
     - 136
     - 167
     - 121 to 143

A read of 1 gives 10 to 17 mV less than a read of 0 in these runs. Far WL at SAE at code 0 is 92.9 % of VDD at tt,
95.5 % at ss, 95.1 % at ff, 94.8 % at sf and 96.6 % at fs.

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
