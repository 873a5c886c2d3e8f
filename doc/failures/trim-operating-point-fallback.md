# Trim sweep readings from an unsettled transient fallback

## Failure

With mismatch at tt_27C_3v3, some samples of the trim bench read absurd errors at single temperatures
(sample 12 read -138 C at -10 C, sample 19 read -176 C at -25 C and -281 C at 50 C). The wrong
operating points show vbn near 0.4 V, or vg near vddh with va near vss, and they always come from
ngspice's transient fallback.

## Cause

No second DC solution was found. For sample 12 at -10 C a fresh op fails in Newton, in gmin stepping
(which stalls near 6 nS) and in source stepping, and the fallback then runs 10 us of transient from
the state where source stepping gave up. After 10 us the taps are still low (vnbias 1.33 V instead of
1.65 V) and the PTAT core is still held off (vg 3.14 V, vout 0.73 V). The same op with the fallback
run for 1 ms reads vout 1.5822 V with vbn 0.683 V, and a 10 us fallback started from the initial guess
instead reads the same 1.5822 V. With a 7 nS shunt on every node, which is where gmin stepping stalls,
the 1.8 MOhm divider sags to 0.86 V and both start-ups are inactive, so the continuation follows the
off state until it vanishes. Source stepping meets the same fold as the scaled taps pass the start-up
thresholds.

## Fix

Not fixed in the circuit. The bias start-up was rebuilt for stress (see bias-startup-float.md), and
with 30 samples at tt_27C_3v3 the trim bench still takes 4 to 8 of its 14 operating points from the
fallback in every sample. In the final netlist 27 samples read 0.6 C to 6.9 C, sample 23 reads
-133.9 C at -10 C, and in samples 15 and 16 the fallback transient itself stops (timestep too small
at a Q2 unit). With the first rebuilt netlist, sample 13 read -121.7 C at -40 C, and the same
operating point with the fallback run for 2 ms read vout 1.3954 V, on the ideal line. The readings
need either an operating point that converges without the fallback or a bench that runs the
fallback long enough to settle (`optran 1 1 1 100n 2m 0`) and reports a point that did not.
