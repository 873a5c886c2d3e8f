Port of an unused bias line fails the metal3 area rule
======================================================

Failure
-------
After the via fix, DRC of the core amplifier still failed on one metal3 shape (m3.6 in KLayout,
met3.6 in Magic), at the left end of the top routing channel.

Cause
-----
vbn is a port of bantos_core_amp that no device of the amplifier uses, so its routing track held
nothing but the 0.4 um square under its label, 0.16 um2 against the 0.24 um2 minimum.

Fix
---
Every track now runs at least 1 um from the channel's left end, where the port labels are placed.
The vbn track is a labelled, unconnected 1.4 um bar, which LVS matches to the schematic's
unconnected port.
