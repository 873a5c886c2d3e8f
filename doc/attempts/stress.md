# Attempts at the row stress

The row asks that no thin-oxide device sees more than 1.95 V on any terminal pair through the stress
bench at 3.6 V. Each attempt below was run with `signoff` on the schematic netlists.

## Attempt 1: first-cut blocks

Circuit as first integrated (commit "Add the first-cut sensor cells, benches, trim and stress code,
and sign-off set-up", with the divider, power-down converter and bias first cuts). Stress bench at
tt_27C_3v3: worst 2.60 V, on the bias start-up chain (xsuncas, xsupply, xsucas) when the sensor wakes
after a ramp in power-down. The bias mirrors reached 2.17 V at 171 us, and many devices 2.16 V at
the power-down edge at 40.9 us.

## Attempt 2: sequenced power-down

The power-down converter sequences clamps before ties, the PMOS-domain latches are kicked by
capacitors, and each PTAT branch tie waits for vg (commit "Sequence the power-down clamps and ties,
kick the PMOS-domain latches, and keep branch ties from feeding the taps"). Full sign-off run:
2.41 V at tt_27C_3v3 (xptat.xmsw drain to body when vddl is lost), 2.34 V at ss_n40C_3v0
(xbias.xsuncas when vddl returns) and 3.37 V at ff_125C_3v6 (xbuffer.xref drain to body in the
powered-down operating point, where its new source switch leaves the drain at VDDH). 22 devices
exceed 1.95 V at tt, 24 at ss and 55 at ff.

## Attempt 3: start-up, buffer and converter stress fixes

The bias start-up string hangs from its PMOS cascode with the NMOS cascode below it, gated by pdn_b;
the PTAT start-up switch bodies sit on their sources; the buffer's tail capacitor goes to vpbias,
its reference nodes are tied to vnbias in power-down, its hold cascode is gated half way up and a
diode keeps its pull-up node within a threshold of vout; the converter's clamp delay node discharges
fast and its transfer sources are bled to vpbias. The stress bench's operating points now hold VDDH
and pd at their DC levels, so that a transient fallback no longer finds VDDH at 0 V. Stress bench
(`signoff sim signoff/bantos.toml stress --corner NAME`, schematic): 2.10 V at tt_27C_3v3
(xpd.xfloorcp gate to source when VDDH is switched off at 219 us, 12 devices over 1.95 V), 2.17 V
at ss_n40C_3v0 (xptat.xmp1 to xmp3 drain to source at 12.2 us, during start-up, 9 devices) and
2.15 V at ff_125C_3v6 (xpd.xfloorcp, 44 devices, most of them within 60 mV of the limit while the
taps sag to about 1.6 V at the power-down and wake edges).

What remains: the floor devices of the power-down converter's latches, whose released stacks float
up to the transfer gate level while the floor gate sits a threshold below vpbias; the taps sagging
under the charge that the converter and buffer draw at each edge (about 2.7 pC and 1 pC), for which
the plan provides a tap follower; the PTAT branch devices at ss, -40 C before vptat has risen; and
the core amplifier's xprotr when vddl returns. Stronger latch fixes were tried and withdrawn,
because they gave the latches a second DC state with the ties on.

## Attempt 4: stiff taps, the second branch protection level and a quiet start-up

The lower protection device of each PTAT branch is gated at vpcas2, a new divider tap at 0.17 VDDH.
vnbias and vpbias are driven by class-AB source followers and vpcas by an NMOS follower fed from
vnbias, all biased from legs referred to a purely resistive string, and the power-down converter
raises their current while running. Every released stack of the converter is bled below its
transfer gate level, and the kick capacitors are gone. The buffer's pair drains tie to vpbias and
its cascodes open only after the pair tie has released. The PTAT start-up is switched off by a copy
of the branch current, the copy's node is tied to vpbias while vg is high, and the core amplifier's
pr is lifted by an NMOS tie in power-down. bantos_core_amp and bantos_ptat now run from their
extracted layouts.

Sign-off run of the configuration bantos (stress bench at 3.6 V, extracted core, schematic blocks):
1.951 V at tt_27C_3v3 (the buffer's reference switch xrefrun, gate to drain at the power-down edge
at 44.4 us), 2.017 V at ss_n40C_3v0 (the buffer's drain tie xtieinm when vddl returns at 272 us,
and its hold cascode xholdcas at 14 us during start-up, 2.006 V) and 1.972 V at ff_125C_3v6 (the
core amplifier's clamp xclampc, gate to source, while pdn overshoots at the wake edge). The DC
operating points read 1.82, 1.80 and 1.89 V, so stress_dc is met, and so is stress_dc_ends at -40
and 125 C. By mode the worst figures are 1.996 V at wake-up, 1.990 V after the ramp in power-down
and 2.017 V for the loss and return of vddl, all at ss_n40C_3v0. The taps still move by 72 to 77 mV
from their ratios (row tap_deviation), mostly on the first ramp and after VDDH is removed.

## Later changes to other rows

Two later changes aimed at other items also moved these rows. The tap capacitors were made three
times larger and three converter edges slowed (record "Attempts at the row tap_deviation", attempt
3), and the bias start-up's sense source and kick were resized so that every operating point
converges without ngspice's transient fallback (failure note "Cold operating points reached only
through the transient fallback"). The sign-off run after both (stress bench at 3.6 V, extracted core, schematic blocks)
reads 1.941 V at tt_27C_3v3, so the row is met there, 2.003 V at ss_n40C_3v0 (the buffer's hold
cascode xholdcas, drain to source at 14 us during start-up) and 1.956 V at ff_125C_3v6 (the
converter's select pair xpsel and xnsel, gate to drain at the power-down edge at 40 us). By mode
the worst figures are 1.992 V at wake-up, 1.987 V after the ramp in power-down and 1.983 V for the
loss and return of vddl, all at ss_n40C_3v0. These are the best figures so far.

## Attempt 5: a stress bench that resolves short events, the tail and the latch ties

The stress bench now bounds ngspice's truncation error with trtol 1 and a 10 ns maximum step, and
adds a transient from a sensor never powered before, ramped with pd high and woken (failure note
"Short overstress stepped over by the stress bench"). On the circuit of the run above, that bench
reads 2.052 V at tt_27C_3v3, 2.219 V at ss_n40C_3v0 and 2.001 V at ff_125C_3v6, on the core
amplifier's tail protection device at the first wake after a power-up in power-down and on the
converter's latch inputs at the edges of pd. Three changes followed: the trim drivers run from
vnbias, so that the chain stays closed without vddl (failure note "Trim chain opened by the loss of
vddl"), a diode from vpcas holds the tail's t2 while the tail is off (failure note "Core amplifier
tail at the first wake after power-up"), and the latch ties are minimum devices (failure note
"Latch input drains lifted at the converter's edges").

Sign-off run of the configuration bantos (stress bench at 3.6 V, extracted core, schematic
blocks): 1.921 V at tt_27C_3v3 and 1.934 V at ff_125C_3v6, so the row is met there, and 2.003 V at
ss_n40C_3v0. At ss_n40C_3v0 the buffer's hold cascode xholdcas reads 2.003 V drain to source during
start-up, as in attempt 4, and the core amplifier's input pair 1.962 V drain to source at the wake
after 30 us of power-down, which the bench at its earlier step did not show and which the change
of the tail left as it was (1.964 V on the earlier circuit). By mode the worst figures at
ss_n40C_3v0 are 1.992 V at wake-up, 1.998 V in ramp_pd and 1.982 V in vddl_absent, all on
xholdcas.
