Wordline pulse during the supply ramp at sf
===========================================

Seen in the ``pattern`` bench at sf (1.62 V, 85 C) in the whole run of ``signoff run signoff/wisrep.toml`` on
commit 6842c9f, on the schematic: with CLK held low, wordline 0 rose to 1.18 V about 15 ns into the 20 ns supply
ramp. The bench prints it as ``ramp_wordline_mv``.

Cause
-----
WLEN was CKD2 and EN and TLDB, and none of the three is defined while CLK is held low. The registers have no
reset, so EN keeps its power-up state until the first clock, and CKD2 ends a chain of 14 inversions, five of them
long-channel, whose high nodes rise only through slow PMOS devices at sf.

Fix
---
CKD is now a NOR of CKN and the delayed clock, so it is low as soon as the supply passes the PMOS threshold while
CLK is low. CKD gates the replica wordline enable and the precharge gate as before, and is now a fourth input of
the wordline enable gate as well. The residual rise of every wordline during the ramp comes from the wordline
driver's PMOS conducting before its input has followed the supply. With the driver at 8.4/4.2 it was 106 to 134 mV,
so the driver was returned to 4.2/2.1.
