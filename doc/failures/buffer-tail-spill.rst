Buffer input stage over 1.95 V after a ramp in power-down
=========================================================

Failure
-------
On wake-up after VDDH was ramped in power-down, ``xinpcas`` and ``xtieinp`` reached 2.27 V at
ff, 125 C.

Cause
-----
The tail capacitor went to vddh, so the untied tail followed the ramp to near vddh. When the
tail cascode opened, that charge lifted the pair and its drains.

Fix
---
The tail capacitor now goes to vpbias.
