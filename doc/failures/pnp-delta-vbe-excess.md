# Rising error at 125 C without mismatch

## Failure

The nominal tt run, trimmed at 27 C, read +1.73 C at 125 C and -0.38 C at -40 C.

## Cause

The amplifier contributes little. Its systematic offset is -0.1 mV at every temperature, which is
worth -0.2 C at 125 C. The branch currents match to 2 ppm, and the ratio of R2 to R1 and the buffer
gain each move by about 200 ppm over temperature, worth 0.1 C each. The rest comes from the PNP pair.
Q1 carries eight times the current density of a Q2 unit, and the model's high-injection knee (IKF,
which falls with temperature) and its low-current base recombination (ISE with NE of 1.64) add
0.53 mV to delta VBE at -40 C, 0.76 mV at 27 C and 1.29 mV at 125 C. The trim removes the part that
is proportional to absolute temperature and leaves 1.6 C at 125 C. With an ideal 4 uA emitter
current the residue is 1.0 C at 125 C, and 0.5 C at 1 uA.

## Fix

R1 is now one strip of the unit's width, 116.5 um long, which has the resistance of the three units
it replaces but no inner heads. Its temperature coefficient exceeds that of R2 by about 11 ppm/K, so
the PTAT current falls slightly at high temperature. That takes 0.4 C off the error at 125 C and
0.15 C off -40 C. The remainder would need a lower branch current, with R1 and R2 scaled up
together.
