# PTAT start-up switch drain-body stress at loss of vddl

## Failure

XMSW in bantos_ptat reached 2.41 V drain-body at 200.77 us of the stress bench (tt, 3.6 V), just
after vddl was lost with VDDH at 3.6 V. At ff_125C_3v6 XMSS then reached 2.00 V drain-body at the same
event.

## Cause

At the clamp edge vg goes to vddh and the diodes lift su1 by about 1 V. The capacitor that moves su1
with su2 at wake-up lifts su2 and su3 as well, and the tie on su2 closes only about 1.1 us later.
Both devices had their bodies at vss, so su2 (2.38 V) and su3 (2.0 V) stood across a junction to vss.

## Fix

XMSW and XMSS now have their bodies on their sources, like the rest of the stack. The difference across
each device stays under 1.5 V during the event.
