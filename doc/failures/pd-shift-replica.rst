Floor replica loading vpbias at ff, 125 C
=========================================

Failure
-------
vpbias sat 80 mV under its ratio at ff, 125 C, running and powered down.

Cause
-----
The two sink diodes under the floor replica drew about 160 nA from vpbias at 125 C, well
above the 100 nA budgeted for each tap.

Fix
---
A third sink diode cuts the replica current to about 10 nA there, and vpbias moved up by
55 mV.
