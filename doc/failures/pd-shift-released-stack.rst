Released converter stacks float and the latches stall
=====================================================

Failure
-------
In the powered-down operating point at ff_125C_3v6 (stress bench, 3.6 V) a floor device of the
power-down converter reached 2.07 V gate to source, and at the edges of every mode the floor
devices reached 2.02 to 2.06 V. With the kick capacitors removed and the transfer gates moved to
0.75 VDDH, the latches stalled at ss_n40C_3v0 and 3.0 V (power bench), with pdp held at vddh while
running.

Cause
-----
A released stack has no current, so its transfer device lets its source float up to the transfer
gate level, 3.15 V at 3.6 V, while the floor gate sits near 1.14 V. While a latch flips, the floor
device carries the current of the opposite latch device with its source still near 2.1 V, and the
input and cascode below pull its drain to vss. A lower transfer gate level leaves too little
headroom for the floor device at -40 C and 3.0 V.

Fix
---
The transfer gates stay at 0.875 VDDH, with the level held by capacitors to the rails. Each
transfer source is bled by a long device gated at 0.625 VDDH, which takes the released stack a few
hundred mV below the gate level. The inputs of each latch share a wide foot diode that keeps the
floor device's drain a threshold above vss while it conducts. Smaller hold devices and transfer
devices inject less channel charge into the latch nodes, and the kick capacitors are gone. The
cross-coupled devices are 10 um long instead of 20 um, so that pdp follows pdn_b within about
0.2 us at -40 C. On the schematic no converter device exceeds 1.95 V at tt_27C_3v3 or
ss_n40C_3v0, and the powered-down operating point reads 1.80 V at tt and ss and 1.89 V at ff
(stress bench, 3.6 V).
