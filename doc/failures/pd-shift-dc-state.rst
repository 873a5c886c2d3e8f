Power-down latches in the wrong state in DC operating points
============================================================

Failure
-------
With a reworked converter, the trim sweep returned 0.28 V or NaN at some temperatures, and at
ss, -40 C the powered-down operating point of the stress bench held the tie latch in the
running state.

Cause
-----
Several operating points of the trim sweep converge only through ngspice's transient
fallback. With a weaker static pull (transfer gates half way up, transfer bodies at vpbias,
pull inputs at L = 4, or a floor raised by a third sink diode), the pulled side of a latch
cannot pass the current of the opposite latch device in DC. The solver then finds a second
state with the PMOS-domain ties on and the taps collapsed, and which state it reaches changed
with details as small as the order of the netlist.

Fix
---
The converter is back at its first sizes, with only the slower clamp entry edge and the
bleed devices added. The trim sweep at tt gives 1.73 C with every temperature on the running
state. A converter whose latches have a single DC state, or an operating point that does not
depend on the transient fallback, is needed before the stress fixes can return.
