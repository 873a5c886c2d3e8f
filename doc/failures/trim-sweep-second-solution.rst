Temperature sweep jumped to a second operating point
====================================================

Failure
-------
The first trim bench swept temperature with `dc temp -40 125 5`. At tt, 27 C, the sensor trimmed to
1.8012 V, yet the sweep reported errors of 40 to 175 C from 5 C upward, and a later run showed
-131 C at -25 C with the other points near zero.

Cause
-----
ngspice continues a DC sweep from the previous point. Where Newton's method fails from there, it
falls back to gmin stepping, source stepping and finally its transient fallback, which ramps every
source from zero together. That ramp can end in a state with the bias at a quarter of its current
(vbn 0.45 V instead of 0.67 V), so the sensor has more than one DC solution.

Fix
---
The bench now computes a fresh operating point at each temperature (-40 to 125 C in 15 C steps)
and prints how many of them needed the transient fallback. The second solution itself is a start-up
fault of the bias and is listed as open until the bias start-up removes it.
