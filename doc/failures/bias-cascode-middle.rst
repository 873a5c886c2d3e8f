Bias lower PMOS cascode at the power-down clamp, ss
===================================================

Failure
-------
At ss_n40C_3v0 (stress at 3.6 V), xpcaslow in bantos_bias reaches 2.11 V drain-source at 40.2 us,
0.2 us after pd rises. Before the start-up was rebuilt, the same device reached 2.08 V at the wake at
171.5 us.

Cause
-----
The clamp turns the mirror off, and vbn falls to vss within 0.15 us, taking left with it through the
NMOS cascode. The node between the two PMOS cascodes has no path down once the lower cascode's
source-gate voltage falls under its threshold, which is about 1.2 V at -40 C, so it stays near
vpcas plus one threshold (2.2 V) while left sits at vss.

Fix
---
Open. Two attempts were simulated and removed. A capacitor from that node to left moved left up with
it at wake-up (the NMOS cascode reached 2.09 V). A tie of that node to vpbias gated by pdp leaked
from the tap through the wide lower cascode into the clamped vbn at ff_125C_3v6, where the tap sag
raised the mirror devices to 2.05 V, and it acts only after the tie delay in any case. A fix needs
the NMOS cascode turned off at the clamp edge, so that left stays up, together with a tie of the
middle node, and the clamp-phase signal it needs is not among the bias pins.

The power-down case was closed later by gating the lower cascode at about half of vpcas, as
described under "Bias lower PMOS cascode gated lower".
