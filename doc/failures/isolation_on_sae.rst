Sense amplifier isolated by SAE itself
======================================

To cut the supply current, the four enable inverters of each sense amplifier were removed, so that SAE drove the
isolation gates directly and STROBE drove the tail. The drawn core was changed to match. This was tried on the
extracted core at tt (1.8 V, 25 C) in a work tree on top of commit 98cbbab, and was not kept.

Resolve row failed
------------------
``signoff run signoff/sense_amp.toml`` passed DRC and LVS but gave ``resolve_20mv`` of -100% at every corner, so
both a +20 mV and a -20 mV split resolved the same way. The SAE track of the layout ran on the gate track next to
the SAB track across the whole cell, which put 0.90 fF between SAE and SAB against 0.16 fF between SAE and SA. The
latch nodes float once the isolation is off, so the SAE step kicked SAB about 40 mV above SA. Three spare tracks
between the latch node tracks and the enable tracks made the row pass (99.98%).

Latch got less than the bitlines
--------------------------------
With the tracks apart, ``signoff sim signoff/wisrep.toml replica --corner tt`` read every word right but printed a
latch-node differential of 52 to 91 mV against 113 to 179 mV on the bitlines at SAE, where the cell with the
four inverters gives the latch about 1.7 times the bitline differential. Without the two inverters between SAE and
the isolation gates, the isolation turns off while SAE is still rising, and the latch nodes, which follow the
bitlines through the isolation devices with a lag of about 50 mV at this slew, stop following early. The heavier
SAE line (32 isolation gates) also moved SAE later and raised the bitline figure by 50 mV, which would have pushed
``dv_default`` and ``dv_trimmed`` toward their upper limits at ff.

Fix kept
--------
Only the second pair of inverters, which drove the tail, was removed. The isolation still turns off two stages after
SAE inside each amplifier, and the tail is driven by STROBE, which the control raises about as late as the old fourth
stage. The supply figures of both versions are in ``doc/failures/supply_current.rst``.
