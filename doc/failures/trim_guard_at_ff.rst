Trimmed differential above 180 mV at ff
========================================

Seen in the ``trim`` bench in the whole run of ``signoff run signoff/wisrep.toml``, on the schematic: at ff
(1.98 V, 85 C) the trimmed differential is 184 mV against at most 180 mV. At ss (1.62 V, -40 C) the kept code
misreads the far cell of bit 15.

Cause
-----
The search at 1.62 V and 25 C passes code 0 on every process, so the guard step keeps code 1 everywhere. On the
ff process, code 0 already gives about 164 mV at 1.98 V and 85 C, and one step adds about 20 mV. On the ss
process, code 0 passes at 25 C with 64 mV, but at -40 C the far cell misreads at code 1, for the same reason
that the pattern fails at ss (``slow_corner_sweep_reads.rst``).

Fix
---
None yet, and row ``dv_trimmed`` is listed in ``signoff/pending``. The spread of the differential at one code
over the corners is close to the width of the 40 to 180 mV window. Code 0 must come down at ff, or the sense at
ss cold must work at a smaller differential, before one guard step fits.
