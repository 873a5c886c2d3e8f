Bias lower PMOS cascode gated lower
===================================

Failure
-------
At ss_n40C_3v0 (stress bench, 3.6 V), xpcaslow in bantos_bias reached 2.14 V drain to source about
0.3 us after each power-down edge, as described under "Bias lower PMOS cascode at the power-down
clamp, ss".

Cause
-----
When the clamp takes left to vss, the node between the two PMOS cascodes keeps vpcas plus one
threshold, about 2.2 V at -40 C, because nothing pulls it down.

Fix
---
The lower cascode is gated at about half of vpcas, from an NMOS follower on vpcas into a long
diode, so that the node above it stays near 1.6 V when left falls. Turning the NMOS cascode off
with the clamps was tried first and removed, because left then floated up to 3.1 V before the
mirror stopped. xpcaslow now reads 2.03 V at ss_n40C_3v0, during start-up, and no longer appears
above 1.95 V at tt_27C_3v3 or ff_125C_3v6.
