# Attempts at the row tap_deviation

The row asks that vnbias and vpbias stay within 60 mV of 0.50 VDDH and vpcas within 60 mV of
0.33 VDDH at every point of the stress bench at 3.6 V, through the first ramp, power-down, wake-up,
the ramps with pd high, the removal of VDDH and the loss of vddl. Each attempt below was run with
`signoff` on the stress bench at 3.6 V, with bantos_core_amp and bantos_ptat extracted and the other
blocks as schematics.

## Attempt 1: class-AB followers at rest current

vnbias and vpbias are each driven by a class-AB pair of source followers and vpcas by an NMOS
follower fed from vnbias, their gates set by small legs referred to a purely resistive string. The
followers rest at about 0.1 uA a unit. The largest tap deviation was 90 mV at
tt_27C_3v3 and up to 114 mV at ss_n40C_3v0. The deepest dips came within 50 ns of each wake-up,
when the converter's tie delay charged its 0.5 pF from vnbias in about 25 ns and vnbias fell by
80 mV.

## Attempt 2: follower boost and slower tie edges

The power-down converter drives a boost line that raises the divider's reference, and with it every
leg and follower, about threefold while running. The boost comes on as soon as pwrdn falls, ahead of
the tie release, and goes off about 1 us after the ties on entry. The tie delay charges through a
long device, pdn_b rises through a long device, and the bias mirror's hold capacitor hangs on vddh
instead of vpbias. The largest tap deviation was 75 mV at tt_27C_3v3, 80 mV at ss_n40C_3v0 and
73 mV at ff_125C_3v6, with the followers peaking at 5.3, 4.2 and 6.6 uA.

Three further changes were tried and removed. Bleed resistors of 300 kOhm from each tap to its
string node cleared the charge left on vnbias after VDDH is removed at tt_27C_3v3, but with a longer
clamp delay the deviation at ff_125C_3v6 rose to 81 mV. At 1 MOhm alone the bleeds gave 75 mV at
ff_125C_3v6 and 78 mV at ss_n40C_3v0. A clamp delay half as long again gave 76 mV at ff_125C_3v6.
With the later changes to the other blocks, the sign-off run before attempt 3 read 71.8 mV at
tt_27C_3v3, 76.6 mV at ss_n40C_3v0 and 71.7 mV at ff_125C_3v6.

## Attempt 3: tap capacitors three times larger

Below about 2 V of VDDH the followers' reference does not conduct, so the taps follow a supply ramp
only by the split of their capacitance between vddh and vss. The output capacitors split 10 pF and
10 pF, but the gates and junctions that hang on each tap do not split in the tap ratio. On the ramp
down from 1.8 V to 0 V at ss_n40C_3v0, vnbias fell by 0.872 V instead of 0.900 V, and the 60 mV it
keeps while VDDH is off is this ratio error plus what the followers left on the ramp above. Each
edge of the converter and the buffer that the followers cannot carry at once is taken by the same
20 pF.

The output capacitors of vnbias and vpbias are now 30 pF to each rail, and those of vpcas 15 pF to
vddh and 30 pF to vss, so that the loads make up a smaller part of each node. With the taps
stiffer, three fast edges of the converter, which the sagging taps had hidden, reached 1.95 V at
tt_27C_3v3. pdn now rises in about 20 ns and pdn_b falls in about 30 ns through long devices, and
clampk rises through a smaller device (failure notes "Taps off their ratio while the followers
cannot conduct" and "Fast converter edges against stiff taps").

The largest deviation in each phase, in mV, before and after this attempt (stress bench, 3.6 V):

| Phase | tt_27C_3v3 | ss_n40C_3v0 | ff_125C_3v6 |
|---|---|---|---|
| First ramp, vnbias low | 70 to 34 | 66 to 35 | 61 to 29 |
| Power-down entry, vnbias low | 57 to 27 | 47 to 22 | 72 to 33 |
| Wake-up, vpbias | 57 to 31 | 58 to 37 | 51 to 27 |
| VDDH removed, vnbias high | 72 to 33 | 77 to 32 | 65 to 35 |

| Figure (stress bench, 3.6 V) | tt_27C_3v3 | ss_n40C_3v0 | ff_125C_3v6 |
|---|---|---|---|
| tap_dev_mv | 33.8 | 37.3 | 34.9 |
| tap_dev_run_mv | 33.8 | 35.2 | 31.6 |
| tap_dev_wake_mv | 30.5 | 37.0 | 33.0 |
| tap_dev_ramp_pd_mv | 31.0 | 37.3 | 33.0 |
| tap_dev_vddl_absent_mv | 33.0 | 36.8 | 34.9 |
| follower_peak_ua | 3.2 | 2.6 | 4.3 |
| worst_v | 1.934 | 2.003 | 1.988 |

The row is met at every corner. The worst terminal voltage fell at tt_27C_3v3 (from 1.951 V) and
ss_n40C_3v0 (from 2.017 V) and rose at ff_125C_3v6 (from 1.972 V), where the buffer's xdowncas
reaches 1.988 V drain to source while vout overshoots to about 3.07 V on the first ramp.

The other benches were run at the three corners with the same netlists. The running current at
tt_27C_3v3 stays at 90.2 uA, the powered-down current at ff_125C_3v6 reads 3.78 uA (from 3.77 uA),
wake-up takes at most 14.8 us and start-up at most 13.9 us, and the trim error stays at 1.44, 1.61
and 1.89 C. The core loop's phase margin falls from 60.16 to 60.01 degrees at ss_n40C_3v0, which a
run with only the vpcas capacitors at their former size (60.04 degrees) and one with only the
converter at its former sizes (60.02 degrees) place on the larger vnbias and vpbias capacitors.
The landing at tt_27C_3v3 reads 0.918 mV (from 0.899 mV), and the line figure at ff_125C_3v6 and
125 C 1.00 mV (from 0.99 mV). The stress bench's running operating point at ff_125C_3v6 and -40 C
now converges only through ngspice's transient fallback and reaches the same state.

## What limits the figure

Three cases remain at about half their former size. On the first ramp vnbias lags by 29 to 35 mV
between 2.3 and 3.1 V of VDDH, where the reference and the boost have only begun to conduct while
the sensor starts. At ss_n40C_3v0 vpbias rises by 37 mV about 4 us after each wake-up, while vout
swings down by 0.7 V as the core restarts. After VDDH is removed vnbias keeps 22 to 35 mV, the
remaining ratio error of the node. Each of these falls further only with more capacitance, because
the followers' current in power-down is held by the 5 uA budget and the reference cannot conduct
below about 2 V of VDDH. The added capacitors take about 35 000 um2.
