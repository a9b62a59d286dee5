Write pulse short of twice the flip time
========================================

Seen in the ``write_margin`` bench: with 24 write bank units the write pulse was 1.54 times the far cell's flip
time at ss, 1.91 at ff and 1.83 at sf, although it met twice the flip time at fs, the corner it was sized at.

Cause
-----
The flip time and the replica discharge track differently across process. The far cell writes 1 slowest at ss,
where the replica also discharges faster relative to the cell's flip.

Fix
---
The write bank was raised to 32 units. The pulse is now 2.08 to 2.90 times the flip time over the five corners.
The same bench first started its write with the write enable already high, so the discharged units were charged
through RBL and the pulse was cut short. In the macro the registered write enable rises after the clock edge,
by which time each unit's keeper has charged it, and the bench now does the same.
