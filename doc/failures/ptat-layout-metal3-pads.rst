PTAT layout metal3 area and spacing at via pads
===============================================

Failure
-------
The first DRC run of bantos_ptat (signoff, group drc) found 18 metal3 minimum-area errors in the
KLayout deck (m3.6) and 54 in Magic's rules (met3.6), at the resistor heads where a via stack
climbs from metal1 to metal4. Once those pads were enlarged, the next run found 4 metal3 spacing
errors in the KLayout deck (m3.2) and 8 in Magic's rules (met3.2), on the tracks above the
start-up devices.

Cause
-----
A via stack to metal4 left a lone metal3 pad of 0.4 um by 0.4 um, which is 0.16 um2 against the
0.24 um2 minimum. The enlarged 0.5 um pads then stood out of the 0.4 um tracks by 0.05 um. Where
two stubs of one net land 0.645 um apart, as at the gate and drain of a 1 um device, the two
pads leave a notch of 0.145 um between them, under the 0.3 um metal3 spacing.

Fix
---
Every metal3 pad in a via stack is 0.5 um square, and every track is 0.5 um wide, the width of
the pads on it. The next run had no DRC violation and LVS still matched.
