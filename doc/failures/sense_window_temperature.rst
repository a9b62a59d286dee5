Sense window shrinking with slow transistors hot
================================================

Seen in ``signoff sim tools/crossings.toml replica trim`` on commit 1b78608, whose circuit is that of commit
3ca9126, at the supply and temperature ends that the five sign-off corners leave out. The replica column and the
sense amplifier were simulated from the extraction of the drawn core, every other block from its schematic. The
replica bench prints the four reads at code 4, and the trim bench the reads at the kept code (code 1 at every
corner), in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica bench, code 0
     - Replica bench, code 4
     - Trim bench, kept code 1
   * - ss, 1.62 V, 85 C, res and cap high
     - 11.8 to 22.3
     - 51.5 to 62.1
     - 21.2 to 30.7
   * - ss, 1.98 V, 85 C, res and cap high
     - 16.2 to 27.1
     - 65.2 to 80.7
     - 28.6 to 39.4
   * - ff, 1.98 V, -40 C, res and cap low
     - 152.6 to 169.6
     - 201.6 to 224.6
     - 169.1 to 183.9
   * - ff, 1.98 V, 85 C, MIM high
     - 23.9 to 34.8
     - 73.4 to 88.4
     - 36.9 to 47.3
   * - ss, 1.62 V, -40 C, MIM low
     - 162.0 to 179.1
     - 197.1 to 216.9
     - 174.3 to 187.3

``dv_default`` (80 to 250 mV at code 4) was missed with slow transistors at 85 C at both supplies and at ff with
MIM capacitance high, and ``dv_trimmed`` (40 to 180 mV) in all five cases. The far wordline at SAE at code 0 was
84.6 to 86.5% of VDD with slow transistors at 85 C, under the project's floor of 90%.

Cause
-----

The window from the wordline to SAE was the replica's discharge time less the error of the RWL advance, and the
advance was a copy of the trip-to-SAE chain plus a long-channel pair (0.84/0.30 and 0.42/0.30) whose first node
carried a 3.3 um MIM capacitor. The copy's gates see a sharp edge where the trip gate sees the slow RBL ramp, so
the copy ran 330 to 380 ps faster than the chain at ss, and the pair (677 ps at ss and -40 C) stood in for that
difference and for the replica's share of the window. Short-channel gates at 1.62 V get faster from -40 to 85 C,
while the long-channel pair, loaded by MIM, got slower. A scratch copy of the replica deck that also printed the
advance's inner nodes gave, at code 4 in the read of 0 after a read:

.. list-table::
   :header-rows: 1

   * - Term (ps)
     - ss, 1.62 V, -40 C
     - ss, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
     - tt, 1.8 V, 25 C
   * - RWL to RBL at half swing
     - 404
     - 492
     - 201
     - 315
   * - RBL to SAE, the chain
     - 862
     - 825
     - 407
     - 565
   * - CLK delay to RWL
     - 933
     - 849
     - 464
     - 611
   * - long-channel pair
     - 677
     - 718
     - 273
     - 436
   * - window, WL to SAE
     - 271
     - 244
     - 188
     - 224

From cold to hot at ss the chain and the RWL path got faster by 37 and 84 ps and the pair slower by 41 ps, so the
window shrank by 27 ps while the bitline slew fell from 0.40 to 0.25 mV/ps. The MIM capacitors also made the
advance follow the MIM corner, which the sign-off corners pair with the process in the direction that hides it.

Fix
---

The pair became four short-channel inverters (0.84/0.15 and 0.42/0.15), each loaded by the gate of an nfet of
1.15/1 um, and the copy of the SAE wire became the gate of an nfet of 0.8/1 um. The stages now speed up and slow
down with the chain they stand beside, and no MIM capacitor is left in the advance. The gate load was chosen in
scratch trees whose control netlist was edited to these stages (with no junction area on the gate loads, whose
terminals all sit at VSS). Loads of 1.5 um made the four stages 500 ps at tt and the window 155 ps (56 to 70 mV at
code 4), 2.5 and 3.5 um opened the wordline after SAE, and 1.0 um gave 172 to 190 mV at tt and up to 211 mV at
code 4 at ff, 1.98 V and -40 C, so 1.15 um was kept.

With ``make crossings`` on commit 58fb8ca every row of the crossings configuration holds: 111.3 to 185.7 mV at code 4
and 72.8 to 151.9 mV at the kept code over the 14 crossings (``doc/crossings.rst``). With slow transistors at
1.62 V and 85 C the replica bench gives 112.9 to 125.6 mV at code 4 and the trim bench 79.1 to 90.2 mV, and with
fast transistors at 1.98 V and -40 C they give 142.4 to 162.3 and 110.6 to 123.8 mV. At the sign-off corners the
pattern reads every bit right with 106.1 to 187.3 mV at SAE, and CLK to WL at ss fell from 3.145 to 3.080 ns. The
far wordline at code 0 with ss at 1.98 V and -40 C rose from 85.8 to 88.8% of VDD, still under the project's 90%.
