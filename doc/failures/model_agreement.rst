Model agreement
===============

Attempt 1: the first cut
------------------------

The first cut of the model read 20.95 to 23.2 mV away from the replica circuit at the five corners, against the
20 mV of ``model_agreement`` (whole CI run on commit a6db91a). It read low in the reads of 0 and close in the
reads of 1, and its error fell with code, from about 23 mV at code 1 to 8 mV at code 4 in the read of 0 after a
read at tt.

That cut took the replica's discharge time from the ramp capacitance and the array cell's DC current with the
wordline fully on, and the fixed part of the window as the far wordline's conducting time before SAE less RWL's
before the trip, each weighted by the cell current that the wordline's level gives with the bitline at VDD.

Cause, traced afterwards in the timing block at tt (run folder of ``signoff sim ... model --corner tt`` on commit
9432c46, with extra probes):

- RWL rises slowly, about 450 ps from 10 to 90%, and the replica trips 266 to 342 ps after RWL is at half the
  supply, so the whole discharge happens while RWL is at 1.4 to 1.7 V. The replica term assumed full current.
- The release of the RBL precharge lifts RBL by 46 mV at code 0 (about 3 fC), and the RWL edge couples about a
  further 8 fC into RBL before the cells pull it down. The replica term started at VDD.
- The weighted conducting time of the far wordline gave about 20% more bitline discharge than the bitline shows,
  so the two errors partly cancelled and left 8 to 23 mV, falling with code.
- A DC table of the array cell's current against bitline and wordline levels, integrated along the recorded RWL, did
  not reproduce the trip times either (it was 36 to 65 ps early, and its error fell with code), and the trim units'
  share of C_RBL depends on the discharge rate (8.4 fF a code under a 1 ns ramp, 7.3 under 0.5 ns and 5.7 under
  0.25 ns), because each unit's switch is a p-channel device whose drive falls as RBL falls.

Attempt 2: the replica's discharge measured with array cells (met)
------------------------------------------------------------------

The timing block now carries 16 array cells that discharge a second replica column, whose own cells stay off, from
a voltage copy of RWL, and two columns on word 15 (doc/model.rst). The replica term keeps the ramp's C_RBL and the
array cell's current; t_edge is what the array cells' discharge takes beyond it, and t_after is the far bitline's
conducting time beyond the replica column's own trip, from the columns' differential. At tt t_edge is 186.1, 186.2
and 187.3 ps at codes 0, 4 and 7, and t_after is -193.1, -192.6 and -192.1 ps: both are fixed to within 1.2 ps
over the code, which the first cut's fixed part (-35 to -12 ps) was not.

Result: dv_error_mv 7.86 (tt), 9.23 (ss), 4.12 (ff), 2.57 (sf) and 10.28 mV (fs) in ``signoff sim`` on the tree of
commit f251338, and the planted replica fault reads 113.2 mV at tt. The row is met. What the comparison now tests
is written in doc/model.rst ("What the comparison tests").
