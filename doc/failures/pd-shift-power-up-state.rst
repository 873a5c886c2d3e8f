Converter latch powers up with the ties on
==========================================

Failure
-------
Without kick capacitors, the tie latch of the power-down converter left pdp well above vpbias
during the VDDH ramp until about 2.6 V. The bias start-up was held off until VDDH reached about
3.1 V, and its kick then took xbias.xncasl to 2.11 V drain to source at ss_n40C_3v0 (stress bench,
3.6 V).

Cause
-----
At low VDDH the floor devices cannot conduct, so nothing chooses the latch state, and the latch
settles into the powered-down state as often as the running one.

Fix
---
A 32 fF capacitor from vddh to the running-side latch node lifts it with the supply, so that the
latch powers up with the ties released. The clamp latch needs none. The bias now starts near
2.9 V at ss_n40C_3v0, and xncasl reads 2.05 V there.
