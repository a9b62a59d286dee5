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

Fix
---
Not found yet. Two attempts in scratch copies are recorded in ``doc/crossings.rst``: nfet gate loads in place of
both MIM capacitors removed the MIM dependence but left 63.3 mV at the default code at ff itself, and a first stage
discharged through a replica cell's read path grew only 1.25 times from ff to ss while the time from RBL to SAE
doubles. The copy chain needs a stage with the slow input edge of the trip gate. The case is listed in
``signoff/pending`` as ``crossings``.
