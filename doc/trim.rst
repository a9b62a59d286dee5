Trim procedure
==============

The tester loads a code on TRIM, runs the self-test and steps the code upward from 0, the shortest delay. The
first code that passes, plus one guard step, is kept. A part whose first pass is above code 6, or that passes at
no code, is rejected.

The ``trim`` bench (``python3 -m wisrep_bench.trim``) runs this procedure in one ngspice session on the circuit of
the replica testbench. That circuit is kept in ``benches/replica_circuit.spice``, which ``benches/replica.sp``
includes, and the trim deck takes it and the SPICE levels from the include lines of that deck. It contains the
control, the row decoder held at word 15, the replica column, the whole column of bit 15, and the cells, sense
amplifiers, output latches and wires that the other 15 columns put on wordline 15 and on the enable lines. Cells
that no cycle writes start from stored data (an ``.ic`` on each), and the supplies are steady from the start
because a ramp would lose that data.

The search runs at the tester's condition, 1.62 V and 25 C, on the corner's own process. At each code the far
cell of bit 15 (word 15) is first written and read as 1, so that DOUT starts high. It is then written and read as
0, read again as 0, and written and read as 1. The cycles take 20 ns and start at 60 ns, and every pin is driven
through a kit buffer and moves at the falling clock edge before its cycle, as in the pattern. A code passes when
DOUT ends every read within 10% of the right rail. Codes change by ``alter`` of the trim sources, so the circuit
is expanded once. The kept code is then run once more at the corner's own supply and temperature, where it must
read right, and its differentials at SAE are the figure ``dv_trimmed_mv``. Each differential is BL15 less BLB15
signed by the data read, so a split of the wrong sign gives a negative figure and fails the floor. The transient uses the settings of the
pattern (KLU, trtol=0.4, a largest step of 1 ns and device bypass).

Agreement with the macro
------------------------

The search ran on the whole macro before commit d897798. On the replica circuit it keeps the same code at every
corner, and every differential agrees with the macro's within 1.6 mV. The macro figures come from the whole CI run
on a clean clone of commit 2e4c723. The replica circuit's figures come from ``signoff sim signoff/wisrep.toml trim
--corner CORNER --out build/trim_CORNER`` on commit 32c0d0e, one run after another. Both simulate the replica
column and the sense amplifiers from the extraction of the drawn core and every other block from its schematic.
Each cell gives the read of 0 after a write, the read of 0 after a read and the read of 1, in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 at 1.62 V, 25 C, macro
     - Code 0 at 1.62 V, 25 C, replica circuit
     - Kept code 1 at the corner, macro
     - Kept code 1 at the corner, replica circuit
   * - tt
     - 74.1, 74.3, 62.3
     - 74.3, 74.9, 62.4
     - 91.3, 89.5, 78.0
     - 90.9, 89.1, 77.6
   * - ss
     - 32.8, 34.3, 22.8
     - 32.7, 33.1, 22.2
     - 77.3, 78.7, 64.3
     - 75.9, 77.4, 63.4
   * - ff
     - 116.1, 115.4, 101.7
     - 116.7, 115.0, 102.8
     - 128.0, 124.8, 113.0
     - 127.8, 124.2, 112.8
   * - sf
     - 123.5, 124.9, 107.4
     - 122.7, 123.3, 108.5
     - 97.9, 96.1, 85.2
     - 98.1, 96.1, 85.7
   * - fs
     - 40.3, 39.9, 30.2
     - 40.0, 39.9, 30.0
     - 73.3, 72.1, 61.1
     - 73.0, 71.3, 61.2

The time of each run is below. For the macro it is the wall time from the first to the last file of the run folder
in the CI run, where six jobs ran at once. For the replica circuit it is the user and system time of ``signoff
sim`` from ``/usr/bin/time``, with at most one other simulation beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro, wall time (s)
     - Replica circuit, CPU time (s)
   * - tt
     - 325
     - 159
   * - ss
     - 360
     - 163
   * - ff
     - 314
     - 125
   * - sf
     - 330
     - 132
   * - fs
     - 339
     - 152
   * - all five
     - 1668
     - 731

Expansion of the circuit takes 4 to 7 s of each run. The rest is the transient of the search at code 0 and of the
kept code, about 365 time points a cycle at trtol=0.4.

Planted threshold shift
-----------------------

The nominal circuit passes at code 0 on every process, so the search never steps up and never rejects. To run both
branches, ``make trim-threshold`` (``tools/trim_threshold.sh``) applies ``tests/faults/trim_threshold_latch.patch``
to a copy of the sources. The patch gives the column of bit 15 in ``benches/replica_circuit.spice`` a sense
amplifier with a series source on the gate of its latch device MNL, which raises that device's threshold by
``latch_shift`` and offsets the latch towards reading 1. Before each run the script checks that the patch's copies
of ``column`` and ``sense_amp`` still match the design. Each case passes only if it ends as planned, with code 4
kept for the mid shift and the part rejected for the beyond shift.

The shifted sense amplifier is a copy of the schematic, so bit 15 lacks the extracted wiring of its sense
amplifier in these cases. In a scratch copy of the trim deck at code 2 on the ss process (1.62 V, 25 C) with a
shift of 0, the copy gave 52.8, 51.4 and 52.8 mV against 52.8, 51.1 and 41.8 mV with the extracted sense
amplifier. The reads of 0, which fail first, agree within 0.3 mV, while the read of 1 is 11 mV higher.

The mid shift must make the first pass fall between codes 2 and 3. The read of 0 after a read has the smallest
differential of the three, so it fails first. The thresholds were found in scratch copies of the trim deck on the
patched circuit, at 1.62 V and 25 C on each process, by bisecting in seven or eight steps the shift at which code
2, code 3 and code 7 first fail. Each range below runs from the last shift that passed to the first that failed.
The scratch decks, on the circuit of commit d897798, are not kept in the project. The mid shift lies halfway
between the thresholds of codes 2 and 3, and the beyond shift is at least 65 mV above the threshold of code 7.
The old beyond shift of 0.3 V passes code 7 on the ff process, so it was raised to 0.4 V there.

.. list-table::
   :header-rows: 1

   * - Process
     - Code 2 threshold (V)
     - Code 3 threshold (V)
     - Code 7 threshold (V)
     - Mid shift (V)
     - Beyond shift (V)
   * - ss
     - 0.159 to 0.162
     - 0.176 to 0.178
     - 0.231 to 0.234
     - 0.169
     - 0.3
   * - ff
     - 0.256 to 0.258
     - 0.268 to 0.270
     - 0.322 to 0.324
     - 0.263
     - 0.4

The shifts hold only for the circuit they were set on, and must be set again whenever the sense amplifier, the
replica or the control changes. After the tail of the sense amplifier moved onto STROBE (commit ba93821), the mid
shift of 0.263 V at ff kept code 5. Three runs of the ff mid case in scratch copies of commit 127173e, each with
only ``MID_SHIFT_FF`` changed, kept code 3 at 0.240 and 0.248 V and code 4 at 0.255 V, so the code 2 threshold now
lies between 0.248 and 0.255 V and the code 3 threshold between 0.255 and 0.263 V. The mid shift at ff is now
0.255 V. The ss thresholds were not bracketed again, because 0.169 V still keeps code 4 there.

Results
-------

Each case is one run of ``tools/trim_threshold.sh CORNER:SIZE``, the same as ``make trim-threshold
TRIM_CASES=CORNER:SIZE``, which runs ``signoff sim signoff/wisrep.toml trim --corner CORNER`` on the patched copy.
The cases below ran on the present circuit, with the replica column and the unshifted sense amplifiers extracted:
ss mid, ss beyond and ff beyond as four runs side by side on commit 239877e, and ff mid at 0.255 V in a scratch
copy of commit 127173e that differs from it only in documents, the pin helper of the benches and that constant.
All four ended as planned. The differentials at codes 2 and 3 are those of the search at 1.62 V and 25 C, in the
order read of 0 after a write, read of 0 after a read and read of 1.

.. list-table::
   :header-rows: 1

   * - Case
     - Shift (V)
     - Outcome
     - Differential at code 2 (mV)
     - Differential at code 3 (mV)
     - Differential at the kept code, at the corner (mV)
   * - ss, mid
     - 0.169
     - fails codes 0 to 2, first pass at code 3, code 4 kept
     - 57.6, 53.4, 59.0
     - 69.8, 64.2, 71.6
     - 122.6, 119.6, 123.5
   * - ss, beyond
     - 0.3
     - no pass at any code, part rejected
     - 57.4, 53.6, 59.2
     - 69.9, 64.5, 71.8
     -
   * - ff, mid
     - 0.255
     - fails codes 0 to 2, first pass at code 3, code 4 kept
     - 161.5, 155.4, 163.5
     - 173.8, 167.6, 175.9
     - 198.1, 190.2, 201.0
   * - ff, beyond
     - 0.4
     - no pass at any code, part rejected
     - 161.3, 155.7, 163.8
     - 173.2, 168.4, 176.2
     -

The kept code is measured at the corner's own supply and temperature (ss at 1.62 V and -40 C, ff at 1.98 V and
85 C), where the far cell read right in both mid cases. At ff the kept code 4 gives 190.2 to 201.0 mV, above the
180 mV of ``dv_trimmed``, and ``signoff sim`` printed the row as missed for that copy. The script judges only the
kept code, so the case still ended as planned. On the nominal circuit the replica bench gives about 149 to 168 mV
at code 4 at ff. The same four cases ran earlier on commit 32c0d0e, before the sense amplifier changed, with
0.263 V at ff, and ended as planned there too.

Trace of the copy's differential at ff
--------------------------------------

The excess comes from the copy's missing wiring, which leaves bit 15's bitlines lighter. The extracted
``sense_amp`` carries about 2.0 fF on BL and 2.9 fF on BLB and about 8.4 fF on each latch node, and the latch
nodes sit on the bitlines through the isolation devices until SAE. The runs below are ``signoff sim
signoff/wisrep.toml trim --corner ff`` on scratch copies of commit 67fe012, each with the guard step set to 4 so
that code 4 is measured at 1.98 V and 85 C. The window from WL15 to SAE was 212 to 228 ps in all four, so the
difference is in the bitline swing and not in the timing.

.. list-table::
   :header-rows: 1

   * - Scratch copy
     - Code 0, 1.62 V, 25 C (mV)
     - Code 4, 1.98 V, 85 C (mV)
   * - nominal circuit, every sense amplifier extracted
     - 116.9, 116.1, 104.4
     - 168.9, 162.8, 155.1
   * - patched copy, shift 0
     - 132.9, 131.8, 132.4
     - 198.3, 190.3, 197.9
   * - patched copy, shift 0, with the 11 extracted capacitors on BL and BLB
     - 126.9, 126.5, 124.7
     - 190.1, 182.5, 187.3
   * - patched copy, shift 0, with all 42 extracted capacitors of ``sense_amp``
     - 118.4, 118.4, 107.2
     - 172.1, 166.0, 158.2

The shift source itself moves the reads of 0 by less than 0.2 mV (shift 0 against 0.255 V). With every extracted
capacitor in the copy, the copy lies within 3.2 mV of the nominal circuit, and the rest was not traced. The wiring
also weakens the shift's hold on the latch. On that wired copy the code 2 threshold at ff lies between 0.2805 and
0.2848 V and the code 3 threshold between 0.2933 and 0.2976 V (bisected in seven steps), and the ff mid case at
0.289 V failed codes 0 to 2, kept code 4 and gave 172.1, 165.5 and 160.2 mV there, under the 180 mV of
``dv_trimmed``. That mend (the copy carrying the extracted wiring, a script check that its capacitors still match
the extraction, and new shifts) has not been committed, because the thresholds at ss and of code 7 were not found
again on the wired copy and the ss cases and ff beyond were not rerun with it. One run of ff beyond on it stopped at
the bench's 20-minute limit on a loaded machine.
