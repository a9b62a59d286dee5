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
and the 16 replica cells discharge RBL to the trip threshold in the time that RWL conducts before the trip:

.. code-block:: none

    dv = I_cell (VDD - V_M) C_RBL(code) / (k I_rep C_BL)  +  I_cell t_skew(code) / C_BL,   k = 16
    P_fail = Q(dv / sigma),   sigma = sqrt(sigma_offset^2 + sigma_noise^2)

The replica cells have the array cell's access and pull-down devices, so the model takes the replica current
from the array cell: I_rep is the current that moves the charge of RBL from VDD to V_M in the same time as the
array cell does when its bitline falls over that swing. The first term is then the architecture's replica term,
corrected for the fall of the cell current over the larger RBL swing. t_skew is what is left of the chain from
the trip gate to SAE after the RWL advance, counted in conducting time: the time in which the far wordline,
weighted by the cell current that its level gives, conducts before SAE, less the same time of RWL before the
trip. It contains the RWL to far-WL edge difference. C_BL belongs to the bitline that falls, BL in a read of 0
and BLB in a read of 1.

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
   * - Wordline weight
     - DC sweep of the wordline of that cell with its bitline at VDD (``cells``)
   * - C_BL, C_BLB
     - Charge that a 200 mV step through 2 kOhm draws from each bitline of a quiet column (``blocks``)
   * - C_RBL at each code
     - Charge moved by a ramp of RBL from VDD at 1.6 mV/ps, up to V_M, on eight replica columns (``blocks``)
   * - t_skew
     - Control, row decoder, replica column and the SAE and wordline loads, one read at codes 0, 4 and 7, linear
       in C_RBL between them (``timing``)
   * - sigma_offset
     - 50 sense amplifiers in one netlist, each its own mismatch draw, bisected together (``offset``)
   * - sigma_noise
     - ``.noise`` of the latch nodes with the precharge on, and of the read cell's channel current (``noise``)

In the timing deck the enables are held by kit buffers and CKB carries a 60 fF load in place of the 22
registers, because RWL and WL both follow CKD and the CKB edge cancels in t_skew.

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

Results
-------

Figures from ``signoff sim signoff/wisrep.toml model --corner tt --out build/model_tt`` on commit 3e830b6. The
model figures come from the model, the transient figures from the replica circuit with the replica column and the
sense amplifiers extracted and every other block from its schematic. The other corners were not run on this
commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 25 C
   * - V_M
     - 0.936 V
   * - I_cell, I_rep
     - 42.2, 41.2 uA
   * - C_BL, C_BLB
     - 38.8, 39.7 fF
   * - C_RBL, code 0 to 7
     - 65.6 to 124.5 fF
   * - t_skew, code 0 to 7
     - -35.1 to -11.9 ps
   * - Model dv, code 1 and 4, read of 0
     - 71.3, 119.0 mV
   * - Transient dv, code 1
     - 94.5, 90.4, 82.6, 78.8 mV
   * - Transient dv, code 4
     - 132.3, 127.0, 119.4, 114.6 mV
   * - Kept code
     - 1
   * - dv_error_mv
     - 23.2 (code 1, read of 0 after a write), against at most 20
   * - sigma_offset, sigma_noise
     - 5.79, 0.58 mV
   * - fail_per_bit
     - 3.0e-33
   * - CPU time of the run
     - 382 s (offset 108 s with eight steps, replica circuit 157 s, timing 26 and 28 s, blocks 27 and 27 s)

The model reads low, by 20 to 24 mV at code 1 and by up to 13 mV at code 4. The timing deck shows why: RWL
conducts for 124 ps before the trip at code 0 where the replica term allows 86 ps, so the replica discharges more
slowly in the transient than the array cell's DC current predicts. The bitline side shows the same, with an
effective read current near 36 uA against 42 uA. The cause has not been traced, and ``model_agreement`` is not
met at tt. The run takes 382 s of CPU, above the 150 s aimed at.

Results of the CI run
---------------------

The whole CI run on a clean clone of commit a6db91a ran the model bench at the five corners. The model figures come
from the model, the transient figures from the replica circuit with the core extracted, both in mV at code 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept code (model)
     - Model, read of 0
     - Transient, reads of 0 after a write and after a read
     - Transient, reads of 1 after a write and after a read
     - dv_error_mv
   * - tt
     - 1
     - 119.0
     - 132.3, 127.0
     - 119.4, 114.6
     - 23.2
   * - ss
     - 2
     - 96.8
     - 114.9, 117.8
     - 96.0, 101.7
     - 21.0
   * - ff
     - 1
     - 155.9
     - 168.1, 165.4
     - 154.0, 151.7
     - 22.7
   * - sf
     - 1
     - 120.9
     - 134.6, 133.3
     - 123.0, 121.7
     - 22.7
   * - fs
     - 1
     - 94.5
     - 104.7, 100.3
     - 91.3, 88.5
     - 22.3

``model_agreement`` is therefore not met at any corner (``doc/failures/model_agreement.rst``).
