# Trim sweep lands on a second operating point at ss

## Failure

The nominal trim sweep at ss_n40C_3v0 read +5.24 C at 5 C and -0.97 C at 65 C, while the points
around them follow a smooth curve within 1.6 C. In one tt sample the operating point at -10 C
failed altogether (singular matrix, NaN at the trim chain's nodes).

## Cause

The deviating points are the ones where ngspice fell back to its transient operating point. A direct
operating point at ss, 3.0 V and 5 C also finds a state in which the start-up stack conducts, the
buffer's feedback node sits 6 mV from vptat and vnbias is 38 mV above half of VDDH. The core loop
then carries 1.2 mV of offset to feed the start-up current. The state is a genuine solution of the
whole macro, so a sweep that starts each temperature afresh can land on it.

## Fix

None yet. The start-up stack has to be off, with margin, at every temperature once vptat is
established, so that the running state is the only solution. The core amplifier's lower source
current (0.45 uA) makes the loop more sensitive to such a leak than before.
