Stress operating points taken at 0 V supply
===========================================

Failure
-------
The running operating point of the stress bench at ss_n40C_3v0 and ff_125C_3v6 reported VDDH at
0 V and vout at 0.03 to 0.11 V, so the DC part of the stress figure judged an unpowered circuit.

Cause
-----
The operating point did not converge directly, and ngspice's transient fallback starts every
source from the first value of its waveform. The VDDH source is a ramp from 0 V, so the fallback
ended with the supply off.

Fix
---
Before the two operating points the bench rewrites the VDDH and pd waveforms to constant values
equal to their DC levels. The running operating point now shows VDDH at 3.6 V at every corner
(vout 1.418 V at ss_n40C_3v0, 2.438 V at ff_125C_3v6). The powered-down operating point at
ss_n40C_3v0 still needs the fallback and ends with vout at 2.46 V, which is listed as open.
