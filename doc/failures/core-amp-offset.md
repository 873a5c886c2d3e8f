# Core amplifier offset sets the trimmed error

## Failure

With mismatch, the trimmed error at tt reached 6.9 C at 125 C, and the trim codes ran from 5 to 93
around a nominal 52. The error grew with the distance of the code from nominal.

## Cause

The offset at the core inputs (va minus vb) had a sigma of 1.36 mV over 30 draws, against 0.25 mV in
the budget. The input pair gave only 0.26 mV of it. The folded-cascode sinks (W=10 L=4, 4.6 uA,
gm/Id of 15) gave about 1.25 mV, because a sink moves the output as much as an input device does and
had a twenty-fifth of its area. The PMOS sources (W=16 L=4, 1.9 uA) gave about 0.6 mV. Each 1 mV of
offset leaves about 1.8 C at 125 C after the trim.

## Fix

The sources now run at 0.45 uA from one W=12 L=12 device a side, so their gm is a quarter of
what it was on more than twice the area. The sinks are W=20 L=20 a side, 400 um2 at a W/L of one.
The offset sigma is now 0.33 mV over 30 draws. A W/L below one, or strong inversion, lifts pl
beyond what Xprotl passes at ss, -40 C and 3.0 V, where its gate sits at 1.5 V. More sink area
slows the mirror on wake-up (see sink-area-wake-stress.md), so the sinks still give about
0.2 mV and the input pair 0.26 mV. On the trim bench at tt, 25 finished samples gave codes from 38
to 61 and a worst error of 2.98 C, at 125 C.
