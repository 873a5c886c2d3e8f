Crossings
=========

The locked corners hold process, supply, temperature and resistors together (slow with 3.0 V,
-40 C and high resistors, fast with 3.6 V, 125 C and low resistors). The sensor was also run at
the other crossings that the specification's ranges allow, with every bench of the sign-off
configuration. The corners are defined in ``crossings/bantos.toml``, which includes
``signoff/bantos.toml``, so CI does not run them. The figures below come from one run of

.. code-block:: sh

   make crossings

on the design of the sign-off run that the README's results table comes from, with the drawn core
from its extracted layout and the other blocks as schematics. Each bench's log is in
``build/crossings/``. The trim bench sweeps temperature and the supply bench sweeps VDDH itself at
every corner, and the stress bench runs at 3.6 V. An asterisk marks a figure over its row's limit.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row (limit)
     - ss_n40C_3v0
     - ff_125C_3v0
     - ff_n40C_3v6
     - ss_125C_3v0
     - ff, high R, -40 C, 3.6 V
     - ss, low R, 125 C, 3.0 V
   * - startup (20 us)
     - 14.90
     - 4.10
     - 6.20
     - 7.37
     - 10.22
     - 4.30
   * - wake (20 us)
     - 15.52
     - 6.83
     - 8.29
     - 10.35
     - 12.34
     - 7.00
   * - idd (120 uA, judged at tt only)
     - 70.8
     - 113.8
     - 92.9
     - 92.6
     - 66.7
     - 129.8 *
   * - idd_pd (5 uA)
     - 2.24
     - 2.91
     - 3.68
     - 2.26
     - 2.79
     - 2.97
   * - line at 27 C (3 mV)
     - 0.88
     - 0.88
     - 0.87
     - 0.88
     - 0.93
     - 0.88
   * - line at -40 and 125 C (3 mV)
     - 1.00
     - 1.03
     - 1.03
     - 1.00
     - 1.07
     - 1.05
   * - core_pm, also at -40 and 125 C (55 deg)
     - 59.9
     - 61.6
     - 60.5
     - 59.9
     - 60.9
     - 59.8
   * - buffer_pm, also at -40 and 125 C (55 deg)
     - 80.4
     - 71.3
     - 72.2
     - 80.4
     - 80.4
     - 71.8
   * - core loop gain at -40 and 125 C (60 dB)
     - 73.8
     - 73.3
     - 97.2
     - 73.8
     - 96.5
     - 71.8
   * - trim_error (3.5 C)
     - 1.60
     - 1.77
     - 1.89
     - 1.60
     - 1.61
     - 1.97
   * - landing (1.5 mV)
     - 0.60
     - 0.48
     - 0.24
     - 0.60
     - 1.10
     - 0.06
   * - stress, 3.6 V (1.95 V)
     - 2.003 *
     - 1.912
     - 2.015 *
     - 1.943
     - 1.990 *
     - 1.954 *
   * - stress_dc, also at -40 and 125 C (1.95 V)
     - 1.81
     - 1.81
     - 1.89
     - 1.81
     - 1.89
     - 1.81
   * - tap_deviation (60 mV)
     - 35.9
     - 34.9
     - 34.4
     - 35.0
     - 31.8
     - 45.1

Every row that is met at the locked corners is also met at the crossings. Fast transistors with
high resistors at -40 C and 3.6 V, where the first cut took 23 us to start and never woke, start
in 10.2 us and wake in 12.3 us. The stability bench at slow transistors with low resistors, 125 C
and 3.0 V reached its four AC operating points only through ngspice's transient fallback
(fallback_ops 4), the only fallback of the crossings; every other bench and corner printed 0.

The running current at slow transistors with low resistors, 125 C and 3.0 V reads 129.8 uA. The
specification states the running current at the typical corner and 27 C only, where it is
90.6 uA, so this is recorded and not listed as open. The stress rows miss at the crossings as they
do at the locked corners, worst 2.015 V (fast, -40 C, 3.6 V), and stand in ``signoff/pending``.
The tap deviation is met at every crossing, 45.1 mV at worst (slow, low resistors, 125 C).
