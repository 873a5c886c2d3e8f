Trim chain opened by the loss of vddl
=====================================

Failure
-------
With vddl lost while the sensor runs (vddl-loss bench: VDDH ramped to 3.0 V in 10 us, vddl falling
from 1.8 V to 0 V in 1 us at 40 us, trim code 64, extracted bantos_core_amp and bantos_ptat with the
other blocks as schematics), vptat rose from its running 0.91 V to 2.05 to 2.33 V and stayed near
1.7 V. At tt_27C_3v3 the worst terminal voltage after the loss read 2.369 V at 3.0 V (the PTAT
start-up's injection device XMSS, gate to source) and 1.980 V at 3.3 V (the bit-6 switches XMB6
and XMS6 of the trim chain). At ss_n40C_3v0 it read 2.133 V at 3.0 V, and at ff_125C_3v6 2.246 V
at 3.0 V. The stress bench loses vddl only at 3.6 V, where vg is clamped within about 1 us and
vptat peaks at 1.74 V, so it never showed the low-supply case.

Cause
-----
The trim switches' gate drivers ran from vddl, so every switch of the chain turned off as vddl
fell, and the chain opened between top6 and top5. vptat's branch then had no DC path to vss and
charged vptat towards its drain level until the power-down converter clamped vg, which takes about
1 us longer at 3.0 V than at 3.6 V. Afterwards nothing held vptat.

Fix
---
The drivers run from vnbias, the high level of the NMOS domain, so one switch of every bit stays on
whenever VDDH is up, whatever the pins do, and the chain keeps R2 between vptat and vss. A pin that
follows vddl down now selects the bypass switch of its bit, and vptat stays near its running level
until the power-down converter turns the branch off. The first cut of the change kept the drivers'
short channels, and at ff_125C_3v6 and 3.6 V the crossover current of the bit-6 driver, whose input
falls with vddl over 1 us, pulled vnbias down until its follower from VDDH read 1.990 V drain to
source (vddl-loss bench). The drivers are now long devices (W = 0.42 um, L = 4 um). They charge the
switch gates from vnbias as VDDH ramps, which takes vnbias up to 44 mV off its ratio during the
ramp, against 33 mV before (power bench at tt_27C_3v3), inside the 60 mV of row tap_deviation.

The vddl-loss bench is now row stress_vddl_loss at 3.0 and 3.3 V. Its figures are in the
datasheet's stress table.
