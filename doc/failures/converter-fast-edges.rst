Fast converter edges against stiff taps
=======================================

Failure
-------
With the larger tap capacitors, three edges of the power-down converter reached past 1.95 V at
tt_27C_3v3 (stress bench, 3.6 V): the core amplifier's pdn clamp, gate to source, read 1.969 V on
power-down entry, the converter's clamp latch input xincr, drain to body, 1.966 V at the same edge,
and the PTAT core's tie x37, gate to drain, 1.965 V at the tie edge.

Cause
-----
Each of these edges came within a few ns. pdn rose through a short device and overshot past
vnbias, which pulled the clamped node under vss, and pdn_b fell fast enough to undershoot vss.
clampk rose in about 1 ns and kicked the drain of the latch input it gates. The sagging taps had hidden
all three, because vnbias fell at the same edges and took the driven lines down with it.

Fix
---
pdn rises through a PMOS of L = 2 in about 20 ns, pdn_b falls through an NMOS of L = 4 in about
30 ns, and clampk rises through a PMOS of an eighth of the strength. The same change on tiek was
tried and removed, because the running operating point at ss_n40C_3v0 then converged only through
ngspice's transient fallback. The worst terminal voltages through the stress bench at 3.6 V are
now 1.934 V at tt_27C_3v3, 2.003 V at ss_n40C_3v0 and 1.988 V at
ff_125C_3v6, where the buffer's xdowncas, drain to source, is the worst at ff_125C_3v6 during its
start-up overshoot on the first ramp.
