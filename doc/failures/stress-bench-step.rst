Short overstress stepped over by the stress bench
=================================================

Failure
-------
The stress bench ran ``tran 20n 300u 0 50n`` with ngspice's default truncation-error tolerance
(trtol 7) and read 1.934 to 1.941 V at tt_27C_3v3, inside the 1.95 V limit. Events that last a
few ns to tens of ns were stepped over. At 2 ns steps the core amplifier's tail protection device
read 2.036 V drain to source for about 12 ns at the first wake after a power-up in power-down, and
the converter's clamp-latch input 2.02 to 2.06 V drain to body for about 0.3 ns at each rising
edge of pd, growing as the step shrank. The bench's ramp with pd high also followed a VDDH
absence of only 10 us, after which the amplifier's t2 still held 0.66 V, so the bench never
started from a sensor that had not been powered, where t2 sits near 0.2 V.

Cause
-----
With trtol at 7 the timestep control accepts steps across sub-ns edges, and a global maximum
step only bounds the error where it happens to be small. The ramp in power-down was meant as a
first power-up, but nodes keep their charge through a short absence of VDDH.

Fix
---
The bench sets trtol to 1 and a 10 ns maximum step, and adds a second transient from a sensor
that has never been powered, in which VDDH rises from 0 V at 140 us with pd high and pd falls at
170 us. It counts with the ramp_pd mode, and its points before 110 us, all at 0 V, are not kept.
Run on the earlier circuit, before the trim drivers moved to vnbias and before the mends of the
tail and the latch ties (extracted core, other blocks schematic),
the bench reads 2.052 V at tt_27C_3v3 (ramp_pd, 2.026 V in wake and vddl_absent), 2.219 V at
ss_n40C_3v0 and 2.001 V at ff_125C_3v6, where the 50 ns bench read 1.941, 2.003 and 1.956 V.

The step was chosen by halving it, on the mended circuit with schematic netlists. With a 5 ns
maximum step the worst figure of each mode moves by less than 1 mV at tt_27C_3v3 and
ss_n40C_3v0 and by 1.5 mV at ff_125C_3v6. With trtol 0.5 it does not move at tt_27C_3v3, and with
trtol left at 7 it moves by 3 to 5 mV. A shortened copy of the bench (the 10 us ramp, pd high at
30 us and low at 35 us, tt_27C_3v3) gives the worst latch input as 1.881, 1.872, 1.876 and 1.871 V
at maximum steps of 10, 1, 0.5 and 0.25 ns, and the tail protection device at the wake as 1.335,
1.356, 1.355 and 1.357 V. A run of the bench takes about 4 minutes alone, against 1 minute before.
