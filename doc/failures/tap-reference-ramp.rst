Tap reference pushed off its ratio by the leg reference on a supply ramp
========================================================================

Failure
-------
With the tap followers in place, vnbias, vpbias and vpcas stood 140 to 200 mV above their ratios at
the end of the 10 us VDDH ramp at tt_27C_3v3 (stress bench, 3.6 V), and the string's own half and
third taps stood 87 mV high and took about 20 us to settle. The divider alone, ramped without
the rest of the sensor, showed the same 87 mV.

Cause
-----
The legs that set the follower gates draw their currents from one reference, a PMOS diode and an
NMOS diode at the two ends of a resistor of about 21 MOhm. On a ramp, the resistor's distributed
capacitance to the substrate takes part of the PMOS diode's current before it reaches the NMOS
diode. The upper leg then feeds the string more than the lower leg takes from it, about 0.2 uA
into 450 kOhm.

Fix
---
The upper half of the reference resistor sits in an n-well at vddh. Its capacitance then draws
from the PMOS diode about what the lower half draws from the NMOS diode, and the divider alone
stays within 30 mV of its ratios through the ramp. The follower gates are held by small capacitors
to the rails, so that on a ramp the two leg diodes pass equal currents into and out of the string.
