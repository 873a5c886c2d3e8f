PTAT start-up release and amplifier pr over 1.95 V
==================================================

Failure
-------
After the start-up release was added, the stress bench at 3.6 V on the extracted netlists of the
PTAT core and the core amplifier found these devices of the two cells over 1.95 V.

==========  =========================  ===============================  ================
Device      Worst, tt / ss / ff (V)    Where                            Phase
==========  =========================  ===============================  ================
XMSM        2.10 / 2.19 / 2.25         drain-source, vddh to sm1        ramp, power-down
xcasr       2.07 / 2.02 / 1.97         source-body, pr                  wake-up
XMSN        1.97 / 1.99 / under        drain-source, sg                 wake-up
==========  =========================  ===============================  ================

XMSM read 2.24 to 2.25 V at 125 C at every corner, and xcasr 2.04 V at -40 C at tt.

Cause
-----
Nothing but XMSM itself lifts sm1 while the copy is off. During the VDDH ramp vg stays within
about 1 V of VDDH, so XMSM carries only a subthreshold current, and sm1 stayed near 1.4 V while
VDDH reached 3.6 V (ss, -40 C). In power-down at 125 C the leakage of XMSQ is larger than that of
XMSM, which pulled sm1 down to about 1.4 V while VDDH was ramped with pd high or vddl was absent.

At wake-up XMSW joins su3 to su2, and su3 rises from vss to about 0.85 V within 0.1 us. The gate
of XMSS couples that step into sg, which only the long XMSU holds at vpbias, so sg rose to 1.99 V.

In power-down pr was tied to vnbias, 1.8 V at 3.6 V. About 1.2 us after the wake-up, vcn
overshoots from vss to about 1.5 V while the tail starts, and the channel of xcasr lifted the
floating pr by 0.27 V.

Fix
---
XMSH (W=0.42 L=2), an NMOS from sm1 to vpbias with its gate on vg, now ties sm1 to vpbias whenever
vg is high, which covers the VDDH ramp, power-down and the absence of vddl. When the core runs, vg
is at most about 0.3 V above vpbias and sm1 is above vpbias, so the tie is off. During start-up it
takes the first copy current, so the release comes later. XMSS is now W=1 L=1 instead of W=2 L=2,
the same strength with a quarter of the gate area, so the su3 step moves sg a quarter as far.

The amplifier's PMOS tie of pr to vnbias is replaced by xtiepr, an NMOS from vnbias to pr gated by
pdn, with its body on pr. It only lifts pr, to a threshold below vnbias, as xprotr beside it does,
so pr rests between 1.48 V (ss, -40 C) and 1.79 V (ff, 125 C) in power-down. xcasr now reads at
most 1.82 V in the whole bench, at its running operating point. A
PMOS tie to vpcas was simulated first. It also kept xcasr under 1.95 V, but at 125 C xprotr then
conducted from the clamped vg into the tap, and vpcas sagged by 208 mV in power-down at ff_125C_3v6
(116 mV with the tie 8 um long), against 45 mV with the NMOS tie.

A copy four times as strong (XMSM W=1 L=1, with XMSQ, XMSR and XMSK scaled with it) was also
simulated. Without the tie it still left XMSM at 2.14 V on the ramp at ss, and it raised the running
current at ff_125C_3v6 to 127.0 uA, so it was not kept.

After the fix, the stress bench at 3.6 V (extracted netlists) reads these devices of the two cells
over 1.95 V.

==============  ==================================  =====================================
Corner          Nominal temperature                 Other temperature ends
==============  ==================================  =====================================
tt_27C_3v3      none (worst of the macro 1.935)     xinp 1.967, XMST and XMSW 1.950 at
                                                    -40 C, xclampc 1.979 at 125 C
ss_n40C_3v0     xinp 1.963 (drain-source)           xclampc 1.962 at 125 C
ff_125C_3v6     xclampc 1.961 (gate-source)         xinp 1.972 at -40 C
==============  ==================================  =====================================

Both were over 1.95 V before this change as well. Xclampc sees pdn at 1.89 to 1.90 V just after the
power-down edge, while its own drain vcn is pulled 0.07 V below vss as the folds fall. The input
pair sees cs at its running level (about 1.96 V at -40 C) at wake-up, while the folds are still at
vss. These two remain open. XMST and XMSW read 1.950 V gate-drain at tt, -40 C when vddl is lost
(201.7 us), from su2 against pdn_b. With the PMOS tie of pr, XMSN read 1.952 V at ff, -40 C, when
vpbias itself rose to 1.89 V 1 us after the wake-up and sg followed it (1.99 V before the fix).
