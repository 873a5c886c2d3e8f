Floor replica loading vpbias at ff, 125 C
=========================================

Failure
-------
vpbias sits 60 to 80 mV under its ratio at ff, 125 C, running and powered down.

Cause
-----
The two sink diodes under the floor replica draw about 160 nA from vpbias at 125 C, above the
100 nA budgeted for each tap.

Fix
---
A third sink diode cut the replica current to about 10 nA and lifted vpbias by 55 mV. It
raises the floor, though, which weakens the static pull of the latches, so it was withdrawn
with the other converter changes and the failure is still open.
