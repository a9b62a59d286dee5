Crossings
=========

Each block's shortest testbench is run once, outside CI, at the crossings of the specification's ranges that the
five sign-off corners do not cover, with ``make crossings`` (``signoff run tools/crossings.toml``). The corners are
slow and cold (ss, 1.62 V, -40 C), fast and hot at the lowest supply (ff, 1.62 V, 85 C), MIM capacitance high with
fast devices (ff, 1.98 V, 85 C, res and cap high) and MIM capacitance low with slow devices (ss, 1.62 V, -40 C, res
and cap low). Note that the sign-off corners pair the other way round: ss runs with res and cap high, ff with res
and cap low. The rows repeat the specification's limits and the project's own floors.

Results
-------

The run below was made with ``make crossings`` on commit f6e9de5, whose circuit is that of commit c0dc816 (registers
clocked from CKB, a half-width copy chain in the RWL advance), with the replica column and the sense amplifier
simulated from their extracted layout and every other block from its schematic. The run on commit 3a2bcdf, before
those changes, gave 24.1 and 72.8 mV at codes 0 and 4 with MIM high at ff.

.. list-table::
   :header-rows: 1

   * - Testbench and row
     - Limit
     - Worst
     - Where
     - Range
     - Status
   * - ``snm``, read SNM
     - at least 150 mV
     - 434 mV
     - fast and hot, 1.62 V
     - 434 to 491 mV
     - met
   * - ``write_trip``
     - at least 0.35 V
     - 0.606 V
     - slow and cold
     - 0.606 to 0.708 V
     - met
   * - ``replica``, code 0
     - at least 40 mV
     - 23.9 mV
     - MIM high, ff
     - 23.9 to 179.1 mV
     - missed
   * - ``replica``, code 4
     - 80 to 250 mV
     - 73.4 mV
     - MIM high, ff
     - 73.4 to 216.9 mV
     - missed
   * - ``write_margin``, write pulse over flip time
     - at least 2
     - 2.27
     - MIM high, ff
     - 2.27 to 3.10
     - met

.. list-table:: Replica testbench at the crossings, commit f6e9de5
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 4 (mV)
     - Far wordline at SAE (%)
   * - slow and cold
     - 57.8 to 70.5
     - 96.6 to 110.2
     - 91.7
   * - fast and hot, 1.62 V
     - 48.7 to 59.3
     - 89.4 to 103.6
     - 93.0
   * - MIM high, ff
     - 23.9 to 34.8
     - 73.4 to 88.4
     - 83.8
   * - MIM low, ss
     - 162.0 to 179.1
     - 197.1 to 216.9
     - 98.4

The write pulse, which missed at ff with high MIM capacitance on commit c766424 (1.91), now holds there.

Differential against MIM capacitance
------------------------------------

The differential at a fixed code depends far more on the MIM corner than on the process. Between slow and cold and
MIM low with ss, which differ only in the MIM corner, the differential at code 0 moves from about 60 to about
170 mV. The cause is the RWL advance in ``control``. Its long-channel pair drives a 3.3 um MIM capacitor (CY), and
its copy of the SAE wire is a 1.7 um MIM capacitor (CWIRE), 2.4 um before the copy chain was halved. With MIM high the advance grows, the wordline opens
later against SAE, and the sense window shrinks, while the extracted RWL and RBL wiring that CY stands for does not
change with the MIM corner. At the five sign-off corners the MIM corner moves with the process (cap high at ss, cap
low at ff), and there CY lengthens the advance at ss as the slower RBL discharge needs. The crossings break that
pairing.

One attempt to mend it is recorded. Both MIM loads were replaced by nfet gate loads (CY by W = 3.9 um, L = 1 um,
CWIRE by W = 1.8 um, L = 1 um) in a scratch copy of commit 3a2bcdf, and the replica testbench was run at the five
corners and the two MIM crossings. The MIM dependence went, but the advance then no longer grew at ss as the RBL
discharge does, and the spread moved to the process corners.

.. list-table:: Replica testbench with nfet gate loads in the advance (scratch copy of commit 3a2bcdf)
   :header-rows: 1

   * - Corner
     - Advance (ps)
     - Advance error (ps)
     - Code 0 (mV)
     - Code 4 (mV)
     - Far wordline at SAE (%)
   * - tt
     - 702
     - 122
     - 43.2 to 56.2
     - 85.0 to 100.7
     - 89.5
   * - ss
     - 920
     - 38
     - 123.3 to 142.4
     - 165.2 to 186.0
     - 97.3
   * - ff
     - 562
     - 131
     - 23.4 to 35.2
     - 63.3 to 80.7
     - 83.9
   * - sf
     - 839
     - 117
     - 60.1 to 72.4
     - 99.3 to 115.6
     - 93.3
   * - fs
     - 804
     - 121
     - 54.4 to 67.2
     - 89.9 to 109.3
     - 93.3
   * - MIM high, ff
     - 562
     - 130
     - 23.5 to 34.8
     - 72.0 to 90.1
     - 83.9
   * - MIM low, ss
     - 919
     - 41
     - 124.7 to 143.8
     - 156.9 to 180.6
     - 97.2

With the gate loads the default code misses 80 mV at ff itself, so that change was not taken.

A second attempt, in another scratch copy of the same commit, discharged the advance's first long-channel node (Y1)
through a replica cell's read path (an access device of 0.42/1.2 in series with a pull-down of 0.84/0.15) in place
of the long-channel NMOS, so that this part of the advance would follow the cell current as the RBL discharge does.
CY was removed or replaced by an nfet gate load, and CWIRE by the gate load above.

.. list-table:: Replica testbench with the read-path stage in the advance (scratch copy of commit 3a2bcdf)
   :header-rows: 1

   * - Y1 load
     - Corner
     - Advance (ps)
     - Advance error (ps)
     - Code 4 (mV)
   * - none
     - tt, ss, ff
     - 536, 725, 425
     - -43, -157, -6
     - 236 to 262, 319 to 352, 212 to 239
   * - gate, W = 0.6 um
     - tt, ss, ff
     - 705, 910, 573
     - 126, 30, 142
     - 82 to 98, 173 to 196, 52 to 68
   * - gate, W = 1.0 um
     - tt, ss, ff
     - 810, 1022, 665
     - 230, 140, 234
     - 8 to 19, 89 to 105, -10 to -0.5

The delay that the read-path stage adds grows by only 1.25 times from ff to ss, while the time from RBL at half
swing to SAE doubles, so the stage does not follow the discharge closely enough either. The RBL to SAE delay slows at
ss far more than a gate chain with a fast input does, and the advance will need a stage with the same slow input
edge or the same small overdrive. That redesign of the copy chain is not done, and the case stays in
``signoff/pending`` as ``crossings``.

Earlier run
-----------

On commit c766424, on the schematic, every row held except the write pulse at ff with high MIM capacitance (1.91
against 2, in four of its 16 values), and the replica testbench printed 15 differentials at code 0 in place of 16.
