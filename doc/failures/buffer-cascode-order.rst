Buffer input pair empties vpbias at wake-up
===========================================

Failure
-------
At each wake-up vpbias fell by 140 to 170 mV at tt_27C_3v3 (stress bench, 3.6 V), about 0.2 us
after pdn_b rose. The buffer's pair tie carried about 4 pC from vpbias in that time.

Cause
-----
The pair cascodes open as soon as pdn_b rises, while the pair is still tied to vpbias until the
converter's PMOS-domain latch has flipped and pdp has fallen. With the load lines still clamped,
the conducting input pair then drains the tap through the tie into the clamps. The old drain ties
to vnbias also joined the two taps through the pair.

Fix
---
The pull-down of the cascode gate works through 2 MOhm, so that the cascodes open over about 1 us,
after the pair tie has released. A 0.3 pF capacitor holds the gate near vss through the clamp
edge, and a stronger pull-up still closes the cascodes before pdp ties the pair at the power-down
edge. The drain ties return to vpbias. The wake-up dip of vpbias fell to about 40 mV at
tt_27C_3v3.
