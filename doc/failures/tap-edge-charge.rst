Taps pulled by edge charge and by a path through the buffer's input pair
========================================================================

Failure
-------
With vnbias and vpbias taken straight from the 1.8 MOhm string, the taps moved by up to -197 mV and
+141 mV from half of VDDH at the edges of start-up, power-down, wake and the return of vddl
(stress bench, 3.6 V), against a margin of 150 mV. With the tap followers in place, vpbias still
fell by 170 mV at each wake-up at tt_27C_3v3.

Cause
-----
About 5 pC reach each tap at an edge, and the string's source resistance is about 450 kOhm. At
wake-up, pdn_b opens the buffer's pair cascodes while the pair is still tied to vpbias and its
drains are tied to vnbias. The conducting input pair then joins the two taps, so that the charge
the converter draws from vnbias also pulls vpbias down.

Fix
---
vnbias and vpbias are each driven by a class-AB pair of source followers and vpcas by an NMOS
follower fed from vnbias, their gates set by small legs referred to the string. The buffer's drain
ties return to vpbias, the same tap as its pair tie. The largest tap deviation in any phase is now
97 mV at tt_27C_3v3, 114 mV at ss_n40C_3v0 and 103 mV at ff_125C_3v6 (stress bench, schematic),
still above the 60 mV aimed at. The followers rest at about 0.3 uA and peak at 3 to 3.5 uA at
the edges, so the output capacitors take most of each edge's charge.
