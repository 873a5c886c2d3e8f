Buffer reference nodes in power-down
====================================

Failure
-------
In the powered-down operating point at ff, 125 C, ``xref`` saw 3.37 V from drain to body. In
the transient, ``xrefcas`` saw up to 2.06 V on wake-up.

Cause
-----
With the reference switch open, leakage through the cascode lifted ``refcas`` to near vddh.
On wake-up ``refcas`` fell at once while ``refhigh`` still sat a threshold below vddh. Tying
``refcas`` alone then let the switch edge take ``refpd`` 0.3 V under vss.

Fix
---
``refcas`` and ``refpd`` are tied to vnbias in power-down, and half of the ``refcas``
capacitor now goes to ``refhigh``, so the two fall together. A narrower reference switch
also removed the undershoot but lowered the buffer current, so it was not kept.
