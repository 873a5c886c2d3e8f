Via1 landing pads too small for the adjacent-edge rule
======================================================

Failure
-------
The first DRC of the core amplifier failed in both decks: KLayout found 48 places of via.5a (metal1
enclosure of via1 on two adjacent edges) and 139 of m2.5 (the same for metal2), and Magic reported
1078 and 564 edges of the matching rules. LVS matched.

Cause
-----
Every via1 was painted as a 0.26 um square, the smallest via1 that Magic accepts. That leaves
0.055 um of metal on each side of the 0.15 um cut, which meets the all-round enclosure but not the
0.085 um that the rules ask for on two adjacent edges.

Fix
---
The via1 pads are now 0.32 um squares, which give 0.085 um on every side. The landing points at the
top of the drain and source straps moved down by 0.03 um, so that a pad still ends within the strap
and keeps its spacing to the guard ring's metal1. Both decks then passed with zero errors.
