Rising error at 125 C without mismatch
======================================

Failure
-------
The nominal tt run, trimmed at 27 C, read +1.73 C at 125 C and -0.38 C at -40 C.

Cause
-----
The amplifier contributes little. Its systematic offset is -0.1 mV at every temperature, which is
worth -0.2 C at 125 C. The branch currents match to 2 ppm, and the ratio of R2 to R1 and the buffer
gain each move by about 200 ppm over temperature, worth 0.1 C each. The rest comes from the PNP pair.
Q1 carries eight times the current density of a Q2 unit, and the model's high-injection knee (IKF,
which falls with temperature) and its low-current base recombination (ISE with NE of 1.64) add
0.53 mV to delta VBE at -40 C, 0.76 mV at 27 C and 1.29 mV at 125 C. The trim removes the part that
is proportional to absolute temperature and leaves 1.6 C at 125 C. With an ideal 4 uA emitter
current the residue is 1.0 C at 125 C, and 0.5 C at 1 uA.

Fix
---
Open. R1 made as one strip of the unit's width, 116.5 um long, with the resistance of its three
units but no inner heads, has a temperature coefficient about 11 ppm/K above that of R2 and took
0.4 C off the error at 125 C. It was not kept, because it makes the branch current depend on the
head resistance, which the kit gives no temperature coefficient and which follows its own process
spread, while every ratio in the core is meant to rest on one unit cell. The remainder needs a
lower current density in Q1, with R1 and R2 scaled up together.
