Latch input drains lifted at the converter's edges
==================================================

Failure
-------
The drains of the four latch inputs of the power-down converter (xintp, xintr, xincp, xincr) rest
at vnbias, 1.80 V at 3.6 V, and were lifted past 1.95 V from vss at the converter's edges. The
worst read 2.031 V at tt_27C_3v3 (xintp, at the wake after the ramp in power-down), 2.092 V at
ss_n40C_3v0 and 2.001 V at ff_125C_3v6 (xincr, at rising edges of pd), drain to body (stress bench
at its finer step, 3.6 V, extracted core, other blocks schematic).

Cause
-----
Each drain is tied to vnbias by a PMOS gated like the input below it, so on the input's rising
edge the tie turns off while the input has not yet turned on. The tie, W = 0.5 um and L = 1 um,
then releases its channel charge into the few fF of the drain, which was the largest part of the
lift. The drain rests at the top of the NMOS domain, so the lift had only 0.15 V to spend.

Fix
---
Each tie is a minimum PMOS, W = 0.42 um and L = 0.15 um, which holds about an eighth of the
channel charge. The inputs now read at most 1.878 V at tt_27C_3v3, 1.941 V at ss_n40C_3v0 and
1.837 V at ff_125C_3v6 (stress bench, extracted core, other blocks schematic).

An NMOS follower from vnbias gated by the opposite input was tried first, so that the drain would
rest a threshold lower. A follower cannot sink current, though, and leakage lifted the drains to
2.80 V in the running operating point at ff_125C_3v6 and to 2.05 to 2.08 V at the edges there
(stress bench, schematic netlists). That change was removed.
