Model agreement
===============

The first cut of the model reads 20.95 to 23.2 mV away from the replica circuit at the five corners, against the
20 mV of ``model_agreement`` (whole CI run on commit a6db91a). It reads low in the reads of 0 and close in the
reads of 1, and its error falls with code, from about 23 mV at code 1 to 8 mV at code 4 in the read of 0 after a
read at tt.

Cause, as far as traced: in the model's own timing fit at tt (control, decoder and replica column), RBL stands at
1.846 V before RWL rises and the RWL edge lifts it to 1.965 V through the replica cells' access devices and the
drawn RWL wire, while the replica term takes the swing from VDD (1.8 V) to V_M. The replica cells in that
transient move RBL as a current of 28.6, 34.0 and 36.2 uA would at codes 0, 4 and 7, against 41.2 uA from the
array cell's DC sweep. A kick of fixed charge would raise every code alike, so it explains the offset but not the
smaller step per code of the transistors (about 12 mV a code against the model's 16 mV at tt).

Fix: not made. The next attempt must put the RBL start level and the RWL kick into the replica term and explain
the step per code, while the replica current still comes from the array cell, so that a replica-cell slip stays
visible to the model. The row stays in ``signoff/pending`` with this one recorded attempt.
