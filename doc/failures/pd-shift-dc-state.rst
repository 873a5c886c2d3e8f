Power-down latches in the wrong state in DC operating points
============================================================

Failure
-------
At ss, -40 C the powered-down operating point of the stress bench held the tie latch in the
running state, and the temperature sweep of the trim bench returned 0.28 V or NaN at some
temperatures, where the operating point fell back to ngspice's transient method.

Cause
-----
With a weaker static pull (transfer gates half way up, transfer bodies at vpbias, or pull
inputs at L = 4), the pulled side of a latch could not pass the current of the opposite
latch device in DC, so the solver found a second state with the PMOS-domain ties on and the
taps collapsed.

Fix
---
The transfer gate level and the pull inputs are back at their first sizes, the transfer
bodies are tied to their sources, and the floor devices are four times wider, so that the
pulled side reaches vpbias with little overdrive. The temperature sweep of the trim bench
gives a plausible vout at every temperature at tt, ss and ff.
