Tap followers too weak for the edge charge
==========================================

Failure
-------
With the class-AB tap followers resting at about 0.1 uA a unit, the largest tap deviation through
the stress bench at 3.6 V was 90 mV at tt_27C_3v3 and up to 114 mV at ss_n40C_3v0, against
60 mV. The deepest dips came within 50 ns of each wake-up, when vnbias fell by 80 mV.

Cause
-----
The tie delay of the power-down converter charged its 0.5 pF from vnbias through a strong device
as soon as pwrdn fell, and pdn_b rose in about 25 ns. Both edges took their charge faster than
any follower current that fits the powered-down budget, so the output capacitors carried it.

Fix
---
The converter drives a boost line that raises the divider's reference about threefold while
running, and with it every leg and follower. The boost comes on through a fast discharge of its
own delay node as soon as pwrdn falls, ahead of the tie release, and goes off about 1 us after the
tie inverter has flipped on entry. The boost branch is a switch working as a follower into a
short resistor above the NMOS diode. A first version opened a long resistor at its bottom, and its
spread capacitance then pushed charge into the NMOS end of the reference only, which pulled the
string's half tap down by 44 mV at each wake-up. The branch cascode is clamped by a diode one
threshold above vpcas, because at 125 C it leaks more than the released switch and lifted the
switch's drain to 2.0 V.

The tie delay uses four times the resistance and a quarter of the capacitance, its charging
device is long, and pdn_b rises through a long device, so that the followers can carry the
wake-up edge. The bias mirror's hold capacitor goes to vddh instead of vpbias, because it put
about 1 pC into vpbias at every bias start.

The largest tap deviation is now 75 mV at tt_27C_3v3, 80 mV at ss_n40C_3v0 and 73 mV at
ff_125C_3v6 (stress bench, 3.6 V), with the followers peaking at 5.3, 4.2 and 6.6 uA. VDDH
current reads 88, 69 and 117 uA running and 2.9, 2.2 and 3.8 uA powered down (power bench).
Three cases remain above 60 mV. On the first ramp vnbias lags by about 70 mV near 2.7 V, where the
reference and the boost hardly conduct while pdn_b rises. After VDDH is removed vnbias keeps
70 to 80 mV, because nothing below the followers' thresholds discharges it. At ff_125C_3v6 the
tie edge on entry takes about 1 pC from vnbias in 50 ns, mostly to lift the buffer's cascode gate.

Three further changes were tried and removed. Bleed resistors of 300 kOhm from each tap to its
string node cleared the residue after VDDH is removed at tt_27C_3v3, but together with a longer
clamp delay the deviation at ff_125C_3v6 rose to 81 mV, and at 1 MOhm alone the bleeds read 75 mV
at ff_125C_3v6 and 78 mV at ss_n40C_3v0. A slower pull-up of the buffer's cascode gate let the
input pair drain vpbias by 122 mV at the tie edge. A clamp delay half as long again kept the
buffer's drain ties under 1.95 V when vddl returns at ss_n40C_3v0, but raised the deviation at
ff_125C_3v6 to 76 mV.

The cases above 60 mV were later traced to the tap capacitors' split between the rails while the
followers cannot conduct, and the row is met since the capacitors were made three times larger
(failure note "Taps off their ratio while the followers cannot conduct").
