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
     - 14.07
     - 3.45
     - 5.76
     - 6.37
     - 10.20
     - 4.30
   * - wake (20 us)
     - 14.90
     - 6.49
     - 7.85
     - 9.95
     - 12.22
     - 6.64
   * - idd (120 uA, judged at tt only)
     - 70.6
     - 113.4
     - 92.2
     - 92.3
     - 66.1
     - 129.5 *
   * - idd_pd (5 uA)
     - 2.23
     - 2.90
     - 3.68
     - 2.25
     - 2.79
     - 2.96
   * - line at 27 C (3 mV)
     - 0.91
     - 0.85
     - 0.84
     - 0.91
     - 0.94
     - 0.83
   * - line at -40 and 125 C (3 mV)
     - 0.98
     - 1.00
     - 0.99
     - 0.98
     - 1.01
     - 1.05
   * - core_pm, also at -40 and 125 C (55 deg)
     - 60.2
     - 61.7
     - 60.6
     - 60.2
     - 61.0
     - 60.0
   * - buffer_pm, also at -40 and 125 C (55 deg)
     - 80.1
     - 71.0
     - 72.1
     - 80.1
     - 80.4
     - 71.4
   * - core loop gain at -40 and 125 C (60 dB)
     - 73.7
     - 73.3
     - 97.2
     - 73.7
     - 96.6
     - 71.8
   * - trim_error (3.5 C)
     - 1.61
     - 1.77
     - 1.89
     - 1.61
     - 1.60
     - 1.97
   * - landing (1.5 mV)
     - 0.60
     - 0.47
     - 0.21
     - 0.60
     - 1.12
     - 0.06
   * - stress, 3.6 V (1.95 V)
     - 2.017 *
     - 1.965 *
     - 2.008 *
     - 1.984 *
     - 2.060 *
     - 1.964 *
   * - stress_dc, also at -40 and 125 C (1.95 V)
     - 1.81
     - 1.81
     - 1.89
     - 1.81
     - 1.89
     - 1.81
   * - tap_deviation (60 mV)
     - 76.6 *
     - 79.6 *
     - 67.4 *
     - 78.6 *
     - 74.8 *
     - 96.0 *

Every row that is met at the locked corners is also met at the crossings. Fast transistors with
high resistors at -40 C and 3.6 V, where the first cut took 23 us to start and never woke, now
start in 10.2 us and wake in 12.2 us.

The running current at slow transistors with low resistors, 125 C and 3.0 V reads 129.5 uA. The
specification states the running current at the typical corner and 27 C only, where it is
90.2 uA, so this is recorded and not listed as open. The stress and tap deviation rows miss at the
crossings as they do at the locked corners, worst 2.060 V (fast, high resistors, -40 C) and
96.0 mV (slow, low resistors, 125 C), and stand in ``signoff/pending``.
