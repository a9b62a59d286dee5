Short write pulse with one write bank
=====================================

Seen in the ``write_margin`` bench in the whole run of ``signoff run signoff/wisrep.toml`` on commit c766424, on the
schematic: the write pulse was 1.93 times the far cell's flip time at sf, against the project's own floor of 2. With
the 32 switched units of the first cut it had been 2.41 at worst (ff).

Cause
-----
The bench starts with the bank discharged, as after a long run of reads, and writes in its first cycle. The 32
units had 32 keepers of 0.42 um, 13.4 um in all, while the single ``write_bank`` had one keeper of 0.84 um, which
needs about 10 ns to bring 240 fF back to VDD. The bank therefore joined RBL partly discharged and ended the write
pulse early. A larger bank (12.5 um in place of 10.88 um on a side) made it worse (1.74 at sf), which pointed at the
keeper.

Fix
---
The keeper was widened to 6.72 um and the switch to 10.08 um, with their drivers scaled to match, and the bank
capacitor kept at 10.88 um on a side. ``signoff sim signoff/wisrep.toml write_margin`` then gave 2.23 (ff) to 3.08
(ss) at the five corners on the schematic. The pattern was run again at ff and sf after the change, with no bit
error.
