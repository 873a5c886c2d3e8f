Model records
=============

These records come from the Verilog-A model (model/bantos.va), not from transistors. Each corner
uses the parameters that the model bench fitted at that corner in the sign-off run named below,
read from its model_parameters.json files. The model agrees with the transistors within the
figure that the model row of the sign-off reports, at 27 C over VDDH and code. Away from 27 C it
follows the PTAT law that the bench fitted through three temperatures (-40, 27 and 125 C at code
64), so the records show the model's curvature and not any further detail of the transistors.

Fitted parameters
-----------------

The parameters that the model bench fitted at each corner, in the units of the datasheet. The
bench runs every corner at 27 C and takes its own supplies, so a corner here stands for its device
and resistor models only. The defaults in the model are those of tt_27C_3v3.

.. parameters record

==================  ==========  ==========  ===========  ===========
Parameter           Unit        tt_27C_3v3  ss_n40C_3v0  ff_125C_3v6
==================  ==========  ==========  ===========  ===========
``ptat_gain``       mV/K        6.1556      6.1459       6.1677
``ptat_offset``     mV          -20.281     -17.691      -23.215
``ptat_curvature``  uV/K^2      0.34375     0.32106      0.38676
``trim_step``       % per code  0.12449     0.1245       0.12448
``line_sens``       mV/V        1.5033      1.5183       1.41
``rout``            Ohm         21          19.5         19
``rout_pd``         MOhm        241         247.8        233.12
``rest_ratio``      of VDDH     0.49355     0.4905       0.49627
``idd_run``         uA          90.186      83.319       101.42
``idd_run_slope``   uA/V        10.152      9.3793       11.362
``idd_pd``          uA          2.8362      2.5329       3.2694
``tau_wake``        us          1.5278      1.804        1.2566
==================  ==========  ==========  ===========  ===========

Made by ``make model-parameters RUN=/work/run1/build/signoff/bantos``.

.. end of parameters record

Transfer at every code
----------------------

The model is swept from -40 to 125 C in 1 C steps at VDDH 3.3 V for each of the 128 codes. The
table gives the ends of the trim range and the midscale code. The plot model_transfer.png shows
every code at the typical corner.

.. transfer record

===========  ====  ========  ========  ========  ===========
Corner       Code  -40 C     27 C      125 C     Mean slope
===========  ====  ========  ========  ========  ===========
tt_27C_3v3   0     1.3036 V  1.6817 V  2.2400 V  5.6750 mV/K
tt_27C_3v3   64    1.4164 V  1.8273 V  2.4339 V  6.1663 mV/K
tt_27C_3v3   127   1.5275 V  1.9706 V  2.6248 V  6.6499 mV/K
ss_n40C_3v0  0     1.3038 V  1.6814 V  2.2386 V  5.6654 mV/K
ss_n40C_3v0  64    1.4167 V  1.8270 V  2.4324 V  6.1559 mV/K
ss_n40C_3v0  127   1.5278 V  1.9703 V  2.6232 V  6.6387 mV/K
ff_125C_3v6  0     1.3037 V  1.6824 V  2.2421 V  5.6873 mV/K
ff_125C_3v6  64    1.4165 V  1.8280 V  2.4362 V  6.1797 mV/K
ff_125C_3v6  127   1.5276 V  1.9714 V  2.6272 V  6.6643 mV/K
===========  ====  ========  ========  ========  ===========

Made by ``make model-transfer RUN=/work/run1/build/signoff/bantos``.

.. end of transfer record

Error after trim
----------------

Each corner is trimmed at 27 C by the production procedure (one reading at code 64, then
``python3 -m bantos.trim``), and the error against 6.0 mV/K times absolute temperature is taken
over the whole range. The plot model_error.png shows the error against temperature.

.. error record

===========  =========  ======================  =====
Corner       Trim code  Worst error after trim  At
===========  =========  ======================  =====
tt_27C_3v3   52         1.435 C                 125 C
ss_n40C_3v0  53         1.698 C                 125 C
ff_125C_3v6  52         1.812 C                 125 C
===========  =========  ======================  =====

Made by ``make model-error RUN=/work/run1/build/signoff/bantos``.

.. end of error record
