Default code below 80 mV at ff with MIM capacitance high
========================================================

Seen in ``make crossings`` on commit 3a2bcdf: at ff (1.98 V, 85 C) with res and cap high, the replica testbench gave
72.8 to 90.2 mV at the default code against the 80 mV floor of ``dv_default``, 24.1 mV at code 0 against the
project's 40 mV, and the far wordline at 84% of VDD at SAE. The five sign-off corners all hold.

Cause
-----
The RWL advance in ``control`` drives a 3.4 um MIM capacitor (CY, now 3.3 um) from its long-channel pair, and its
copy of the SAE wire is a 2.4 um MIM capacitor (CWIRE). Both follow the MIM corner, so with MIM high the advance
grows and the sense window shrinks, while the extracted RWL and RBL wiring that CY stands for stays the same. The
sign-off corners pair cap high with ss and cap low with ff, where the MIM's growth helps, and the crossings break
that pairing. Between slow and cold and MIM low with ss, which differ only in the MIM corner, the differential at
code 0 moves from about 60 to about 170 mV.

Attempts
--------

Both MIM loads were replaced by nfet gate loads (CY by W = 3.9 um, L = 1 um,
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
edge or the same small overdrive.

Fix
---

Commit 58fb8ca replaced the long-channel pair and both MIM capacitors of the advance together by four short-channel
inverters with nfet gate loads and an nfet gate load for the SAE wire (``sense_window_temperature.rst``). The first
attempt above changed only the loads and kept the long-channel pair, whose delay did not follow the chain it stands
beside. The results at the MIM crossings are in ``doc/crossings.rst``.
