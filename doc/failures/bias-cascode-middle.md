# Bias lower PMOS cascode at the power-down clamp, ss

## Failure

At ss_n40C_3v0 (stress at 3.6 V), xpcaslow in bantos_bias reached 2.11 V drain-source at 40.2 us,
0.2 us after pd rose.

## Cause

The clamp turns the mirror off and vbn, with left behind the NMOS cascode, falls to vss within
0.15 us. The node between the two PMOS cascodes has no path down once its lower device's
source-gate voltage falls under the threshold, which is about 1.2 V at -40 C, so it stayed near 2.2 V
while left fell. The tie of the PMOS stack arrives only after the tie delay and does not reach this
node.

## Fix

The node between the two PMOS cascodes is now tied to vpbias in power-down by an NMOS gated by pdp,
like the mirror node. Its running level is one PMOS threshold above vpcas, above vpbias at every
corner, so the tie is off while running. A capacitor from that node to left, tried first, moved left
up with it at wake-up and overstressed the NMOS cascode, and was removed.
