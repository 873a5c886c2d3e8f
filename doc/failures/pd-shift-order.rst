Latch pulled before its other side was released
===============================================

Failure
-------
On wake-up and on entry the floor devices saw up to 2.10 V drain to source, and the clamp
inverters 1.98 V.

Cause
-----
``tieb`` rose before ``tiek`` fell on wake-up, so one side was kicked up while still pulled and
the other was pulled before its kick. The clamp delay node fell within a few nanoseconds and
coupled ``clamp`` 0.18 V under vss through the long inverter.

Fix
---
``tieb`` and ``clampb`` are NOR gates of their input and of ``tiek`` or ``clampk``, so the release
always leads. The series node of each NOR is reset to vss, because a floating one was coupled to
2.3 V in a first attempt. A slow PMOS on ``tieb`` was also tried and dropped, since it delayed
``pdp`` and deepened the tap sag on wake-up. The ``tiea`` and ``clampa`` inverters switch high so
that the order holds on the slow edges at ss. The clamp delay node discharges over about 50 ns,
and the pull inputs and ``pwrdn`` carry small capacitors that stop them ringing under vss.
