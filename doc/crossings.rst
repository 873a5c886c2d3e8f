Crossings
=========

The locked corners hold process, supply, temperature and resistors together (slow with 3.0 V,
-40 C and high resistors, fast with 3.6 V, 125 C and low resistors). The sensor was also run at
the other crossings that the specification's ranges allow, with every bench of the sign-off
configuration but the model bench. The corners are defined in ``crossings/bantos.toml``, which includes
``signoff/bantos.toml``, so CI does not run them. The figures below come from one run of

.. code-block:: sh

   make crossings

on the design of the sign-off run that the README's results table comes from, with the drawn core
from its extracted layout and the other blocks as schematics. Each bench's log is in
``build/crossings/``. The trim bench sweeps temperature and the supply bench sweeps VDDH itself at
every corner, the stress bench runs at 3.6 V and the vddl-loss bench at 3.0 and 3.3 V. An
asterisk marks a figure over its row's limit.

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
     - 15.01
     - 4.13
     - 6.34
     - 7.46
     - 10.29
     - 4.38
   * - wake (20 us)
     - 15.38
     - 6.88
     - 8.35
     - 10.31
     - 12.31
     - 7.05
   * - idd (120 uA, judged at tt only)
     - 70.8
     - 113.8
     - 92.9
     - 92.6
     - 66.7
     - 129.8 *
   * - idd_pd (5 uA)
     - 2.24
     - 2.93
     - 3.68
     - 2.26
     - 2.79
     - 2.97
   * - line at 27 C (3 mV)
     - 0.57
     - 0.52
     - 0.52
     - 0.57
     - 0.66
     - 0.45
   * - line at -40 and 125 C (3 mV)
     - 0.65
     - 0.64
     - 0.63
     - 0.65
     - 0.79
     - 0.54
   * - core_pm, also at -40 and 125 C (55 deg)
     - 60.0
     - 61.7
     - 60.6
     - 60.0
     - 61.0
     - 59.8
   * - buffer_pm, also at -40 and 125 C (55 deg)
     - 80.4
     - 71.3
     - 72.2
     - 80.4
     - 80.4
     - 71.7
   * - core loop gain at -40 and 125 C (60 dB)
     - 73.8
     - 73.4
     - 97.2
     - 73.8
     - 96.5
     - 71.8
   * - trim_error (3.5 C)
     - 1.68
     - 1.85
     - 1.91
     - 1.68
     - 1.12
     - 2.07
   * - landing (1.5 mV)
     - 0.85
     - 0.18
     - 0.30
     - 0.85
     - 1.08
     - 0.28
   * - stress, 3.6 V (1.95 V)
     - 2.003 *
     - 1.912
     - 2.030 *
     - 1.899
     - 1.997 *
     - 1.917
   * - stress_vddl_loss, 3.0 and 3.3 V (1.95 V)
     - 1.777
     - 1.746
     - 1.890
     - 1.741
     - 1.890
     - 1.757
   * - stress_dc, also at -40 and 125 C (1.95 V)
     - 1.81
     - 1.81
     - 1.89
     - 1.81
     - 1.89
     - 1.81
   * - tap_deviation (60 mV)
     - 44.2
     - 46.0
     - 45.9
     - 46.6
     - 42.9
     - 50.9

Every row that is met at the locked corners is also met at the crossings. Fast transistors with
high resistors at -40 C and 3.6 V, where the first cut took 23 us to start and never woke, start
in 10.3 us and wake in 12.3 us.

The stability bench reached its AC operating points only through ngspice's transient fallback at
two crossings: at slow transistors with low resistors, 125 C and 3.0 V (fallback_ops 4), and at
fast transistors with low resistors, -40 C and 3.0 V (ff_125C_3v0 run at -40 C, fallback_ops 3).
Every other bench and corner printed 0. The second case is new with the current circuit. The
design before the trim drivers moved to vnbias converged there directly, and with the driver move
alone no operating point converged, even through the fallback (stability bench at that crossing,
extracted core, other blocks schematic).

The running current at slow transistors with low resistors, 125 C and 3.0 V reads 129.8 uA. The
specification states the running current at the typical corner and 27 C only, where it is
90.6 uA, so this is recorded and not listed as open. The stress rows miss at the crossings as they
do at the locked corners, worst 2.030 V (fast, -40 C, 3.6 V, a PTAT branch device at the wake after
the power-up in power-down), and stand in ``signoff/pending``. The tap deviation is met at every
crossing, 50.9 mV at worst (slow, low resistors, 125 C).
