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
``ptat_gain``       mV/K        6.1559      6.146        6.1687
``ptat_offset``     mV          -20.247     -17.658      -23.317
``ptat_curvature``  uV/K^2      0.34701     0.32101      0.39147
``trim_step``       % per code  0.12448     0.12448      0.12447
``line_sens``       mV/V        0.91333     0.94         0.86167
``rout``            Ohm         22.5        20.5         21
``rout_pd``         MOhm        241         247.8        233.04
``rest_ratio``      of VDDH     0.49355     0.4905       0.49624
``idd_run``         uA          90.618      83.706       101.9
``idd_run_slope``   uA/V        10.738      9.915        11.997
``idd_pd``          uA          2.8363      2.5329       3.2696
``tau_wake``        us          1.5398      1.8235       1.2678
==================  ==========  ==========  ===========  ===========

Made by ``make model-parameters RUN=build/signoff/bantos``.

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
tt_27C_3v3   0     1.3037 V  1.6819 V  2.2402 V  5.6754 mV/K
tt_27C_3v3   64    1.4166 V  1.8275 V  2.4341 V  6.1667 mV/K
tt_27C_3v3   127   1.5277 V  1.9708 V  2.6249 V  6.6503 mV/K
ss_n40C_3v0  0     1.3039 V  1.6815 V  2.2387 V  5.6655 mV/K
ss_n40C_3v0  64    1.4167 V  1.8271 V  2.4325 V  6.1560 mV/K
ss_n40C_3v0  127   1.5278 V  1.9703 V  2.6232 V  6.6387 mV/K
ff_125C_3v6  0     1.3038 V  1.6826 V  2.2424 V  5.6884 mV/K
ff_125C_3v6  64    1.4167 V  1.8282 V  2.4365 V  6.1808 mV/K
ff_125C_3v6  127   1.5278 V  1.9716 V  2.6276 V  6.6655 mV/K
===========  ====  ========  ========  ========  ===========

Made by ``make model-transfer RUN=build/signoff/bantos``.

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
tt_27C_3v3   52         1.468 C                 125 C
ss_n40C_3v0  52         1.203 C                 125 C
ff_125C_3v6  52         1.868 C                 125 C
===========  =========  ======================  =====

Made by ``make model-error RUN=build/signoff/bantos``.

.. end of error record
