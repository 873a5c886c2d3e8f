# Bias overshoot at wake-up after the start-up rebuild

## Failure

Once the sense string took the whole start-up current, the bias snapped on harder at wake-up. At
ss_n40C_3v0 (stress at 3.6 V) the NMOS cascode of the mirror branch, xncasl, reached 1.99 V
drain-source at the wake at 171.3 us and 1.97 V during the ramp, and the core amplifier's right
protection device, xamp.xprotr, rose from 1.87 V to between 2.04 V and 2.20 V at tt and 2.18 V at
ff_125C_3v6 at the wake-ups.

## Cause

The kick now sees sense up to about 0.95 V instead of 0.72 V, so it pulls vbp about 0.25 V below its
running level before vbn rises and xsusense turns the kick off. The mirror current then overshoots,
left rises above what the cascode passes at vnbias minus vbn, and vbn overshoots to 0.8 V, which
drives the amplifier's folds down while vg is still near vddh.

## Fix

The kick device was halved (w 4 to 2) and xncasl doubled (w 6 to 12), which brings every bias device
at ss under 1.92 V apart from xpcaslow (bias-cascode-middle.md). The amplifier's xprotr is still
above 1.95 V at tt and ff. A softer kick, for example a sense current limited at its source, is the
next step. A longer source device (l = 40) is outside the model's range.
