Complement read in the last sweep at ss
=======================================

Seen in the ``pattern`` bench at ss (1.62 V, -40 C) in the whole run of ``signoff run signoff/wisrep.toml`` on
commit 6842c9f, on the schematic: 128 bit errors. Every even word read as the exact complement of its data in the
last read sweep, where reads follow reads, although its bitlines parted the right way.

Cause
-----
The latch nodes did not receive the bitline differential. The isolation devices (0.84/0.15 PMOS) and the NMOS
tail were both driven by SAE, so the isolation turned off while SAE was still low, at about 0.4 V, and the tail
turned on at the same time. At that moment the bitlines were only 40 mV apart, and the early kick of the
wordline had moved the bitline of the cell that holds 0 up first. In a scratch run of the control, decoder,
replica column and one column at ss, the latch nodes were 19 to 44 mV apart when the bitlines were 160 to 220 mV
apart at SAE 50%. The latch then sat near 0.7 V on both nodes for about 2 ns and fell by chance.

Fix
---
The sense amplifier now delays SAE through two inverters to its isolation gates (SAEI) and through two more to
the tail (SAET). The isolation devices were widened to 2.0/0.15 so that the latch nodes follow the bitlines
within a small part of the window. The latch therefore takes the differential that the bitlines have just after
SAE, and the tail conducts only once the isolation is off. The ``replica`` bench prints the latch differential
at the rise of SAEI (``latch_code*_mv``, signed). At the default code it is 1.5 to 1.8 times the bitline
differential at SAE on the schematic at tt and ss. With this change the ``pattern`` bench reads with no bit error
at all five corners.
