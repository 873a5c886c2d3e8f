# Larger mirror devices overstress the core amplifier on wake-up

## Failure

With 800 um2 sinks, or with two W=16 L=16 sources a side, the stress bench put Xprotr at 2.01 V,
Xcasr at 2.06 V and Xsrcl at 2.16 V. These peaks came at the wake from power-down, at the loss of
vddl and at its return.

## Cause

The mirror gate pl is charged by the left cascode branch alone, at well under 1 uA. With several pF
of sink gate, the mirror stays off for microseconds after wake-up, the tail lifts the folds, and vg
stays near vddh while pr falls, so Xprotr spans the gap. When the sinks turn off at the power-down
edge, their channel charge pushes the folds below vss, and Xcasr sees the tied pr above them. Long
sources that turn on as vbp falls draw their channel charge from xl, which only its hold capacitor
keeps up.

## Fix

The sinks stay at 400 um2 a side and the sources at one W=12 L=12 device a side. Xcxl grows to
24 by 24 um to absorb the sources' channel charge, and Xct1 to 17 by 17 um to keep the tail within
1.95 V when vddl returns. The highest core amplifier device is now Xtail at 1.948 V (1.949 V
before). A few others rose by up to 6 mV, all below 1.95 V, the most being Xmp3 at 1.932 V and the
tie Xtiexv at 1.877 V.
