Replica bitline overran the trip point
======================================

Seen in the ``replica`` bench at tt, code 0: the differential at sense enable was 310 mV against a target
near 60 mV.

Cause
-----
With all 16 replica cells on RWL, RBL slews about 15 times faster than a bitline (20 mV/ps at tt). The trip
gate took 60 to 80 ps to switch, in which time RBL fell from the trip point to nearly 0 V. The wordline lead
was a copy of the gates after the trip gate only, so the bitline kept discharging for that time too.

Fix
---
The RWL lead chain in ``control`` now starts with a copy of the trip gate (a nand2 with tied inputs, driven from
the stage before CKD) and a long-channel inverter pair (L = 0.275 um) that stands for RBL passing the trip
threshold. The RWL lead then matches the replica path to within 50 ps at every corner.
