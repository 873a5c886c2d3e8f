# Attempts at the rows trim_error_mc and landing_mc

Both rows take 30 mismatch samples at each of the three corners through the trim bench, which
trims each sample at 27 C and sweeps -40 to 125 C in 15 C steps on the schematic netlists.

## Attempt 1: first-cut core amplifier

Core amplifier with folded-cascode sinks of W=10 L=4 and sources of W=16 L=4. Errors after trim
reached about 7.7 C, codes spread from 4 to 97, and several samples reported 20 to 300 C from
operating points that landed in a low-current state of the bias. One sample at tt and one at ff
gave no value.

## Attempt 2: sequenced power-down, same core

Full sign-off run after the power-down rework, core unchanged. Worst error 6.9 C at tt (code 93),
6.8 C at ss (code 94) and 6.8 C at ff (code 91), growing with the distance of the code from its
nominal value, which points at an input offset of the core loop of about 1.5 mV sigma against the
0.25 mV that the plan budgets. Samples 12, 19, 26 and 29 at tt reported -281 to +33 C from the
second DC solution, and one sample at each corner (tt 13, ss 29, ff 29) gave no value because a
sweep operating point failed with a singular matrix. The worst landing was 1.547 mV at tt, against
1.5 mV.
