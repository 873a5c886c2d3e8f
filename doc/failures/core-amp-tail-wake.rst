Core amplifier tail at the first wake after power-up
====================================================

Failure
-------
At the first wake after VDDH has risen with pd high, the core amplifier's first tail protection
device Xtailp (t1 to t2) read 2.052 V drain to source at tt_27C_3v3 and 2.219 V at ss_n40C_3v0
(stress bench at its finer step, 3.6 V, power-up in power-down from a sensor never powered before,
extracted core, other blocks schematic).

Cause
-----
In power-down t1 is tied to vpbias, 1.80 V at 3.6 V, while t2 has no level of its own. It sits
between Xtailp, off with its gate at vpcas, and Xtailq, whose gate follows va and whose drain cs is
clamped to vss, so it keeps whatever leakage leaves on it. At tt_27C_3v3 it read 0.19 V after a
power-up in power-down, 0.66 V after a short absence of VDDH and 0.84 V after running. When pd
falls, vbp comes down from VDDH and the tail source lifts t1 past vpcas plus a threshold, 2.36 V
at tt_27C_3v3, within about 90 ns. t2 carries Xtailq's n-well and follows tens of ns later, and
Xtailp takes the whole difference.

Fix
---
An NMOS diode from vpcas, Xtailh, holds t2 about a threshold below vpcas whenever the tail is off.
t2 then waits at 0.79 to 1.02 V before every wake of the stress bench, and Xtailp spans at most
1.44 V at tt_27C_3v3, 1.55 V at ss_n40C_3v0 and 1.22 V at ff_125C_3v6 (stress bench, extracted
core, other blocks schematic). Running, t2 sits above vpcas and the diode is off.

A first cut had the diode's body on t2, its source. While running t2 rises above vpcas, so that
body was forward-biased into vpcas, and at ss_n40C_3v0 vpcas stood 72 mV above its ratio (stress
bench, schematic netlists). The body is therefore on vpcas, the diode's drain and gate, where every
junction stays off while running.
