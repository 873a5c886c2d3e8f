Latch pulled before its other side is released
==============================================

Failure
-------
On wake-up and on entry the floor devices see up to 2.10 V drain to source, and the clamp
inverters saw 1.98 V at the entry edge.

Cause
-----
``tieb`` rises before ``tiek`` falls on wake-up, so one side is kicked up while still pulled
and the other is pulled before its kick. The clamp delay node fell within a few nanoseconds
and coupled ``clamp`` 0.18 V under vss through the long inverter.

Fix
---
The clamp delay node now discharges over about 50 ns, which removed the inverter case. For
the order, ``tieb`` and ``clampb`` were made NOR gates of their input and of ``tiek`` or
``clampk``, with the series node reset to vss and the ``tiea`` and ``clampa`` inverters
switching high. Together with wider floor devices and damping capacitors on the pull inputs
this kept every converter device at or under 1.95 V at tt. It was withdrawn with the wider
floor devices because of the DC states, so the order is still open.
