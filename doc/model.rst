Model of offset and noise
=========================

The model predicts the bitline differential at SAE against the trim code, supply and temperature, and from it
the probability that a bit is read wrong. It is the Python package ``model`` and runs as the command bench
``model`` (``python3 -m model.bench``), which makes its own block simulations at the corner and at the tester's
condition (1.62 V and 25 C on the corner's process), fits the parameters to them, and compares the result with
a transient of the replica circuit (``benches/replica_circuit.spice``) that the fit does not use.

Equations
---------

The far cell of the critical column discharges its bitline for the time that its wordline conducts before SAE,
and the replica cells discharge RBL to the trip threshold in the time that RWL conducts before the trip. With the
window written as the replica's discharge plus a fixed part:

.. code-block:: none

    dv = I_cell / C_BL * ( (VDD - V_M) C_RBL(code) / (k I_rep)  +  t_fixed(code) ),   k = 16
       = (I_cell / I_rep) (VDD - V_M) C_RBL(code) / (k C_BL)  +  t_fixed(code) I_cell / C_BL

    t_fixed = t_edge + t_after
    t_edge  = t_array(code) - (VDD - V_M) C_RBL(code) / (k I_rep)
    t_after = dv_column(code) C_BL / I_cell - t_replica(code)

    P_fail = Q(dv / sigma),   sigma = sqrt(sigma_offset^2 + sigma_noise^2)

The first term is the architecture's replica term. The replica cells have the array cell's access and pull-down
devices, so the model takes the replica current from the array cell: I_rep is the current that moves the charge of
RBL from VDD to V_M in the same time as the array cell does when its bitline falls over that swing, and I_cell is the
array cell's current with its bitline near the supply. The second term is the fixed part of the window times the
bitline slew I_cell / C_BL, in two pieces, both in units of full cell current and counted from RWL at half the
supply:

- t_edge is what the slow RWL edge (about 450 ps from 10 to 90%), and the charge that the edge and the release of
  the RBL precharge couple into RBL, add to a discharge by k array cells. t_array is the time in which k array cells
  on a copy of RWL take RBL to V_M, so t_edge holds no current of the replica cells themselves.
- t_after is the time the far bitline conducts, at full current, beyond the replica column's own trip: the chain
  from the trip to SAE less the RWL advance over the far wordline. t_replica is the replica column's trip and
  dv_column the differential of a column at SAE, both in the same transient, so a replica cell unlike the array
  cell moves both alike and leaves t_after where it was.

t_fixed is fitted at codes 0, 4 and 7 and is linear in the code between them. C_BL belongs to the bitline that
falls, BL in a read of 0 and BLB in a read of 1, and t_after is fitted for each, so the model has one value for each
data.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation (deck in the run folder)
   * - V_M
     - DC sweep of RBL on one replica column, TRIP at half the supply (``cells``)
   * - I_cell, I_rep
     - DC sweep of the bitline of an array cell holding 0 with its wordline high (``cells``)
   * - C_BL, C_BLB
     - Charge that a 200 mV step through 2 kOhm draws from each bitline of a quiet column (``blocks``)
   * - C_RBL at each code
     - Charge moved by a ramp of RBL from VDD at 1.6 mV/ps, up to V_M, on eight replica columns (``blocks``)
   * - t_edge, t_after
     - Control, row decoder and replica column through one read at codes 0, 4 and 7, with two columns on word 15
       (one holding 0, one holding 1) among the loads of the other 14 columns, and 16 array cells holding 0 that
       discharge a second replica column, whose own cells stay off, from a voltage copy of RWL (``timing``)
   * - sigma_offset
     - 50 sense amplifiers in one netlist, each its own mismatch draw, bisected together (``offset``)
   * - sigma_noise
     - ``.noise`` of the latch nodes with the precharge on, and of the read cell's channel current (``noise``)

In the timing deck the enables are held by kit buffers and CKB carries a 60 fF load in place of the 22
registers. The copy of RWL is a voltage-controlled source, so the array cells add no load to RWL.

The offset deck sets ``MC_MM_SWITCH=1`` and its own seed after the header. Every instance draws separately (no
``m=``), and the bisection runs on all 50 at once, with each differential source changed by ``alter`` between
transients. Without mismatch every instance gives the nominal offset of the extracted amplifier (-8.2 mV at tt,
as the offset bench gives). Two runs with 12 and 50 instances gave the same first 12 samples within the bisection
step, so each instance keeps its draw from run to run. The deck's seed is 1, the header's own, so whether a later
``.option seed`` replaces the header's was not checked. The timeline is that of ``benches/offset.sp``,
because a draw compressed into 0.5 ns doubled the spread of the samples. The offset is fitted at the corner and
used at the tester's condition too.

Noise
-----

ngspice's devices are silent in a transient, so the noise is an estimate from ``.noise``. The latch-node term is
the total noise of the latch nodes (SA - SAB) with the precharge on, integrated from 1 kHz to 100 GHz, which is
the noise that the bitlines hold when the precharge turns off. The cell term is the read cell's current noise
density near 1 GHz, integrated over the model's window, ``sqrt(S t / 2) / C_BL``. Flicker noise, the noise of
the timing chain and the regeneration of the latch are not included. The estimate is about 0.6 mV at tt,
against an offset sigma of about 6 mV.

Pass criterion and kept code
----------------------------

A code passes when the expected number of failing bits in the 256-bit array, 256 P_fail of the weaker read, is
below one half. The kept code is the first passing code stepping up from 0 at 1.62 V and 25 C, plus one guard
step, and a first pass above code 6 rejects the part. ``fail_per_bit`` is P_fail at the kept code at the corner.
The mismatch of the cell current and of the timing chain is a spread of the differential between bits and
parts, not a term of sigma, and it is not in this figure.

Agreement
---------

``dv_error_mv`` is the largest difference between the model and the replica circuit's transient at code 4 and at
the kept code, over the reads of 0 and of 1, each after a write and after a read, at the corner. The model has one
value per data for both reads. The transient runs once through twelve cycles with the code changed between the
two halves, at trtol=1 with a largest step of 1 ns.

What the comparison tests: at codes 0, 4 and 7 the model gives the differential of the timing block's columns,
moved by the difference between the array cells' and the replica column's discharge of RBL (7 to 11 ps, because
the extracted replica cells conduct a little more than the array cell's schematic). At code 4 the comparison is
therefore one between the timing block and the whole replica circuit (the 22 registers and the pins, a write before
the read, the data path, and every cell of the column), and at the kept code it tests the line in the code between
fitted codes as well. It does not test the replica's discharge against an independent equation: the first cut did,
and missed (``doc/failures/model_agreement.rst``).

Planted fault
-------------

``tests/faults/replica_access_short.patch`` draws the replica cells and their dummies with access devices 0.6 um
long instead of 1.2 um, in the layout and in the replica cell's schematic. signoff plants it in a copy and runs
``spec:model_agreement`` alone. The model takes its replica current from the array cell, so the shorter replica
moves only its own trip and RWL's edge: in ``signoff sim`` on a patched copy of commit f251338 at tt, the replica
column trips 160 ps after RWL at code 0 against 266 ps without the fault, t_edge falls from 186 to 162 ps, the model
reads 109.6 mV at code 4 against 134.7 mV, and the replica circuit reads -3.4 to -13.9 mV, because SAE fires before
the far wordline has moved the bitline. dv_error_mv is 113.2 mV against at most 20. The first draft of the patch
shortened the access devices of the replica cells but not of their dummies, so the cells' RBL bus no longer lined
up with the dummies' and the extracted RBL was open; the bench then stopped with no trip, which is no catch.

Results
-------

Figures from ``signoff sim signoff/wisrep.toml model --corner C`` at each corner on a clean clone of commit
f251338, the five corners run at once. The model figures come from the model, the transient figures from the
replica circuit with the replica column and the sense amplifiers extracted and every other block from its
schematic; all in mV. The model's kept code is 1 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, code 4, reads of 0 and 1
     - Transient, code 4, reads of 0 (after a write, after a read) and of 1
     - Model, code 1
     - Transient, code 1
     - dv_error_mv
   * - tt
     - 134.7, 121.8
     - 132.3, 127.0; 119.4, 114.6
     - 98.3, 86.1
     - 94.5, 90.4; 82.6, 78.8
     - 7.86
   * - ss
     - 117.5, 105.2
     - 114.9, 117.8; 96.0, 101.7
     - 88.9, 76.9
     - 80.8, 89.0; 71.8, 77.2
     - 9.23
   * - ff
     - 169.5, 155.7
     - 168.1, 165.4; 154.0, 151.7
     - 130.3, 117.5
     - 128.4, 126.5; 115.6, 114.0
     - 4.12
   * - sf
     - 135.8, 124.3
     - 134.6, 133.3; 123.0, 121.7
     - 102.5, 91.8
     - 101.5, 100.3; 90.8, 89.6
     - 2.57
   * - fs
     - 110.5, 98.6
     - 104.7, 100.3; 91.3, 88.5
     - 81.4, 70.2
     - 75.3, 77.1; 63.6, 65.7
     - 10.28

``model_agreement`` is met at every corner. The fitted parts at codes 0, 4 and 7, in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - t_edge
     - t_after, read of 0
   * - tt
     - 186.1, 186.2, 187.3
     - -193.1, -192.6, -192.1
   * - ss
     - 276.3, 278.3, 280.3
     - -285.9, -287.0, -288.6
   * - ff
     - 144.5, 146.3, 148.4
     - -129.4, -128.8, -127.4
   * - sf
     - 230.5, 232.3, 234.6
     - -226.9, -225.1, -225.5
   * - fs
     - 229.7, 230.8, 232.1
     - -234.3, -233.9, -233.3

At tt V_M is 0.936 V, I_cell and I_rep 42.2 and 41.2 uA, C_BL and C_BLB 38.8 and 39.7 fF, and C_RBL 65.6 to
124.5 fF from code 0 to 7. The offset sigma is 5.56 to 6.07 mV over the corners and the noise estimate about
0.6 mV, and fail_per_bit at the kept code is at most 1.4e-35 (fs), far below the stretch row's 1e-6: the differential
is about 12 sigma at its smallest. In the whole CI run on commit 324b983 the bench printed the same five values;
signoff's table names 1.79e-43 at ss as the worst of "3 values from 1.0034e-57 to 1.4156e-35", so it counts three
of the five and does not take the largest as the worst. The row is a stretch row and all five values meet it. The run used 503 to 553 s of CPU a corner with the five corners sharing 8 cores. At tt the
sessions took, by ngspice's own elapsed time: the replica circuit's transient 215 s, the timing decks 96 and 80 s
(corner and tester's condition), the offset 122 s, and the block decks 41 and 46 s. The planted fault runs the same bench at every corner. In the whole CI run on a clean clone of commit 324b983
the model agreed within 2.57 to 10.28 mV, the same figures, and the planted fault read 88.3 to 123.2 mV, caught at
every corner.

In the whole CI run on a clean clone of commit e476dd1, whose control runs the RWL advance's copy chain at half width
and clocks the registers from CKB, the model agreed within 7.46 (tt), 17.29 (ss), 5.65 (ff), 5.80 (sf) and 10.77 mV
(fs), still under 20 mV, and the planted fault read 87.9 to 123.9 mV. The margin at ss fell from 10.8 to 2.7 mV.
Which term moved at ss was not traced; the tables above remain those of commit f251338.

On commit 58fb8ca, whose RWL advance has four short-channel stages with gate loads in place of the long-channel
pair and its MIM loads, ``signoff sim signoff/wisrep.toml model`` agreed within 6.93 (tt), 8.23 (ss), 7.37 (ff),
6.11 (sf) and 7.09 mV (fs), and fail_per_bit was at most 1.4e-48 (fs). In the whole CI run on a clean clone of
commit 6cf549e, which has the same circuit, signoff reported the planted fault caught.
