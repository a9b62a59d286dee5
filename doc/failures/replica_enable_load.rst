Replica wordline enable carried a lighter load than WLEN
========================================================

Seen in the ``replica`` bench at tt: RWL led WL by 587 ps against a trip-to-SAE delay of 474 ps, so sense
enable fired just as the wordline opened and both reads resolved on the wordline's coupling kick.

Cause
-----
WLEN drives the C input of all 16 row nand3 gates, but RWLEN drove only the replica row's nand3. The RWL lead
carried about 110 ps of load difference on top of the copied chain. The bench also left wordline 15 with
one cell's gate load instead of sixteen.

Fix
---
``row_decoder`` hangs 15 dummy nand3 inputs on RWLEN, and RBLPREB is driven by a unit inverter so RN loads
like WN. The copied chain carries the gate loads that the real trip, latch and TLD nets see. The ``replica``
and ``write_margin`` benches load wordline 15 with 15 more bitcells.
