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
