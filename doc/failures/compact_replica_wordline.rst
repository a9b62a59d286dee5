Replica ends the read early with the compact replica cell
=========================================================

Seen in the ``replica`` bench of the macro configuration on commit 19cc84a, where the replica column is built from
the compact 6T cell and the sense amplifier is two cell pitches wide, both extracted (``signoff sim
signoff/wisrep.toml replica --corner tt``). The same command on commit 67fe012, with
the replica cell of guard-ringed devices, is the reference.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Commit 67fe012
     - Compact column, old sense amplifier
     - Commit 19cc84a
   * - differential at code 0 (mV)
     - 68.3 to 80.9
     - -2.8 to 6.9
     - -10.0 to -9.6
   * - far wordline at SAE, code 0 (%)
     - 93.1
     - 72.6
     - 60.9
   * - differential at code 4 (mV)
     - 113.2 to 129.4
     - 21.3 to 34.0
     - 6.1 to 8.1

The rows ``replica_dv_code0`` (at least 40 mV) and ``replica_far_wordline`` (at least 90%) are missed, and the code 4
figure, which tracks ``dv_default``, is far below its 80 mV floor. The other corners on commit 19cc84a gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Far wordline (%)
     - Code 4 (mV)
   * - ss
     - -7.2 to -6.7
     - 45.5
     - -9.1 to -8.5
   * - ff
     - 7.8 to 8.7
     - 76.2
     - 42.6 to 46.9
   * - sf
     - -4.6 to -4.6
     - 68.0
     - 17.2 to 19.2
   * - fs
     - -9.5 to -8.9
     - 54.7
     - -6.2 to -5.5

At tt the window from the wordline to SAE fell from 222 to 74 ps: RWL now leads the wordline by 72 ps more, RWL to
TRIP is 36 ps shorter and TRIP to SAE 41 ps shorter.

Cause
-----
The window between the replica and the array was sized against the wiring of the old column, 77 fF on RWL and 47.1 fF
on RBL (``extracted_replica_bitline.rst``). The compact column carries 25.5 fF on RWL and 42.4 fF on RBL, so RWL,
which drives the same 16 access gates as before, rises well ahead of the array's wordline with its 8 fF estimate,
and TRIP and SAE come before the selected cells have opened. The redrawn sense amplifier has about 1.4 fF on each
latch node and a short enable chain, against 8.4 fF and a chain across 20 um before, and it moved SAE earlier again.

Scratch copies of the tt run, not kept in the project, restored the window when the lost wire was put back as a
capacitor from RWL to ground:

.. list-table::
   :header-rows: 1

   * - Sense amplifier
     - Added on RWL
     - Code 0 (mV)
     - Far wordline (%)
     - Code 4 (mV)
   * - old
     - 25 fF
     - 27.5 to 38.4
     - 86.0
     - 64.7 to 80.3
   * - old
     - 51 fF
     - 69.8 to 82.3
     - 93.3
     - 115.8 to 132.8
   * - redrawn
     - 75 fF
     - 100.2 to 101.3
     - 94.5
     - 160.2 to 165.8

Fix
---
Not in the design yet, so it still draws the guard-ringed core. Putting the lost wire back as capacitance would
spend the charge that the compact column saves on RWL. The RWL driver is already a wordline driver (4.2/2.1), so
the excess lies in the advance, whose MIM capacitor CY was sized to lengthen it at ss for the heavy RWL and RBL. In
trial runs with CY cut from 3.3 to 2.0 um the replica bench gave 96.0 to 131.2 mV at code 0 and a far wordline of
94.6 to 96.4% at the five corners, the write pulse ratio 2.34 to 3.05, the trim bench 106.3 to 146.3 mV, and the
model bench 12.7 to 18.4 mV against 20 mV, and CLK to WL fell at every corner (3.14 to 2.87 ns at ss). The pattern
and the MIM crossings have not been run with it. The compact column and the redrawn sense amplifier are listed as ``compact_core``
in ``signoff/pending`` until then.
