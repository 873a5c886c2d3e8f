Power-down latches in the wrong state in DC operating points
============================================================

Failure
-------
With a reworked converter, the trim sweep returned 0.28 V or NaN at some temperatures, and at
ss, -40 C the powered-down operating point of the stress bench held the tie latch in the
running state.

Cause
-----
Several operating points of the trim sweep converge only through ngspice's transient
fallback. With a weaker static pull (transfer gates half way up, transfer bodies at vpbias,
pull inputs at L = 4, or a floor raised by a third sink diode), the pulled side of a latch
cannot pass the current of the opposite latch device in DC. The solver then finds a second
state with the PMOS-domain ties on and the taps collapsed, and which state it reaches changed
with details as small as the order of the netlist.

Fix
---
The converter is back at its first sizes, with only the slower clamp entry edge and the
bleed devices added. The trim sweep at tt gives 1.73 C with every temperature on the running
state. A converter whose latches have a single DC state, or an operating point that does not
depend on the transient fallback, is needed before the stress fixes can return.

Output level in the powered-down operating point
------------------------------------------------
The converter now reaches the powered-down state in the stress bench's operating point at every
corner, but at ss_n40C_3v0 and 3.6 V vout ends at 2.26 V there (2.28 V at ff_125C_3v6 and at
tt_27C_3v3, both run at -40 C), while the transient holds it at about 1.3 V, one threshold below
vpbias. In power-down vout is held only by the buffer's NMOS follower from vddh, which can source
current and not sink it, and at -40 C the devices on vout carry less current than ngspice's gmin
of 1e-12 S passes across each junction. The operating point is then set by gmin across the
junctions of the hold device, whose drain sits at 2.9 V. With gmin at 1e-15 S the same operating point gives vout at 1.28 V. A device in the buffer
that sinks vout towards vpbias in power-down, such as a PMOS follower with its gate one threshold
below vpbias behind a protection device and a switch on pdn, would give the node a level of its own
in DC. The converter and the divider have no port on vout.

Two resistive paths for vout were tried in the buffer and removed. 1 MOhm from vout to vpbias
gave vout a level of its own, but the output's 10 pF then pulled vpbias 124 mV off its ratio when
vddl was lost and VDDH ramped, and the worst stress at ss_n40C_3v0 rose from 2.003 V to 2.057 V
(stress bench, 3.6 V). 1 MOhm from vout to vss instead raised the powered-down VDDH current at
tt_27C_3v3 from 2.92 to 3.96 uA (power bench), which leaves no margin for the 5 uA row at
ff_125C_3v6, and the worst stress at ss_n40C_3v0 to 2.012 V. Both runs had the core extracted and
the other blocks as schematics. The operating point is left as it is, and vout powered down is
treated as a node held by leakage, as the datasheet says.
