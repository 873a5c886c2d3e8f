Floor devices of the power-down latches over 1.95 V
===================================================

Failure
-------
At 3.6 V the floor devices of both power-down latches (``xfloortp``, ``xfloortr``,
``xfloorcp``, ``xfloorcr``) reach 2.03 to 2.10 V at tt and up to 2.15 V at ff, 125 C in the
transient. In the powered-down operating point at ff, 125 C they reached 2.31 V.

Cause
-----
A released stack floats up to the transfer gate, 3.15 V at 3.6 V, and drain junction leakage
of the transfer device lifts it further, to near vddh in a DC operating point at 125 C. The
floor gate stays one threshold below vpbias, so gate to source and gate to drain exceed 1.95 V.

Fix
---
Each transfer source is bled to vpbias through a small off device, which removes the
operating-point case. The transient case is still open. Lowering the transfer gate to half
way, biasing the transfer bodies at vpbias and widening the floor devices fourfold each
brought the transient under 1.95 V at tt, but each weakened the static pull, and the trim
sweep then returned a wrong vout at some temperatures (see the note on DC states).
