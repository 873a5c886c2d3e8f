Trim sweep lands on other operating points at ss and ff
=======================================================

Failure
-------
The nominal trim sweep at ss_n40C_3v0 read +5.24 C at 5 C and -0.97 C at 65 C, while the points
around them follow a smooth curve within 1.6 C. Before the core amplifier change the same sweep was
smooth, with 1.44 C at 125 C. At ff_125C_3v6, and in one tt sample, the operating point at -10 C
failed altogether (singular matrix, NaN at the trim chain's nodes), although the other eleven ff
points lie within 1.41 C.

Cause
-----
The deviating ss points are the ones where ngspice fell back to its transient operating point. A
direct operating point at ss, 3.0 V and 5 C also finds a state in which the start-up stack conducts,
the buffer's feedback node sits 6 mV from vptat and vnbias is 38 mV above half of VDDH. The core
loop then carries 1.2 mV of offset to feed the start-up current. The state is a genuine solution of
the whole macro, so a sweep that starts each temperature afresh can land on it. With 0.45 uA in
each output leg the amplifier has less current to hold vg against such a leak than it had at 1.9 uA.
The -10 C failure was not traced. The same point converges in a plain deck without the bench's
sequence of operating points.

Fix
---
With the transient fallback run for 1 ms (see the note "Trim sweep readings from an unsettled transient fallback"), the nominal sweeps
read 1.25 C at ss_n40C_3v0 and 1.56 C at ff_125C_3v6 in the sign-off run, and every mismatch sample
at those corners gives a value on the running state. The second solution of the direct operating
point at ss, 5 C is not removed in the circuit. The start-up stack has to be off, with margin, at every temperature once vptat is
established, so that the running state is the only solution. Two W=12 L=12 sources a side
(0.9 uA) cut the 5 C deviation to about 0.5 C in a plain deck but put Xmp3 at 1.98 V and Xprotr at
1.95 V on the stress bench, so they were not kept. One W=16 L=8 source a side (0.93 uA) gave
smooth sweeps, 1.16 C at ss and 1.31 C at ff, but put Xmp3 at 1.958 V on power-up, and its
offset share is about 0.22 mV against 0.1 mV.
