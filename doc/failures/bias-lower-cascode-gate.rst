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
mirror stopped. At the power-down edges xpcaslow now stays under 1.95 V at every corner, but the
bias start-up kick still takes it to 2.07 V at ss_n40C_3v0 (7.97 us, stress bench). A capacitor
holding the new gate level was tried and removed, because the kick then put 2.30 V across the
cascode's gate and source.

With the mirror's hold capacitor on vddh and the tap followers boosted, the start-up kick leaves
xpcaslow at 1.86 V and xncasl at 1.81 V at ss_n40C_3v0 (stress bench, 3.6 V).
