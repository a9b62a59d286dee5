Wordline pulse during the supply ramp at sf
===========================================

Seen in the ``pattern`` bench at sf (1.62 V, 85 C) in the whole run of ``signoff run signoff/wisrep.toml``, on the
schematic: with CLK held low, wordline 0 rises to 1.18 V, and stays above 0.3 V for 1 ns, about 15 ns into the 20 ns
supply ramp, while VDD is near 1.24 V. The bench prints it as ``ramp_wordline_mv``, which is 71 to 89 mV at the
other corners.

Cause
-----
Not found yet. At sf the PMOS devices are slow and the NMOS devices fast, so a gate on the path to WLEN can hold
its output low for a time after its inputs have settled while the supply rises. The control and decoder nodes
are not saved by the pattern bench.

Fix
---
None yet. No cell holds data before the first write, so the pulse does not corrupt the pattern, but the macro is
meant to keep every wordline low until the first clock. It is listed in ``signoff/pending``.
