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
The trim bench no longer takes its readings from operating points. Each reading ends an 80 us
transient in which VDDH ramps from 0 V in 10 us, as at power-up, so the start-ups act as they do on
silicon and no reading rests on ngspice's fallback. vout is averaged over the last 5 us, and the
bench fails when that average differs by more than 0.3 mV (0.05 C) from the one 15 us earlier, so an
unsettled sensor gives no figure instead of a wrong one. Every other testbench prints how many
operating points needed the fallback (figure fallback_ops, from the run's log).

With this bench all 30 samples at tt_27C_3v3 finished, sample 14 among them, with no fallback and
an output still moving by at most 0.04 mV, in 20 to 28 s each (`signoff sim signoff/bantos.toml trim
--corner tt_27C_3v3 --samples 30`, extracted core). The nominal figures at the three corners agree
with the former operating points within 0.01 C.
