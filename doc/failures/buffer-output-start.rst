Buffer output devices as the sensor starts
==========================================

Failure
-------
``xhold`` reached 2.06 V at ff, 125 C during start-up, and ``xupcas`` 2.18 V at ss, -40 C
when the pull-up started after wake-up.

Cause
-----
The hold cascode was gated at vddh, so ``hold`` sat near vddh while start-up pulled vout to
twice the unsettled vptat. At ss, -40 C the pull-up cascode holds ``up`` near 3.1 V, while
vout rests about 1 V below its running level.

Fix
---
The hold cascode is gated half way from vpbias to vddh, from a string of four long diodes.
A string of two lifted vpbias by 0.1 V at ss. A PMOS diode from ``up`` to vout keeps ``up``
within a threshold of vout. Raising the hold level of vout was tried and dropped, because the
follower then fought the pull-down during start-up.
