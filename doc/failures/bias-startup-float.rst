Bias start-up stack floats up to vddh
=====================================

Failure
-------
In the stress bench at tt, 3.6 V, the start-up cascodes of bantos_bias exceeded 1.95 V when vddl came
back after a loss (xsuncas 2.14 V drain-source at 272.2 us, xsucas 2.07 V gate-source), and the long
source device reached 1.96 V at the wake from a ramp in power-down (170.06 us).

Cause
-----
The sense string hung below the NMOS cascode, whose gate at vnbias capped the string's top near
1.08 V. While the kick held sense about one threshold above vbn, the string could take only about
0.2 uA, less than the long source device supplies at 3.6 V. The current-limited bottom let the node
between the two cascodes float up to vddh, and the NMOS cascode took the whole difference. At wake,
the tied source of the long device was stepped by the switch above it before its drain followed.

Fix
---
The string now hangs from the PMOS cascode, and the NMOS cascode sits below it at sense, where it
never limits the current. Its gate is pdn_b, so it is off in power-down, and the top of the string
is tied to vnbias by a PMOS gated by pdn_b. The long source device moved above the switch, whose
source carries a small capacitor to vddh and whose body is on its source. At 3.6 V the worst device of
the bias is now 1.93 V at tt and 1.91 V at ss apart from xpcaslow, and at ff 1.99 V, where every
device above 1.95 V sees the tap vpbias sagging to about 1.62 V at the power-down and wake edges.
