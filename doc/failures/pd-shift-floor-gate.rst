Floor devices of the power-down latches over 1.95 V
===================================================

Failure
-------
At 3.6 V the floor devices of both power-down latches (``xfloortp``, ``xfloortr``,
``xfloorcp``, ``xfloorcr``) reached 2.05 V gate to source in the transient and 2.31 V in the
powered-down operating point at ff, 125 C.

Cause
-----
A released stack floats up to the transfer gate, 3.15 V at 3.6 V, and drain junction leakage
of the transfer device lifts it further, to near vddh in a DC operating point at 125 C. The
floor gate stays one threshold below vpbias.

Fix
---
Each transfer source is bled to vpbias through a small off device, which holds a released
stack under the transfer gate. Lowering the gate level to half way and biasing the transfer
bodies at vpbias were both tried first. Either one weakened the static pull so far that the
latches settled in the wrong state in DC operating points, so both were dropped.
