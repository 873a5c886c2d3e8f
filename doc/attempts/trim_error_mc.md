# Attempts at the rows trim_error_mc and landing_mc

Both rows take 30 mismatch samples at each of the three corners through the trim bench, which
trims each sample at 27 C and sweeps -40 to 125 C in 15 C steps on the schematic netlists.

## Attempt 1: first-cut core amplifier

Core amplifier with folded-cascode sinks of W=10 L=4 and sources of W=16 L=4. Errors after trim
reached about 7.7 C, codes spread from 4 to 97, and several samples reported 20 to 300 C from
operating points that landed in a low-current state of the bias. One sample at tt and one at ff
gave no value.

## Attempt 2: sequenced power-down, same core

Full sign-off run after the power-down rework, core unchanged. Worst error 6.9 C at tt (code 93),
6.8 C at ss (code 94) and 6.8 C at ff (code 91), growing with the distance of the code from its
nominal value, which points at an input offset of the core loop of about 1.5 mV sigma against the
0.25 mV that the plan budgets. Samples 12, 19, 26 and 29 at tt reported -281 to +33 C from the
second DC solution, and one sample at each corner (tt 13, ss 29, ff 29) gave no value because a
sweep operating point failed with a singular matrix. The worst landing was 1.547 mV at tt, against
1.5 mV.

## Attempt 3: core amplifier offset cut

The folded-cascode sources became one W=12 L=12 device a side at 0.45 uA and the sinks W=20 L=20,
which took the offset at the core inputs from 1.36 mV to 0.33 mV sigma over 30 mismatch draws of a
working deck that is not kept in the project. Every bench now
lets ngspice's transient fallback settle for 1 ms. Sign-off run of `make test` (trim bench, 30
samples at each corner, schematic): worst error 3.72 C at tt_27C_3v3 (sample 2, code 66), 3.37 C at
ss_n40C_3v0 and 3.72 C at ff_125C_3v6 (sample 2, code 65), four of 89 samples over 3.5 C, codes 39
to 66. Sample 14 at tt_27C_3v3 gave no value: its operating point at -40 C failed after ngspice's
transient fallback had crawled for about 25 minutes and stopped on a singular matrix at a Q2
emitter (in an earlier run of the same design the run's time limit stopped it first). The nominal
sweeps read 1.59 C at tt, 1.25 C at ss and 1.56 C at ff, nearly all of it at 125 C. Worst landing
1.569 mV at ff_125C_3v6 (sample 14, code 46), 1.35 mV at tt and 1.13 mV at ss.

The nominal error is curvature: delta VBE of the 1:8 pair rises faster than VT·ln(8) at high
temperature, because Q1 runs at eight times the current density of a Q2 unit. A run with every unit
resistor of the core and the trim chain made longer, so that the branch current falls in the same
ratio while every voltage stays (trim bench at tt_27C_3v3, stability and power benches at the
three corners, schematic, in a working copy), read a nominal error at tt of 1.09 C at twice the length, 0.61 C at
three times and 0.39 C at four times. It was not kept: at twice the length the core loop's second
pole, the input pair's capacitance behind R1, fell so far that core_pm dropped to 39 to 42 degrees
at the three corners, and wake-up at ss_n40C_3v0 took 22.6 us and start-up 20.6 us. The next
attempt is that lower current density with the core loop compensated again and the wake-up paths
sized for the lower current.

## Attempt 4: power-up readings, stiff taps and the extracted core

The trim bench takes each reading at the end of an 80 us power-up transient instead of an operating
point, so every sample gives a value, sample 14 at tt_27C_3v3 among them. The taps are driven by
followers, the PTAT start-up no longer leaks into R2 when cold, and the core runs from its extracted
layout. The core amplifier and the branch current density are unchanged. Sign-off run of the
configuration bantos (30 samples at each corner): worst error 3.735 C at tt_27C_3v3 and 3.738 C at
ff_125C_3v6 (both sample 20, codes 60 and 59), 3.36 C at ss_n40C_3v0, 2 of 90 samples over 3.5 C,
all at 125 C. The landing row is met, 1.417 mV at worst (ff_125C_3v6, sample 10). The nominal sweeps
read 1.44 C at tt, 1.61 C at ss and 1.89 C at ff.

Two earlier runs on this branch of the design, before the start-up copy was given its tie and
before the follower boost, read 2.87 to 3.00 C and 2.61 to 3.14 C at worst over the same 90
samples, with every sample under 3.5 C. Adding devices changes which random draw each device
receives, so the worst of 30 samples moves by about 0.5 C from one netlist to the next. The row sits
at the edge of its limit, because the nominal sweep already spends 1.9 C on curvature at 125 C at
ff_125C_3v6 and each 1 mV of core offset adds about 1.8 C there. The lower current density of
attempt 3 remains the way to a margin.

## Later runs

The tap capacitors were made three times larger and the bias start-up resized for other rows. The
sign-off run after both changes (30 samples at each corner, extracted core, schematic blocks) reads
4.04 C at tt_27C_3v3, 3.96 C at ss_n40C_3v0 and 3.95 C at ff_125C_3v6, in samples 16 and 19 at
every corner, so 6 of 90 samples are over 3.5 C. The nominal sweeps read 1.43, 1.60 and 1.89 C, as
before. Whether the worse samples come from new draws or from a larger sensitivity to mismatch in
the changed blocks was not separated.
The landing row is met, 1.497 mV at worst (ff_125C_3v6, sample 7).

After the trim drivers moved to vnbias, the core amplifier's tail gained its diode and the
converter's latch ties were reduced (record "Attempts at the row stress", attempt 5), the sign-off
run reads 3.92 C at ff_125C_3v6 (sample 27), 3.65 C at ss_n40C_3v0 and 3.58 C at tt_27C_3v3, with
7 of 90 samples over 3.5 C (13 and 30 at tt, 13 at ss, 13, 26, 27 and 30 at ff), all at 125 C.
Samples 16 and 19 are now under the limit, so the draws have moved again. The nominal sweeps read
1.47, 1.68 and 1.91 C, and the landing row is met, 1.337 mV at worst (ff_125C_3v6, sample 2).
These changes were not aimed at this row, and none of them counts as an attempt at it.
