PTAT start-up leaks into the core loop when cold
================================================

Failure
-------
On the supply bench at -40 C the output changed by 7.10 mV at tt_27C_3v3, 5.06 mV at ss_n40C_3v0 and
9.72 mV at ff_125C_3v6 for VDDH from 3.0 to 3.6 V, against 3 mV, and the stability bench read a core
loop DC gain of 51.9 dB at tt and 21.4 dB at ff at -40 C, against 60 dB. At 125 C both figures were
met.

Cause
-----
Both come from the injection device of the PTAT start-up, not from the core amplifier. XMSS had its
gate at vpcas and its source on vptat, so it was switched off only by vptat rising against a level
that follows VDDH. At -40 C vptat sits near 0.71 V, and at 3.6 V vpcas is 1.20 V, which leaves XMSS
0.12 V below its threshold. The operating point at ff, -40 C printed 8.2 nA through the start-up
stack at 3.6 V and 11 pA at 3.0 V, and 4.9 nA at tt, -40 C, 3.6 V. That current is drawn from vg,
where it loads the amplifier's output and has to be balanced by an input offset, and it is pushed
into R2. Both effects grow with VDDH. With the gate of XMSS tied to vss in a trial, the gain at ff,
-40 C rose to 97.9 dB and the line figure fell to 1.5 mV.

The operating points of the core amplifier at ff, -40 C and at 3.0 and 3.6 V show every device of
the signal path in saturation. Only three devices run in their linear region: xtailq, whose gate
follows inm and which only protects the tail, xprotl on the diode side of the mirror, and xprotr at
3.0 V, which sits in series with the output cascode xcasr while xcasr stays saturated. The amplifier
was left unchanged.

Fix
---
A copy of the branch current now switches the injection off. XMSM (W=1 L=4, gate on vg) feeds XMSK,
an NMOS diode, through two protection devices gated at vpbias and vpcas. The diode's node sk drives
an inverter, XMSU from vpbias and XMSN to vss, whose output sg is the gate of XMSS. While the core
is off, sk is low and sg sits at vpbias, so the injection is stronger than before. Once the branches
carry current, sg falls to vss and XMSS is held off by the whole of vptat at every supply. XMSW
still gates the stack off in power-down. The copy adds about 2 uA to the running current. The first
protection device of the copy is gated at vpbias, because its drain then cannot fall below vpbias
while the copy is off, and the copy device needs no tie.

With the fix, the operating point at ff, -40 C, 3.6 V prints 1e-26 A through XMSS. The figures of
the supply and stability benches at -40, 27 and 125 C, and of the power, trim and stress benches,
are in the table below (schematic netlists).

=====================================  ===========  ===========  ===========
Figure                                 tt_27C_3v3   ss_n40C_3v0  ff_125C_3v6
=====================================  ===========  ===========  ===========
line at -40 C (mV)                     1.31         1.06         1.32
line at 27 C (mV)                      1.16         1.19         1.11
line at 125 C (mV)                     1.29         1.10         1.30
core loop DC gain at -40 / 125 C (dB)  96.9 / 91.4  73.8 / 74.5  97.9 / 95.6
core_pm at -40 / 125 C (deg)           59.6 / 60.7  59.2 / 60.6  60.0 / 61.1
startup / wake (us)                    5.6 / 9.0    12.1 / 14.9  2.3 / 6.0
idd / idd_pd (uA)                      87.2 / 1.84  68.8 / 1.55  115.8 / 2.27
trim_error (C) / landing (mV)          1.59 / 0.15  1.25 / 1.01  2.06 / 1.04
stress worst at 3.6 V (V)              2.19         2.14         2.15
=====================================  ===========  ===========  ===========

The trimmed error at ff_125C_3v6 moved from 1.56 C to 2.06 C because the code changed from 51 to 52.
The untrimmed output at 27 C fell by 0.4 mV, which the leak had added before.

The release trips as soon as the copy conducts, before the branches reach their current. At a
wake-up, su3 then floats up toward vnbias while vptat is still low, and sg is lifted with it, so
XMSS and XMSN exceed 1.95 V drain-source for a short time in the stress bench at 3.6 V (XMSS 2.19 V
at tt, XMSN 2.14 V at ss). The previous netlist read 2.10, 2.11 and 2.15 V as the worst device at
tt, ss and ff in the same bench, so the tt and ss figures got worse. A 4 by 4 um capacitor from sg
to vss kept XMSS under 1.95 V and XMSN at 1.98 V, but with it the supply bench's operating points
failed at tt, -40 C and settled 7 mV off at ss, 125 C, so it was left out. With XMSK at four times
the W/L of XMSN instead, the release came later and XMSS stayed under 1.95 V at all three corners,
while XMSN still read 2.05 V at tt and 2.15 V at ss, but the supply sweep at ff, -40 C then stalled
in ngspice's transient fallback for more than five minutes, so that size was not kept either. The
stress was then mended at its causes, as described in the note "PTAT start-up release and amplifier
pr over 1.95 V".
