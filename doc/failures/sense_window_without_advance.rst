Sense window with the wordlines fired together
==============================================

One of the two fixes considered for the flat sense window fired WL and RWL together from CKD and removed the
RWL advance. It was simulated on a scratch bench of the control, the decoder at word 15, the replica column and one
column with 15 sense amplifiers on SAE, at tt and the default code, on the schematic.

Result
------
The differential at SAE was 940 to 970 mV. RWL to the trip took 280 ps and the trip to SAE took 420 ps, while the
bitline slew is about 1.2 mV/ps at tt. Even a trip-to-SAE chain of three gates, about 150 ps, gives more than
180 mV before any replica term, and the replica term alone cannot fall below about 150 ps, because that is the time
RBL needs to reach the trip point with 16 replica cells on it. Both terms together miss the 250 mV limit at every
code, so this fix was not kept.

Fix kept
--------
The RWL advance stays, and its copy of the trip-to-SAE chain now uses the same gates with the same sizes and drives the
same kind of load as SAE: the input gates of 16 sense amplifiers and the SAE wire. The long-channel pair in the
copy (0.84/0.30 and 0.42/0.30) sets the default differential, and it scales with the other gate delays, so it
takes more time off the window at the slow corners, where the window was longest. The window terms at each
corner are in ``doc/sense_timing.rst``.
