# Bias cell: good-detector, reference buffers, power-down (runs outside CI)

The bias cell (cells/bias.sp) and its bench bias_start (benches/bias_start.sp, post
benches/post_bias_start.py). Design review W9 (bias_ok), W1 (the reference buffers) and W7 (power-down);
design failures 45 to 50 in doc/failures.md. Every figure below is from the schematic.

## bias_ok: the good-detector (W9)

bias_ok is the power-on reset of seq and clkgen: seq counts cnt cycles only once it is high, so the wake,
t_bias + (2 + cnt) x 46.7 ns + 0.6 us, holds 2 us only if bias_ok rises within the bias's own start
budget. The detector is a replica of the beta multiplier (ratio 3.4 with 2R) whose output is pulled up
by a copy of the reference current; it used to trip at 85 to 91% of the design current, where the
mismatch of its devices could hold it low. Its pull-up is now 1.4 times the half copy (W 7), and a DC
sweep of the detector's devices with the reference current forced through the core's PMOS diode puts its
trip point at 48% of the design current at tt, 62% at ss_cold, 40% at ff_hot and 41 to 59% at the
crossings: far from both the design current and zero.

Rows: bias_ok_time (bias_start.bias_ok_us, the latest of the three en rises, at most 0.5 us, every
corner) and bias_ok_mismatch (the same figure on 30 mismatch samples at tt, the draw that CI makes).

Nominal run, `signoff sim benches/crossings.toml bias_start --corner
tt,ss_cold,ff_hot,ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh -j 1 --samples 0` (2026-12-25, 05:53 to
06:13 UTC): bias_ok 0.099 us at tt, 0.271 at ss_cold, 0.041 at ff_hot, 0.041 to 0.171 at the
crossings (doc/crossings.md, last section).

### The wider draw (outside CI)

Draw "W9-wide": `signoff sim signoff/tyrian.toml bias_start --corner tt --samples 32 --seed 9000001 -j 1
--out /tmp/runs/bias/mc_w9` (started 2026-12-25 06:13 UTC). signoff names its samples tt_sample_10001 to
tt_sample_10032 for this seed; CI's draw (no seed) is tt_sample_1 to tt_sample_30, so none of these is
one of CI's.

Results: below, once the draw has run.

## The reference buffers (W1)

vcm (vdd/2) and vrefin (0.28 vdd) are each a two-stage unit-gain buffer of a tap of a res_high_po
string: an lvt pfet input pair on a tail from vbp, an lvt nfet mirror, an lvt nfet common-source output
on a pfet source from vbp, Miller compensation (4 pF with about 5 kOhm in series), a 5 pF (vcm) and a
1.8 pF (vrefin) reservoir. The first buffers, a single stage each, lost their loop at the low-supply
crossings and, whatever their gain, left about 1/gm of their pair (2.6 kOhm) at the reference, so the
sections' DC draw moved vcm by 2% (doc/failures.md, 46).

The bench loads both references as the two sections do: their net DC draw, about 3.5 uA a section from
each reference at tt (doc/failures.md, 35), as a resistor that draws 7 uA at the reference's tt value;
and in the loop's AC their switched capacitance (vcm about 1.5 pF a section a phase, vrefin about 0.85
pF) as its mean resistance at 42.8 MHz (7.8 and 13.7 kOhm) through a blocking capacitor. The loop is
read from an AC on each tap through a bench capacitor: H = v(ref)/v(tap), T = H/(1 - H), the margin at
its unity gain (meas/loop.py), the worse of the two loads (the DC draw alone read the lower margin
at each corner looked at: tt, ss_cold, ff_hot, ff_lowv, ss_rclow). Rows: vcm_level (|vcm/(vdd/2) - 1| at most 1%), vcm_loop_pm and vrefin_loop_pm (at
least 60 degrees), vcm_psr and vrefin_psr (at least 20 dB), ref_settle (at most 0.5 us), and copies of
vcm_psr, vcm_level, vcm_loop_pm and ref_settle at 1.62 V at every corner (the crossing ff, 1.62 V, 85 C
is ff_hot at 1.62 V).

Figures of the nominal run above (every corner and crossing, doc/crossings.md): vcm within 0.20 to 0.31%
of vdd/2 (the string's top switch drops about 0.2%; each buffer within 1 mV of its tap, 2 mV for vrefin
at ff_lowv), phase margins 75.8 to 81.0 degrees (vcm) and 89.2 to 96.0 (vrefin) with unity gain at 3.0
to 5.9 MHz, vcm_psr 31.2 to 38.2 dB and vrefin_psr 27.6 to 34.8 dB, ref_settle 0.25 to 0.49 us except
ss_cold, 0.56 us (signoff/pending). vrefin's rejection is lower than the single stage's (47.5 dB at
tt, now 31.8): the residue of the supply tone on vbp (about 41 dB down) moves the output stage's 40 uA
source into a 1.8 pF reservoir; vcm's is higher (28.6 dB at tt, now 35.2). The whole macro's psrr was not
run with these buffers.

The fast charge: the taps on one string, the references on a second string (w 7), for a pulse of
0.29 us at tt (0.36 at ss_cold, 0.25 at ff_hot) after en rises; during the pulse each buffer's first
stage output is joined to bq, a replica of a mirror diode at its balanced current, so that its output
stage is neutral and its compensation capacitor holds its running voltage when the loop takes over.

## Power-down (W7)

Every pfet source of both buffers (the tails, the output stages' sources and bq's replica) sits under
a regular pfet switch (L 0.35, gate enb), off in power-down. The bias cell's own power-down current at
ff and 85 C: 0.25 uA at 1.98 V, 0.12 uA at 1.62 V (0.31 and 0.18 before); bias_start's power-down
figure for the bench, the bias cell and two OTAs: 1.12 uA at ff_hot, 0.85 at ff_lowv, 1.20 at
ff_rchigh (the nominal run above), most of it the OTAs'.

pd (the whole macro) now prints pd_a_ua and pd_b_ua, the mean supply current over the first and the
last ten clk periods of its 1 us window, and pd_drift_ua, their difference; row pd_settled at most
0.05 uA at 85 C at every corner, the runs of pd_current. `signoff sim signoff/tyrian.toml pd --corner
ff_hot --at temp=85` (2026-12-25, 05:49 UTC): pd_ua 1.146 uA, pd_a_ua 1.153, pd_b_ua 1.127,
pd_drift_ua 0.026. Not run at tt or ss_cold at 85 C.
