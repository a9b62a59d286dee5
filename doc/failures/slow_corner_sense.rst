Wrong reads at ss, codes 0 and 1
================================

Seen in the ``replica`` bench at ss (1.62 V, -40 C): the reads of the far cell at codes 0 and 1 failed although
the differential at SAE 50% read 78 and 90 mV.

Cause
-----
The RWL lead chain's long-channel pair slows more at ss than the replica path, so the wordline rose only about
100 ps before sense enable (a lead error of +50 ps). The isolation devices turn off well before SAE reaches
half swing, when the bitline of the cell that holds 0 was still lifted by the wordline's coupling kick, so
the latch took the wrong sign.

Fix
---
The pair was shortened from L = 0.3 to 0.275 um, which brings the RWL lead error at ss to about +25 ps and keeps
the differential at the default code between 178 and 220 mV over the five corners. A nand3 trip gate was
tried as well and raised the differential at code 0 to 159 to 199 mV, so it was not kept.
