Bias mirror node coupled below its tied level at wake-up
========================================================

Failure
-------
The three bias mirror devices reached 2.06 V drain-source at 272.0 us of the stress bench (tt,
3.6 V), when vddl came back and the sensor woke.

Cause
-----
The mirror node rests at vpbias in power-down and has little capacitance of its own. When the start-up
pulls vbp down from vddh, the gate overlap of the three mirror devices coupled the node down to
about 1.54 V before the mirror conducted.

Fix
---
A MIM capacitor from the mirror node to vpbias (20 um by 20 um) holds the node while vbp falls. It goes
to vpbias, so that the tie discharges it locally at the power-down edge.
