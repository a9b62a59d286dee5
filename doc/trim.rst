Trim procedure
==============

The tester loads a code on TRIM, runs the self-test and steps the code upward from 0, the shortest delay. The
first code that passes, plus one guard step, is kept. A part whose first pass is above code 6, or that passes at
no code, is rejected.

The ``trim`` bench (``python3 -m wisrep_bench.trim``) runs this procedure on the whole macro in one ngspice
session. The search runs at the tester's condition, 1.62 V and 25 C, on the corner's own process. At each code the
far cell of the critical column (word 15, bit 15) is first written and read as 1, so that DOUT15 starts high. It is
then written and read as 0, read again as 0, and written and read as 1. A code passes when DOUT15 ends every read
within 10% of the right rail. The kept code is
then run once more at the corner's own supply and temperature, where it must read right, and its differentials at
SAE are the figure ``dv_trimmed_mv``.

Planted threshold shift
-----------------------

The nominal macro passes at code 0 on every process, so the search never steps up and never rejects. To run both
branches, ``make trim-threshold`` (``tools/trim_threshold.sh``) applies ``tests/faults/trim_threshold_latch.patch``
to a copy of the sources. The patch gives the sense amplifier of bit 15 alone a series source on the gate of its
latch device MNL, which raises that device's threshold by ``latch_shift`` and offsets the latch towards reading 1.
Before each run the script checks that the patch's copies of ``column`` and ``sense_amp`` still match the design.
Each case passes only if it ends as planned: kept code 4 for the mid shift, rejection for the beyond shift.

The mid shift must make the first pass fall between codes 2 and 3. The read of 0 after a read has the smallest
differential of the three, so it fails first. Its threshold was found in a copy of the replica bench with the same
series source, at 1.62 V and 25 C on each process, by bisecting the shift at which that read first fails at code 2
and at code 3. The copy is a scratch deck and is not kept in the project. The replica bench gives higher
differentials than the macro at ss, so the two thresholds are taken as points of a straight line from differential
to shift, and the mid shift is the point of that line halfway between the macro's differentials at codes 2 and 3.
Those come from the beyond case below. The beyond shift of 0.3 V is well above the line at code 7.

.. list-table::
   :header-rows: 1

   * - Process
     - Replica bench, code 2
     - Replica bench, code 3
     - Macro, codes 2 and 3
     - Mid shift (V)
   * - ss
     - 0.185 V at 100.1 mV
     - 0.204 V at 116.2 mV
     - 67.3 and 84.8 mV
     - 0.157
   * - ff
     - 0.144 V at 71.3 mV
     - 0.159 V at 84.2 mV
     - 74.1 and 84.2 mV
     - 0.153

The shifts hold only for the circuit they were set on, and must be set again whenever the sense amplifier, the
replica or the control changes.

Results
-------

Each case is one run of ``tools/trim_threshold.sh CORNER:SIZE``, the same as ``make trim-threshold
TRIM_CASES=CORNER:SIZE``, which runs ``signoff sim signoff/wisrep.toml trim --corner CORNER`` on the patched copy.
The runs were made on the circuit of commit 30e503f, on the schematic, and all four cases ended as planned. The
differentials at codes 2 and 3 are those of the search at 1.62 V and 25 C, in the order read of 0 after a write,
read of 0 after a read and read of 1.

.. list-table::
   :header-rows: 1

   * - Case
     - Shift (V)
     - Outcome
     - Differential at code 2 (mV)
     - Differential at code 3 (mV)
     - Differential at the kept code, at the corner (mV)
   * - ff, mid
     - 0.153
     - fails codes 0 to 2, first pass at code 3, code 4 kept
     - 76.9, 73.7, 77.9
     - 87.3, 83.7, 88.4
     - 133.5, 125.2, 134.8
   * - ff, beyond
     - 0.3
     - no pass at any code, part rejected
     - 77.3, 74.1, 78.1
     - 87.7, 84.2, 88.6
     -
   * - ss, mid
     - 0.157
     - fails codes 0 to 2, first pass at code 3, code 4 kept
     - 69.2, 67.1, 70.3
     - 92.8, 84.3, 94.3
     - 126.7, 122.7, 128.5
   * - ss, beyond
     - 0.3
     - no pass at any code, part rejected
     - 69.3, 67.3, 70.5
     - 93.0, 84.8, 94.6
     -

The kept code is measured at the corner's own supply and temperature (ff at 1.98 V and 85 C, ss at 1.62 V and
-40 C), where the far cell read right in both mid cases.
