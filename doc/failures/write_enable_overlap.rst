Write drivers still on when the precharge returns
=================================================

Seen in a copy of the ``write_margin`` testbench at tt (1.8 V, 25 C, code 4) with the column precharge on its own 0 V
source, on the schematic of commit 30e503f: PREB fell at 4.81 ns and WEN only at 5.04 ns, so for about 230 ps the
precharge PMOS devices pulled the written bitline up against the write driver. The precharge supplied 160 uA during
that time and 74 fC for the whole write, of which about 16 fC went straight to ground. Scaled to the 16
columns of the macro, that is about 260 fC a write cycle, or 6 uA of the ``supply_current`` row.

Cause
-----
WEN was PREB and WR, so it could only fall two gate delays after PREB, which drives the 48 precharge gates and is the
slowest edge of the pair.

Fix
---
WEN is now PREB and WR and H3. H3 is the third of the five long-channel stages that hold the precharge off past the
wordline fall, two stages ahead of H5, which ends the precharge gate. WEN falls at 4.69 ns, before the wordline
(4.86 ns) and PREB (4.85 ns), and the precharge charge per write dropped to 58 fC per column in the same copy of the
testbench. The start of WEN is unchanged, so the write drivers still turn on when the precharge turns off.
``write_margin`` at tt gives a write pulse ratio of 2.64, as before the change.

The ``replica`` testbench at tt also gave steadier reads after a write. Before the change the read after a write
differed from the read after a read by 21 to 29 mV at codes 2, 3, 5 and 6 (104.0 against 83.3 mV at code 2), and
after it by at most 8 mV at every code. That change was seen and not explained further.
