Layout script shrinks every device after the first
==================================================

Failure
-------
The first run of the core amplifier's layout script drew the first transistor at its size and every
later one about a thousand times too small. Magic printed "Mcon width must be at least 0.17um" for
each of them, and the generator reported device boxes of about 0.06 um across.

Cause
-----
The script switches Magic to micron units after each device to read back the terminals. The kit's
generators take their sizes in the units that are set when they are called, and they expect
Magic's default units with a lambda snap, so a w of 24 was read in the wrong unit.

Fix
---
The script sets the default units and the lambda snap again before each generator call, and
switches to microns only to measure and to wire. Every device now has its drawn size, and the
extracted netlist carries the schematic's w and l.
