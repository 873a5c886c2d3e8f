Cold operating points reached only through the transient fallback
=================================================================

Failure
-------
At -40 C the stability bench's four AC operating points at ss_n40C_3v0 and at tt_27C_3v3, and the
running operating point of the stress bench at tt_27C_3v3 and 3.6 V, failed Newton's method, gmin
stepping and source stepping, and converged only through ngspice's transient fallback
(fallback_ops 4, 4 and 1). At 27 and 125 C, and at ff_125C_3v6 at -40 C, the same operating points
converged by gmin stepping.

Cause
-----
The running state itself is a regular solution. An operating point at ss, -40 C started from the
fallback's node voltages converged by Newton's method alone. The homotopies failed on the way
there. In the whole sensor at ss, -40 C the dynamic gmin stepping reached 1 pS but failed when the
shunts were removed, and the device gmin stepping folded at 4.2 nS. Runs that stopped after 1 ns of
fallback showed the state where source stepping gave up, with the current reference only partly on
(vbn near 0.39 V instead of 0.71 V). With the divider and the level shifter replaced by ideal
sources the operating point still failed. With vbp and vbn also taken from bench sources at their
running levels it converged by gmin stepping, and the bias cell alone converged as well.

The start-up sense source xsupply, W/L 0.5/20, has its gate at vpbias, so its gate drive is half of
VDDH, and at -40 C the long channel passes little current. At ss, 3.0 V it carried 0.25 uA while
running (0.39 V across the sense string instead of the 0.7 V it was sized for). With ideal taps
and power-down lines and a shunt of 0.1 uS on every node, as in the solver's homotopies, this
source could no longer hold its drain (supsw 0.38 V instead of 2.57 V). The reference then stayed
off while the rest of the sensor moved, and the continuation folded before the start-up took
over. A DC operating point therefore depended on a start-up that was only just strong enough at
the cold corner.

Fix
---
xsupply is now W/L 0.5/10, which passes 0.48 uA at ss, -40 C, 3.0 V, and the kick device xsukick
is narrowed from W = 2 to W = 0.5. The stronger source alone (W/L 1/8) made every operating point
converge, but it lifted sense faster at wake-up and the worst device of the stress bench at ss,
3.6 V rose from 2.017 V to 2.35 V. With the narrower kick the worst device at ss, 3.6 V falls to
2.005 V. At tt the case with vddl lost rises from 1.938 V to 1.948 V, and at ff every stress figure
moves by less than 3 mV.

With the fix every run of the stability, stress, power, supply and trim benches at the three
corners, and at -40 and 125 C where the bench has those rows, prints fallback_ops 0 (runs of
`signoff sim signoff/bantos.toml BENCH --corner NAME --samples 0`, extracted core, other blocks
schematic). The cost is 0.43 uA of running current at tt (90.62 uA)
and about 1 us of start-up and wake-up time at ss (15.07 us and 15.73 us). The core loop's phase
margin at tt, -40 C reads 59.99 deg instead of 60.61 deg. That figure moves by about 0.5 deg with
the operating point's route alone, because several nodes at -40 C are held only by leakage (the
PTAT start-up diodes su0 to su3, the PTAT ties tie1 to tie3, and the diode stacks that set the bias
cascode level, the tie latch gate of bantos_pd_shift and the buffer's hold gate). An operating
point with a 1 pS shunt on every node moved each of them by 60 mV to 0.6 V.
