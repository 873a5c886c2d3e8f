Taps off their ratio while the followers cannot conduct
========================================================

Failure
-------
The largest tap deviation through the stress bench at 3.6 V was 71.8 mV at tt_27C_3v3, 76.6 mV at
ss_n40C_3v0 and 71.7 mV at ff_125C_3v6, against 60 mV. vnbias kept 65 to 77 mV while VDDH was off,
lagged by 61 to 70 mV on the first ramp, and dipped by up to 72 mV on power-down entry at
ff_125C_3v6.

Cause
-----
Below about 2 V of VDDH the followers' reference does not conduct, so each tap follows a supply ramp
only by the split of its capacitance between vddh and vss. The output capacitors split 10 pF and
10 pF, but the gates and junctions that hang on the tap do not split in the tap ratio. From 1.8 V
to 0 V at ss_n40C_3v0, vnbias fell by 0.872 V instead of 0.900 V and kept the difference. The same
20 pF take every edge that the followers cannot carry at once.

Fix
---
The output capacitors of vnbias and vpbias are 30 pF to each rail, and those of vpcas 15 pF to vddh
and 30 pF to vss, so that the loads make up a smaller part of each node. The largest tap
deviation is now 33.8 mV at tt_27C_3v3, 37.3 mV at ss_n40C_3v0 and 34.9 mV at ff_125C_3v6
(stress bench, 3.6 V). The capacitors take about 35 000 um2 more.
