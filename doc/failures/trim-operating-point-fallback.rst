Trim sweep readings from an unsettled transient fallback
========================================================

Failure
-------
With mismatch at tt_27C_3v3, some samples of the trim bench read absurd errors at single temperatures
(sample 12 read -138 C at -10 C, sample 19 read -176 C at -25 C and -281 C at 50 C). The wrong
operating points show vbn near 0.4 V, or vg near vddh with va near vss, and they always come from
ngspice's transient fallback.

Cause
-----
No second DC solution was found. For sample 12 at -10 C a fresh op fails in Newton, in gmin stepping
(which stalls near 6 nS) and in source stepping, and the fallback then runs 10 us of transient from
the state where source stepping gave up. After 10 us the taps are still low (vnbias 1.33 V instead of
1.65 V) and the PTAT core is still held off (vg 3.14 V, vout 0.73 V). The same op with the fallback
run for 1 ms reads vout 1.5822 V with vbn 0.683 V, and a 10 us fallback started from the initial guess
instead reads the same 1.5822 V. With a 7 nS shunt on every node, which is where gmin stepping stalls,
the 1.8 MOhm divider sags to 0.86 V and both start-ups are inactive, so the continuation follows the
off state until it vanishes. Source stepping meets the same fold as the scaled taps pass the start-up
thresholds.

Fix
---
The circuit still needs the fallback at some temperatures. The bias start-up was rebuilt for stress
(see bias-startup-float.rst), and every sample still takes 1 to 8 of its 14 operating points from
the fallback. Every bench now lets the fallback run for 1 ms (``optran 1 1 1 1u 1m 0``, set once
for all simulations in the sign-off configuration), long enough for both start-ups to settle, and
the trim bench prints how many points needed it. With 30 samples at each corner, every sample that finished then read values
on the running state (worst 3.72 C, at tt_27C_3v3). The stability bench at ss_n40C_3v0 read a core
phase margin of 87 degrees at a 49 kHz crossover from the 10 us snapshot, and reads 59 degrees at
210 kHz from the settled operating point.

Sample 14 at tt_27C_3v3 does not finish. At -40 C source stepping fails, and the fallback crawls
for about 25 minutes and stops with a singular matrix at a Q2 emitter (timestep too small), or is
stopped by the sign-off run's time limit first, so the sample gives no value. Starting the fallback from
a 10 us supply ramp instead (``optran 1 0 0 1u 1m 10u``) finished that sample in 22 s but read 0 V at
80 C, so it was not kept. An operating point that converges without the fallback is still open.
