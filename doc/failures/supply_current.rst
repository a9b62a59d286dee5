Supply current above 150 uA at tt
=================================

Seen in the ``pattern`` bench at tt in the whole run of ``signoff run signoff/wisrep.toml``, on the schematic:
215 uA, averaged over the alternating reads and writes at 50 MHz, against at most 150 uA. The pin drivers are on
their own supply and are not counted. The other corners give 182 uA (ss) to 282 uA (ff).

Cause
-----
Not broken down yet. A rough count of the charge per cycle, from the estimated capacitances, gives about
20 uA for the written bitlines and about 10 uA each for the read bitlines, RBL, the write bank, the dummy load
of the RWL lead chain and the clocks of the input registers. That is about 70 uA, so most of the measured
current is not explained.

Fix
---
None yet. Row ``supply_current`` is listed in ``signoff/pending``. The next step is to measure the charge of each
block's supply branch over a read and over a write.
