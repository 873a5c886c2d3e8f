# Power-down at ss, -40 C, 3.0 V never released

## Failure

In the power bench at ss_n40C_3v0, vnbias and vpbias stood 0.72 V above half of VDDH 29 us after
pd rose, vg was 1.58 V instead of VDDH, and after pd fell the PMOS domain stayed in power-down
(pdp at 3.0 V). vout ended at 0.27 V. A DC operating point with pd high at the same corner is clean.

## Cause

The power-down edge kicks the 450 kOhm taps upward. The PMOS-domain low level is vpbias, so the
PMOS clamps, whose gates sit there in power-down, are left with Vsg of about 0.5 VDDH minus the kick
against |Vthp| of about 1.25 V at ss, -40 C. The vg clamp lets go, the PTAT branches keep running,
and their ties to vpbias feed the branch current into the tap, which holds it up.

## Fix

The power-down converter now sequences its outputs. On entry the clamps act first and the ties
follow about 0.7 us later, and on wake-up the ties release before the clamps. Each PMOS-domain latch
is kicked by capacitors from its own enable edges, so it flips at once even with 0.25 V of
overdrive. Each PTAT branch tie goes through a second device gated by vg, so it conducts only once
the branch is off, and the hold capacitors go to vpbias, so a tie discharges its own capacitor
rather than the tap. The power bench at ss_n40C_3v0 (schematic) now wakes in 10.5 us, with the taps
within 3 mV of their ratio in power-down.
