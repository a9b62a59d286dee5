Complement read in the last sweep at ss
=======================================

Seen in the ``pattern`` bench at ss (1.62 V, -40 C) in the whole run of ``signoff run signoff/wisrep.toml``, on
the schematic: 128 bit errors. Every error is in the last read sweep, where reads follow reads. Each even word
(0, 2, 4 and so on up to 14) reads as the exact complement of its data in all 16 bits, and every odd word reads
right. The same even words read right earlier in the pattern, where each read follows a write.

In the wrong reads the cell content is right. Bit 15 was examined in cycles 62 to 69. Its bitlines part the way
that the stored data gives, by the same amount as in the right reads, and only the addressed wordline rises
above 0.3 V. DOUT still moves to the wrong value when the strobe opens the output latch. The other corners give
no bit errors.

Cause
-----
Not found yet. The pattern bench saves neither the sense amplifier's nodes nor STROBE. Both bitlines rise to about
1.68 V just before the wordline opens, and the differential only forms as SAE rises, which is the condition that
``slow_corner_sense.rst`` describes. A scratch copy of the ``replica`` bench at ss (10 ns cycles), with the address of the
decoder switched between words 14 and 15 after each clock edge, read both words right in four reads in turn,
with SA and SAB fully apart before STROBE. So the failure needs something that only the whole macro has, such
as the input registers' timing or the load of 16 columns on SAE and STROBE.

Fix
---
None yet. Rows ``pattern``, ``read_access`` (5.13 ns at ss) and ``dv_default`` (73.4 mV at ss) are listed in
``signoff/pending``. The next step is a pattern run at ss that also saves SA, SAB and STROBE of a few columns and the
outputs of the address registers.
