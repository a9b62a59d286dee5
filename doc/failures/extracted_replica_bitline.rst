Replica bitline slow on the extracted core
==========================================

Seen in the ``discharge`` bench of ``signoff/replica_column.toml`` at tt: RWL to TRIP at code 4 was 0.482 ns
on the extracted layout against 0.225 ns on the schematic (``make layout-core`` and ``signoff sim
signoff/replica_column.toml discharge --corner tt --schematic`` on commit 30e503f). In the ``replica`` bench of
the macro configuration with the extracted core and the sizes of that commit, the differential at code 4 was
431 to 468 mV at tt against the limit of 250 mV.

Cause
-----
Magic put 56.7 fF of wiring on RBL against the 10 fF estimate. Split by the cell that holds the geometry
(Magic's hierarchical extraction of the same GDS), it was:

.. list-table::
   :header-rows: 1

   * - Part
     - RBL wiring (fF)
   * - 16 replica cells (the RBL column on metal 2, 8.2 um a cell)
     - 19.6
   * - RBL bus beside the TRIM, WE and supply buses, and the straps
     - 15.9
   * - 7 trim units
     - 8.9
   * - precharge and trip gate
     - 7.0
   * - write bank
     - 3.9
   * - 2 end dummies
     - 1.5

The RBL equalizer of the precharge leaf, whose drain and source are both RBL, also took the whole 5.3 um2 of RBL
p diffusion a second time in the extracted netlist, about 10 fF of junction that does not exist. RWL carries
77 fF of wiring (the metal 2 column beside VDD and a metal 1 track in each cell) against the 8 fF estimate.
Taking the RBL wiring out of the extracted netlist moved RWL to TRIP at code 0 from 0.365 to 0.224 ns, and taking
the RWL wiring out moved it to 0.300 ns.

Fix
---
The layout has no RBL bus. Each load reaches the RBL column of the replica cells on metal 3, the TRIM, WE and
supply buses stop at their last load, and the precharge is a ``replica_precharge`` leaf without the equalizer.
RBL wiring is now 47.1 fF (cells 19.6, dummies 1.5, trim units 8.9, precharge and trip gate 5.8, write bank 3.9,
wiring between them 7.4), which the layout cannot bring near 10 fF while each replica cell is 8.2 um tall, so
the timing was resized against the extracted value. The trim unit MIM went from 2.6 to 1.6 um, which gives
12.5 ps a code in the ``discharge`` bench at tt (12.4 ps on the schematic before). The RWL advance in ``control``
got a 3.4 um MIM on the long-channel pair. Lengthening the pair to 1.4 um instead gave 97 to 129 mV at tt but
215 to 240 mV at ss, because the extra RBL and RWL delay grows at ss while the long pair did not.
