Cell stability
==============

The bitcell is a 6T cell with its storage node Q on the BL side and QB on the BLB side.

.. list-table:: Bitcell devices
   :header-rows: 1

   * - Device
     - Instances
     - W/L (um)
     - W/L ratio
   * - pull-down, nfet_01v8
     - MPDL, MPDR
     - 0.84/0.15
     - 5.6
   * - pull-up, pfet_01v8
     - MPUL, MPUR
     - 0.42/1.5
     - 0.28
   * - access, nfet_01v8
     - MAXL, MAXR
     - 0.42/1.2
     - 0.35

The beta ratio (pull-down over access) is 16 and the pull-up ratio (pull-up over access) is 0.8, against the
specification's bounds of more than 1.5 and less than 1. The access device is long because it sets the cell current,
which must hold the bitline slew near 1.5 mV/ps at ff. The long access device also makes the beta ratio high, so
read stability has a wide margin and the write trip is the tighter of the two figures.

The replica cell ``replica_cell`` contains the same six devices with the same sizes. QB and the BLB-side bitline
terminal are tied to VDD, so Q is held low and the cell always reads 0 onto RBL, while WL sees the load of a bitcell.

Read static noise margin
------------------------

The ``snm`` testbench holds WL, BL and BLB at VDD and traces both half-cells of one bitcell instance under these read
conditions. A storage node is forced through 1 ohm from a behavioural source that keeps QB - Q equal to a swept value
w, from -VDD to VDD in steps of 0.002 VDD, and the other node is left to the half-cell that drives it. The first DC
sweep forces Q and traces the right half-cell, and the second forces QB and traces the left half-cell. The unused
source is switched out by raising its series resistor to 1 Tohm with ``alter``, so both curves come from the same
mismatch draw.

Tracing both curves along the lines QB - Q = w is the 45 degree rotation of the butterfly used by Seevinck, List and
Lohstroh ("Static-noise margin analysis of MOS SRAM cells", IEEE Journal of Solid-State Circuits, 1987). At each w the
difference in Q + QB between the two curves is the diagonal of a square whose opposite corners lie on the curves,
so the side of that square is half the difference. The largest positive difference gives the lobe that stores Q low
(``snm_q0_mv``) and the largest negative difference the lobe that stores Q high (``snm_q1_mv``). Points at which a
forced node lies outside 0 to VDD are beyond the stable states and are excluded, because the curves separate again
there without forming a lobe. The figure ``read_snm_mv`` is the smaller lobe.

Write trip voltage
------------------

The ``write_trip`` testbench holds WL and BLB at VDD and sets the cell to Q high with a ``.nodeset``. A DC sweep then
lowers BL from VDD to 0 in steps of 0.0005 VDD, each point starting from the solution of the previous one, so the
cell keeps its state until it can no longer hold it. The figure ``trip_v`` is the highest BL voltage at which Q is
below QB.

A failed operating point leaves the cell metastable and would give a false trip point. The bench therefore prints
``trip_v`` only if the first point of the sweep has Q above 0.9 VDD and QB below 0.1 VDD and the cell flips within
the sweep. Otherwise the row has no value and fails.

Results
-------

Every figure below is from the schematic netlist of the bitcell. The corner figures were made by
``signoff sim signoff/wisrep.toml snm write_trip --corner tt,ss,ff,sf,fs --samples 0 -j 1``.

.. list-table:: Read static noise margin and write trip at the corners
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Temperature (C)
     - Read SNM (mV)
     - Write trip (V)
   * - tt
     - 1.80
     - 25
     - 505.1
     - 0.696
   * - ss
     - 1.62
     - -40
     - 484.6
     - 0.606
   * - ff
     - 1.98
     - 85
     - 490.8
     - 0.708
   * - sf
     - 1.62
     - 85
     - 402.4
     - 0.668
   * - fs
     - 1.62
     - -40
     - 503.2
     - 0.562
   * - limit
     -
     -
     - at least 150
     - at least 0.35

The mismatch figures were made by ``signoff sim signoff/wisrep.toml snm --samples 50 -j 1`` at the typical process,
1.62 V and 85 C, with the kit's mismatch models and fixed seeds.

.. list-table:: Read static noise margin over 50 mismatch samples
   :header-rows: 1

   * - Figure
     - Value (mV)
   * - worst sample (sample 18)
     - 395.8
   * - mean
     - 436.4
   * - standard deviation
     - 13.6
   * - limit on the worst sample
     - at least 90

With the pull-down and access sizes exchanged (the planted fault ``tests/faults/bitcell_swap_pd_access.patch``), the
read static noise margin falls to 74.4 mV at ss, and ``signoff run signoff/wisrep.toml --only faults -j 1`` reports
the fault as caught by the row read_snm.
