BANTOS die-temperature sensor datasheet
=======================================

BANTOS is a trimmed die-temperature sensor hard macro in SKY130 for your chip's ADC. Its output is
6.0 mV/K times absolute temperature, vout = 6.0 mV/K × (T + 273.15 K), which is 1.40 V at -40 C,
1.801 V at 27 C and 2.39 V at 125 C. One trim point at a known temperature sets the gain with a
7-bit code, and the error after that trim is given in the electrical characteristics below.

The macro runs from VDDH (3.0 to 3.6 V), which carries all of its running current. A 1.8 V rail,
vddl, supplies only the input levels of pd and the trim pins. Every device is a thin-oxide
nfet_01v8 or pfet_01v8, so each device that could see more than 1.95 V across two terminals is
placed under a protection device. The protection gates are biased from taps of a resistive divider
on VDDH (0.50, 0.33 and 0.17 VDDH), buffered by followers that stay on in power-down.

The figures in this datasheet come from the sign-off run of ``signoff/bantos.toml`` on the
current circuit, the run behind the Results section of BANTOS die-temperature sensor, unless a
caption says otherwise. In that run bantos_core_amp and bantos_ptat are simulated from their extracted
layouts (capacitance only) and the other blocks as schematics.

Pins
----

The subcircuit is ``bantos vddh vddl vss pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout`` in
``cells/bantos.spice``.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - vddh
     - supply
     - 3.0 to 3.6 V
     - Main supply. It carries the running current and biases the protection taps.
   * - vddl
     - supply
     - 1.71 to 1.89 V
     - Logic rail of the pd and trim inputs. The sensor powers down while vddl is absent.
   * - vss
     - ground
     - 0 V
     - Ground, substrate, PNP collectors and bases.
   * - pd
     - input
     - vddl
     - Power-down, active high.
   * - trim6 .. trim0
     - input
     - vddl
     - Gain trim code, trim6 is the MSB. Code 64 is midscale.
   * - vout
     - output
     - VDDH
     - 6.0 mV/K × (T + 273.15 K) for an ADC input. Not valid in power-down.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDDH
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vddl
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Die temperature
     - -40
     - 27
     - 125
     - C
   * - VDDH rise time from 0 V
     -
     - 10
     -
     - us
   * - Load on vout (resistance, then capacitance to vss)
     -
     - 2 kOhm, 10 pF
     -
     -

The sign-off corners are tt_27C_3v3 (typical), ss_n40C_3v0 (slow devices, high resistors and
capacitors, -40 C, 3.0 V) and ff_125C_3v6 (fast, low, 125 C, 3.6 V), with vddl at 1.8, 1.71 and
1.89 V. The testbenches drive pd and the trim pins through 1 kOhm with 1 ns edges and load vout
with 2 kOhm into 10 pF. Only that load was simulated.

Electrical characteristics
--------------------------

The table is written by ``make datasheet`` from the sign-off runs of ``signoff/bantos.toml`` and
``signoff/bantos_core.toml``. Each row is a row of the sign-off, and its name in brackets is the
one that ``signoff/pending`` uses.

.. include:: datasheet_characteristics.rst

.. figure:: datasheet_vout.png

   Trimmed output against temperature, with the ideal line 6.0 mV/K × (T + 273.15 K). Trim bench,
   trimmed at 27 C, at tt_27C_3v3, ss_n40C_3v0 and ff_125C_3v6, extracted bantos_core_amp and
   bantos_ptat with the other blocks as schematics.

.. figure:: datasheet_error.png

   Error after the one-point trim against temperature, with the 3.5 C limit. Trim bench at the
   three corners and at their 30 mismatch samples each, extracted bantos_core_amp and bantos_ptat
   with the other blocks as schematics.

Trim procedure
--------------

The gain is set once at production test. You must follow these steps:

1. Power the sensor up with trim code 64 at a known die temperature, and let it settle.
2. Read vout as a DC level, averaged over many ADC samples.
3. Run ``python3 -m bantos.trim --vout VOUT --temp TEMP`` with the reading in volts and the
   temperature in C.
4. Program the printed code on trim6 .. trim0 and keep it static while the sensor runs.

The trim law is linear, vout(code) = vout(64) × (1 + (code − 64) × s), with the step s = 0.0012446
set by the trim chain. The command computes code = 64 + round((ideal / vout − 1) / s), where ideal
is 6.0 mV/K × (TEMP + 273.15 K), and prints the code alone on one line with exit status 0. A
missing ``--vout`` or ``--temp`` is refused by the argument parser with its usage message and
status 2. The command also refuses a reading that is not a number, a temperature outside -60 to
160 C, a reading more than 10 % from the ideal line (the core has not started) and a result
outside 0 to 127. In each of these cases it prints a line beginning with ``Error: trim:`` on
standard error, prints no code and exits with status 2.

For example, the trim bench at tt_27C_3v3 in the sign-off run read 1.827453 V at code 64 and 27 C.
The command gives code 52 for that reading, and the trimmed output read 1.800179 V.

Power-down and wake-up
----------------------

The sensor powers down while pd is high or vddl is absent. The divider taps and their followers
stay on in power-down, so that the protection devices stay biased, and VDDH still draws the
powered-down current given in the table (row ``idd_pd``). The running current is row ``idd``.

In power-down vout is not a temperature reading. The buffer's output stage is off, and only a
follower from vpbias keeps vout from falling more than about one threshold below vpbias, so vout
is held by that one-way pull-up and by leakage. It sits near 1.0 to 1.6 V after tens of
microseconds (table below) and drifts towards its DC level at 27 C, about 0.49 VDDH (``rest_ratio``
in Model records), over a long power-down. Its level after a long power-down depends on
temperature and can approach VDDH, so your ADC input must withstand VDDH. A load that draws 1 nA
from vout moves it by about 0.24 V (model bench, powered-down operating point at tt_27C_3v3), so
nothing on your side may rely on its level while pd is high.

After pd falls, vout first dips and then settles, as the figure shows. You must discard ADC
readings until the wake-up time of row ``wake`` has passed, and the same holds for the start-up
time of row ``startup`` after VDDH ramps up.

.. include:: datasheet_wake.rst

.. figure:: datasheet_wake.png

   Wake-up after 30 us of power-down, pd released at 70 us, trim code 64, at tt_27C_3v3,
   ss_n40C_3v0 and ff_125C_3v6. Power bench of the sign-off run, extracted bantos_core_amp and
   bantos_ptat with the other blocks as schematics.

Thin-oxide stress
-----------------

The stress bench runs at VDDH = 3.6 V at each corner's process and temperature and follows every
thin-oxide device on all six terminal pairs through four modes: power-down at 40 us and wake-up at
70 us (wake), VDDH off and ramped again with pd high (ramp_pd), vddl lost and VDDH ramped before
vddl returns (vddl_absent), and the DC operating points running and powered down (dc). A second
transient starts from a sensor that has never been powered, ramps VDDH with pd high and wakes it,
and counts with ramp_pd. A second bench loses vddl while the sensor runs at 3.0 and 3.3 V
(vddl_loss). Both benches bound ngspice's truncation error tightly (trtol 1) and take steps of at
most 10 ns and 5 ns, so that events of a few nanoseconds at the edges of pd and vddl are
resolved. The table gives the worst terminal voltage of each mode from the sign-off run, against
the 1.95 V limit, and marks each figure over it. The per-device table of each run is written to
``stress_devices.csv`` in its run folder.

The protection was simulated for a 10 us rise of VDDH only. A rise in 1 us exceeds 1.95 V.

.. include:: datasheet_stress.rst

.. figure:: datasheet_stress.png

   Worst thin-oxide terminal voltage by mode with the 1.95 V limit. Stress bench at 3.6 V and, for
   vddl_loss, the vddl-loss bench at 3.0 and 3.3 V, at tt_27C_3v3, ss_n40C_3v0 and ff_125C_3v6,
   extracted bantos_core_amp and bantos_ptat with the other blocks as schematics.

Verilog-A model
---------------

model/bantos.va is a behavioural model of the whole macro with the pins of the subcircuit, for
top-level simulation in ngspice. Compile it with OpenVAF and load it before the circuit is read:

.. code-block:: spice

   * openvaf model/bantos.va -o bantos.osdi
   .model bantos_typ bantos
   n1 vddh vddl vss pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout bantos_typ
   .control
   pre_osdi bantos.osdi
   .endc

Running, the model's output level is

   vout = (ptat_gain × T + ptat_offset + ptat_curvature × (T − tnom_k)²) × (1 + trim_step × (code − trim_mid)) + line_sens × (VDDH − vddh_nom)

with T the die temperature in kelvin (the simulator's temperature) and code the value on trim6 ..
trim0, each pin compared with vddl/2. vout reaches that level through two equal lags of
``tau_wake`` and the source resistance ``rout``. Powered down (pd high, vddl under ``vddl_on`` or
VDDH under ``vddh_on``), vout goes to ``rest_ratio`` × VDDH through ``rout_pd``. VDDH draws
``idd_run`` + ``idd_run_slope`` × (VDDH − ``vddh_nom``) running and ``idd_pd`` × VDDH /
``vddh_nom`` powered down, plus the output current. The model is continuous in time, since
OpenVAF does not support event functions.

The model bench of the sign-off run fits these parameters at each corner from transistor runs at
27 C. The PTAT law comes from the output at code 64 and 3.3 V at -40, 27 and 125 C, the trim step
from the trim chain alone at codes 0, 64 and 127, ``line_sens`` and the running current from 3.0
and 3.6 V, ``rout`` from 2 uA pushed into vout, the rest level, ``rout_pd`` and ``idd_pd`` from DC
operating points powered down, and ``tau_wake`` from the wake-up time after 30 us of power-down.
The bench then compares the model with the transistors at 27 C over VDDH 3.0, 3.3 and 3.6 V and
codes 0, 32, 64, 96 and 127. The worst difference is row ``model`` in the table above. The
defaults in the model are the fit at tt_27C_3v3, and the fitted values of every corner, the
transfer at every code from -40 to 125 C and the error after trim predicted by the model are in
Model records. ``vddh_on`` (2.5 V) and ``vddl_on`` (0.9 V) are modelling choices and were not
fitted, because the sensor is specified only from 3.0 V and 1.71 V.

.. figure:: model_error.png

   Error after the one-point trim at 27 C predicted by the model with the parameters of each
   corner (model, not transistors).

The model does not cover mismatch, noise, the dip of vout during wake-up and start-up (see the
wake-up figure), the vddl current, or any curvature beyond the three-point fit. Powered down, the
transistor output is held only by leakage and a one-way follower, which a linear ``rout_pd``
describes only for currents of a nanoampere or less.

Layout
------

bantos_core_amp and bantos_ptat are drawn. The other blocks are schematics with estimated wire
loads. The pictures are drawn from the GDS by ``make png``.

.. figure:: bantos_core_amp.png

   bantos_core_amp, the PMOS-input folded-cascode amplifier of the PTAT core loop.

.. figure:: bantos_ptat.png

   bantos_ptat, the PNP array with Q1 at the centre of eight Q2 units, R1 and the three
   degenerated PMOS branches.

Limitations
-----------

The macro has no logic of its own. pd and the trim code are pins that your chip drives, so no
logic flow is run on it.

ngspice has no ageing models, so the worst thin-oxide terminal voltage in every mode stands in
for oxide stress. No lifetime figure is given. The output noise and the response to supply ripple
were not simulated, and only the 2 kOhm and 10 pF load was.

The following rows are not met in the sign-off run and are listed in ``signoff/pending``:

* The worst terminal voltage (rows ``stress``, ``stress_wake``, ``stress_ramp_pd`` and
  ``stress_vddl_absent``) exceeds 1.95 V at ss_n40C_3v0 in every transient mode, up to 2.003 V at
  start-up. It is met at tt_27C_3v3 and ff_125C_3v6 in every mode of the stress bench.
* The error after trim (row ``trim_error_mc``) exceeds 3.5 C in 7 of the 90 mismatch samples, up
  to 3.92 C at ff_125C_3v6 in sample 27, always at 125 C.

The stretch goals of 2 C after trim over the mismatch samples and of 10 us wake-up are not met
either (rows ``trim_error_mc_stretch`` and ``wake_stretch``). Two further items stay open in
``signoff/pending``. At two crossings outside the sign-off corners, slow transistors with low
resistors at 125 C and 3.0 V and fast transistors with low resistors at -40 C and 3.0 V, the
stability bench reaches its operating points only through ngspice's transient fallback (see
Crossings). The powered-down DC operating point at ss_n40C_3v0
and 3.6 V ends with vout at 2.26 V, a level set by the simulator's minimum conductance across the
junctions on vout, while the transient holds it near 1.3 V. This is the high-impedance
powered-down output described under Power-down and wake-up.
