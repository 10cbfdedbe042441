# Bias cell: good-detector, reference buffers, power-down (runs outside CI)

The bias cell (cells/bias.sp) and its bench bias_start (benches/bias_start.sp, post
benches/post_bias_start.py). Design review W9 (bias_ok), W1 (the reference buffers) and W7 (power-down);
design failures 42 to 47 in doc/failures.md. Every figure below is from the schematic.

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

Draw "W9-wide" (SEED_W9 in the Makefile, signoff's --seed 9000001; `make mismatch-start` runs it):
signoff names its samples tt_sample_10001 to tt_sample_10032 for this seed; CI's draw (no seed) is
tt_sample_1 to tt_sample_30, so none of these is one of CI's.

Run of 2026-12-25, 11:55 to 12:19 UTC, on the cell with vbp's boost (commit ef6c580 and after; the cell
has not changed since): `signoff sim signoff/tyrian.toml bias_start --corner tt --samples 32 --seed
9000001 -j 4 --out /tmp/runs/lead/mc_w9b`. All 32 samples ran; bias_ok_mismatch met on all 32 (signoff's
own summary: 32 values from 0.0798 to 0.1122 us, worst sample 10031). Figures from each sample's run.log
and post.log, typed out by a short script that reads them; bias_ok is the latest of the three en rises.
The boost added devices with mismatch of their own, so the same seed gives other values per device than
in the run below: it is another draw, not a rerun of the same samples.

Over the 32 samples: bias_ok 0.080 to 0.112 us; start 0.096 to 0.326 us; ref_settle 0.327 to 0.419 us;
vcm_level 0.016 to 0.897% (within its 1% on every sample, 0.10% to spare on the worst); vcm_loop_pm 76.9
to 80.7 degrees; vrefin_loop_pm 90.6 to 95.7 degrees: each within its row's limit on every sample (the
supply-rejection figures of the samples were not gathered here).

| sample | bias_ok, us | start, us | ref_settle, us | vcm_level, % | vcm_loop_pm, deg | vrefin_loop_pm, deg |
|---|---|---|---|---|---|---|
| 10001 | 0.091 | 0.301 | 0.346 | 0.331 | 79.1 | 94.1 |
| 10002 | 0.096 | 0.320 | 0.397 | 0.508 | 78.3 | 91.8 |
| 10003 | 0.096 | 0.103 | 0.358 | 0.348 | 77.5 | 93.7 |
| 10004 | 0.107 | 0.112 | 0.346 | 0.282 | 78.9 | 93.0 |
| 10005 | 0.107 | 0.306 | 0.369 | 0.016 | 77.8 | 92.8 |
| 10006 | 0.094 | 0.100 | 0.341 | 0.897 | 80.6 | 94.6 |
| 10007 | 0.098 | 0.207 | 0.344 | 0.177 | 79.7 | 94.0 |
| 10008 | 0.097 | 0.107 | 0.351 | 0.509 | 78.4 | 93.5 |
| 10009 | 0.109 | 0.107 | 0.342 | 0.312 | 78.3 | 93.8 |
| 10010 | 0.100 | 0.109 | 0.362 | 0.075 | 79.8 | 94.8 |
| 10011 | 0.087 | 0.096 | 0.347 | 0.460 | 77.6 | 92.6 |
| 10012 | 0.096 | 0.287 | 0.339 | 0.197 | 78.9 | 94.6 |
| 10013 | 0.105 | 0.112 | 0.343 | 0.231 | 77.2 | 92.1 |
| 10014 | 0.102 | 0.117 | 0.362 | 0.499 | 77.4 | 92.7 |
| 10015 | 0.093 | 0.295 | 0.376 | 0.115 | 76.9 | 90.6 |
| 10016 | 0.098 | 0.100 | 0.327 | 0.389 | 80.5 | 95.5 |
| 10017 | 0.095 | 0.303 | 0.369 | 0.368 | 77.6 | 92.1 |
| 10018 | 0.084 | 0.101 | 0.354 | 0.181 | 78.1 | 92.6 |
| 10019 | 0.103 | 0.099 | 0.334 | 0.753 | 80.1 | 94.3 |
| 10020 | 0.100 | 0.303 | 0.374 | 0.769 | 76.9 | 91.6 |
| 10021 | 0.105 | 0.326 | 0.419 | 0.635 | 78.9 | 93.1 |
| 10022 | 0.103 | 0.290 | 0.342 | 0.068 | 80.0 | 95.3 |
| 10023 | 0.095 | 0.302 | 0.327 | 0.034 | 80.4 | 95.2 |
| 10024 | 0.080 | 0.311 | 0.374 | 0.019 | 79.1 | 94.5 |
| 10025 | 0.096 | 0.109 | 0.334 | 0.349 | 77.4 | 91.4 |
| 10026 | 0.112 | 0.104 | 0.363 | 0.797 | 77.9 | 92.4 |
| 10027 | 0.094 | 0.100 | 0.331 | 0.167 | 80.2 | 94.7 |
| 10028 | 0.109 | 0.296 | 0.356 | 0.500 | 79.7 | 93.7 |
| 10029 | 0.100 | 0.104 | 0.356 | 0.626 | 79.4 | 93.7 |
| 10030 | 0.099 | 0.111 | 0.332 | 0.586 | 80.7 | 95.7 |
| 10031 | 0.112 | 0.103 | 0.343 | 0.079 | 79.9 | 95.5 |
| 10032 | 0.080 | 0.100 | 0.339 | 0.281 | 79.6 | 94.8 |

The first run of this draw, on the cell before the boost (started 06:13 UTC, `-j 1 --out
/tmp/runs/bias/mc_w9`), was stopped after 24 of its 32 samples (07:08 UTC): bias_ok 0.083 to 0.112 us,
start 0.238 to 0.260 us, ref_settle 0.310 to 0.369 us, vcm_level 0.019 to 0.968%, vcm_loop_pm 76.3 to
80.8 degrees, vrefin_loop_pm 90.1 to 95.9 degrees (its table is in this file's history, commit 0fea41c).

## wake on the draw MISTLETOE (outside CI)

Draw "MISTLETOE" (SEED_MISTLETOE in the Makefile, signoff's --seed 1226; `make mismatch-start` runs it):
samples tt_sample_12260001 to tt_sample_12260032, none of them one of CI's (CI runs wake at its three
corners without mismatch). wake_cold, wake_short and wake_long are the three en rises of the bench (the
first start, after 30 ns low, after 1 us low), final_k the gain each settles to; a wake longer than the
bench's span (1.574 us at cnt = 8) or a final still moving reads 99.

### The run at the 0.5 ns step limit

`signoff sim signoff/tyrian.toml wake --corner tt --samples 32 --seed 1226 -j 6 --out
/tmp/runs/lead/wake_wide05` on commit 0ab812a (the deck at a 0.5 ns step limit, unchanged since), started 2026-12-25 14:43 UTC, 6 side by
side, with psrr's CI draw (2 more runs, doc/psrr.md) beside it. The nominal run and samples 12260001 to
12260017 and 12260024 to 12260029 ran in it. Samples 12260018 to 12260023 were stopped by signoff's
30-minute time-out at about 16:28: three copies of the deck (samples 30 to 32 below) had been started
beside them at 16:11, 11 ngspice on the 8 cores. Those samples, and 12260030 to 12260032, ran as copies
of signoff's deck for the sample with only `.option seed` changed to the sample's number (the decks of
the draw differ in nothing else), read with benches/post_wake.py as signoff reads them, marked (h); signoff's
run was ended at 16:57 after sample 29 had ended, before its own runs of 30 to 32. Samples 12260020 to 12260023 ran last, after CI run J, 4 side by side (18:28 to 18:47 UTC).
Figures from each run's post.log, typed out by a short script that reads them; seconds from run.sp
written to the last write of the run's output, with 6 to 11 runs on the 8 cores.

| sample | wake_cold, us | wake_short, us | wake_long, us | final_1, dB | final_2, dB | final_3, dB | seconds |
|---|---|---|---|---|---|---|---|
| tt | 1.108 | 1.122 | 1.118 | -0.124 | -0.123 | -0.126 | 1487 |
| 12260001 | 1.155 | 1.122 | 1.118 | -0.086 | -0.083 | -0.087 | 1744 |
| 12260002 | 1.155 | 1.122 | 1.165 | -0.112 | -0.106 | -0.111 | 1540 |
| 12260003 | 1.108 | 1.122 | 1.118 | -0.055 | -0.060 | -0.057 | 1595 |
| 12260004 | 1.108 | 1.122 | 1.118 | -0.128 | -0.130 | -0.130 | 1553 |
| 12260005 | 1.108 | 1.122 | 1.118 | -0.071 | -0.075 | -0.072 | 1523 |
| 12260006 | 1.155 | 1.122 | 1.118 | -0.131 | -0.125 | -0.131 | 1487 |
| 12260007 | 1.155 | 1.122 | 1.118 | -0.157 | -0.156 | -0.156 | 1421 |
| 12260008 | 1.062 | 1.122 | 1.118 | -0.123 | -0.123 | -0.126 | 1612 |
| 12260009 | 1.108 | 1.122 | 1.118 | -0.165 | -0.167 | -0.164 | 1544 |
| 12260010 | 1.155 | 1.122 | 1.165 | -0.274 | -0.269 | -0.273 | 1674 |
| 12260011 | 1.155 | 1.122 | 1.118 | -0.098 | -0.096 | -0.098 | 1485 |
| 12260012 | 1.108 | 1.122 | 1.118 | -0.065 | -0.071 | -0.067 | 1556 |
| 12260013 | 1.155 | 1.122 | 1.118 | -0.047 | -0.044 | -0.046 | 1580 |
| 12260014 | 1.108 | 1.122 | 1.118 | -0.146 | -0.148 | -0.149 | 1537 |
| 12260015 | 1.108 | 1.122 | 1.071 | -0.113 | -0.113 | -0.113 | 1405 |
| 12260016 | 1.155 | 1.122 | 1.165 | -0.129 | -0.126 | -0.130 | 1408 |
| 12260017 | 1.155 | 1.168 | 1.165 | -0.158 | -0.154 | -0.158 | 1374 |
| 12260018 (h) | 1.108 | 1.122 | 1.118 | -0.145 | -0.148 | -0.148 | 1416 |
| 12260019 (h) | 1.155 | 1.122 | 1.118 | -0.129 | -0.121 | -0.130 | 1397 |
| 12260020 (h) | 1.155 | 1.122 | 1.165 | -0.088 | -0.085 | -0.088 | 1105 |
| 12260021 (h) | 1.108 | 1.122 | 1.118 | -0.179 | -0.175 | -0.179 | 1130 |
| 12260022 (h) | 1.155 | 1.168 | 1.165 | -0.157 | -0.152 | -0.156 | 1105 |
| 12260023 (h) | 1.155 | 1.122 | 1.118 | -0.059 | -0.058 | -0.059 | 1087 |
| 12260024 | 1.155 | 1.122 | 1.118 | -0.103 | -0.099 | -0.101 | 1745 |
| 12260025 | 1.108 | 1.122 | 1.118 | -0.085 | -0.084 | -0.087 | 1665 |
| 12260026 | 1.155 | 1.122 | 1.118 | -0.163 | -0.156 | -0.162 | 1563 |
| 12260027 | 1.155 | 1.122 | 1.118 | -0.139 | -0.137 | -0.139 | 1567 |
| 12260028 | 1.108 | 1.122 | 1.118 | -0.130 | -0.135 | -0.132 | 1518 |
| 12260029 | 1.108 | 1.122 | 1.118 | -0.109 | -0.104 | -0.111 | 1534 |
| 12260030 (h) | 1.062 | 1.122 | 1.118 | -0.104 | -0.103 | -0.107 | 1467 |
| 12260031 (h) | 1.155 | 1.168 | 1.165 | -0.092 | -0.089 | -0.091 | 1513 |
| 12260032 (h) | 1.155 | 1.122 | 1.118 | -0.125 | -0.121 | -0.126 | 1344 |

Every one of the 32 samples woke: wake_cold 1.062 to 1.155 us, wake_short 1.122 to 1.168 us, wake_long
1.071 to 1.165 us, so wake_us 1.122 to 1.168 us against the 2 us row, and no final still moving (finals
-0.274 to -0.044 dB, each sample's three within 0.009 dB). The times differ by whole clock periods (46.7 ns),
as a start that is counted from a later or earlier clk edge would (where bias_ok rises against clk; not
checked on a waveform). The four samples that read a
start the sequencer cannot make at the 2 ns limit (below) read as the others at 0.5 ns: 12260004 1.108,
1.122, 1.118 us; 12260008 1.062, 1.122, 1.118; 12260010 1.155, 1.122, 1.165; 12260012 1.108, 1.122,
1.118.

A first run of the same command (started 13:30 UTC, 7 side by side) was lost with the machine's restart
at about 14:40, after the nominal run and samples 12260001 to 12260011 had ended (833 to 999 s each): all
twelve woke normally, wake_cold, wake_short and wake_long between 1.12 and 1.165 us except 12260008's
cold start at 1.062 us, read off their post.log files as they ended; their tables were not kept.

### The first run, at the 2 ns step limit (a solver fault)

`signoff sim signoff/tyrian.toml wake --corner tt --samples 32 --seed 1226 -j 7 --out
/tmp/runs/lead/wake_wide` on commit 7f7cdaf (the deck at a 2 ns step limit), 2026-12-25 12:46 UTC,
stopped at 13:30 after the nominal run and samples 1 to 20 (samples 21 to 27 were running and were lost
with it; 28 to 32 had not started), when the readings below were traced to the solver (doc/failures.md,
64). Figures from each run's post.log, typed out by a short script that reads them. Four of the 20 read
a start that the sequencer cannot make: 12260004's cold start (0.688 us), 12260008's and 12260012's long
starts (0.744 and 0.931 us), and 12260010's short start (99: its output released about 0.42 us late, and
the final was not reached within the span). These are not the circuit's: at the 2 ns limit the reset's
release by bias_ok, 2 ns before clkgen's first edge, left flops of seq with D low in the high state;
copies of the same decks at 0.5 ns (and 0.1 ns on 12260004) counted from 0. Runs took 516 to 765 s, 7
side by side.

| sample | wake_cold, us | wake_short, us | wake_long, us | final_1, dB | final_2, dB | final_3, dB |
|---|---|---|---|---|---|---|
| tt | 1.108 | 1.122 | 1.118 | -0.104 | -0.106 | -0.106 |
| 12260001 | 1.155 | 1.122 | 1.118 | -0.069 | -0.063 | -0.069 |
| 12260002 | 1.155 | 1.122 | 1.165 | -0.093 | -0.087 | -0.092 |
| 12260003 | 1.108 | 1.122 | 1.118 | -0.041 | -0.044 | -0.043 |
| 12260004 | 0.688 | 1.122 | 1.118 | -0.102 | -0.107 | -0.108 |
| 12260005 | 1.108 | 1.122 | 1.118 | -0.055 | -0.058 | -0.057 |
| 12260006 | 1.155 | 1.122 | 1.118 | -0.108 | -0.102 | -0.108 |
| 12260007 | 1.108 | 1.122 | 1.118 | -0.133 | -0.133 | -0.134 |
| 12260008 | 1.108 | 1.122 | 0.744 | -0.105 | -0.104 | -0.102 |
| 12260009 | 1.108 | 1.122 | 1.118 | -0.144 | -0.145 | -0.143 |
| 12260010 | 1.155 | 99.000 | 1.165 | -0.246 | -0.328 | -0.246 |
| 12260011 | 1.155 | 1.122 | 1.118 | -0.080 | -0.076 | -0.079 |
| 12260012 | 1.108 | 1.122 | 0.931 | -0.050 | -0.053 | -0.049 |
| 12260013 | 1.108 | 1.122 | 1.118 | -0.036 | -0.035 | -0.036 |
| 12260014 | 1.108 | 1.122 | 1.118 | -0.126 | -0.127 | -0.127 |
| 12260015 | 1.108 | 1.122 | 1.118 | -0.093 | -0.091 | -0.095 |
| 12260016 | 1.155 | 1.122 | 1.165 | -0.110 | -0.109 | -0.110 |
| 12260017 | 1.155 | 1.122 | 1.165 | -0.136 | -0.131 | -0.136 |
| 12260018 | 1.108 | 1.122 | 1.118 | -0.123 | -0.126 | -0.125 |
| 12260019 | 1.155 | 1.122 | 1.165 | -0.108 | -0.106 | -0.111 |
| 12260020 | 1.155 | 1.122 | 1.165 | -0.070 | -0.066 | -0.069 |

## The reference buffers (W1)

vcm (vdd/2) and vrefin (0.28 vdd) are each a two-stage unit-gain buffer of a tap of a res_high_po
string: an lvt pfet input pair on a tail from vbp, an lvt nfet mirror, an lvt nfet common-source output
on a pfet source from vbp, Miller compensation (4 pF with about 5 kOhm in series), a 5 pF (vcm) and a
1.8 pF (vrefin) reservoir. The first buffers, a single stage each, lost their loop at the low-supply
crossings and, whatever their gain, left about 1/gm of their pair (2.6 kOhm) at the reference, so the
sections' DC draw moved vcm by 2% (doc/failures.md, 43).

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
ss_cold, 0.56 us (that run's figures; the vbp boost, below, brought ss_cold to 0.41). vrefin's rejection is lower than the single stage's (47.5 dB at
tt, now 31.8): the residue of the supply tone on vbp (about 41 dB down) moves the output stage's 40 uA
source into a 1.8 pF reservoir; vcm's is higher (28.6 dB at tt, now 35.2). The whole macro's psrr was not
run with these buffers.

The fast charge: the taps on one string, the references on a second string (w 7), for a pulse of
0.29 us at tt (0.36 at ss_cold, 0.25 at ff_hot) after en rises; during the pulse each buffer's first
stage output is joined to bq, a replica of a mirror diode at its balanced current, so that its output
stage is neutral and its compensation capacitor holds its running voltage when the loop takes over.

## The references' settling at ss_cold: the vbp boost (W1)

ref_settle read 0.562 us at ss_cold against its 0.5 (0.33 at tt), after four tries on the fast charge
(doc/failures.md, 45). To see which node set it, the bench's own ss_cold netlist (from signoff's run
folder, with signoff's ngspice start-up file: without its `ngbehavior=hsa` the binned models differ and
the .op moves) was run in plain ngspice with vcm, vrefin, the taps, every bias line and the buffers'
inner nodes saved (2026-12-25, 10:31 UTC, one run, outside CI). In the en case:

- vrefin set the figure, leaving the 0.5% band last on its high side at 0.56 us (vcm, also high, at
  0.53 us).
- The pulse ended at 0.36 us. vbp was then still 15 mV from its value (the OTAs' current 17% short):
  its 20 uA replica slews its 10 pF of gates down from vdd at about 2.8 V/us and then settles it with
  a time constant of about 40 ns.
- The buffers' output stages run from vbp, so while it moved they were not neutral, and the fast string
  on the references (about 3 kOhm behind each) did not hold them: vcm stood 1.3% and vrefin 3.5% high
  0.35 us after en, 2.3% (0.40 us) and 5.9% (0.38 us) just after the pulse, and the loops took that back
  with a time constant of about 50 ns.

The mend (cells/bias.sp, the boost): while the pulse is on, three more copies of vbp's whole replica
(sink, cascode, PMOS source and its cascode, at the replica's current density; 60 uA at tt) run in
parallel with it, joined at both ends by pfets on fx. Four times the current at four times the width
slews vbp four times as fast and holds it at its own level: at ss_cold vbp is within about 3 mV of its
value 0.2 us after en (0.45 us before), and the references are inside the band before the pulse ends.
What did not work (doc/failures.md, 55 and 56): the two ends opened on fx and fc (an inverter apart:
the sink alone pulled vbp down), the PMOS end on an inverter of fc or a transmission gate (the bench's
.op at ff_cold, or at ss_cold and tt, fell back to a transient op with the pulse on), the sink end on a
regular pfet (too little gate voltage at ss_cold), and a full-size NMOS cascode in the boost (its
channel charge took vbcn 10 mV down at the end of the pulse).

Run `signoff sim benches/crossings.toml bias_start --corner
ss_cold,tt,ff_hot,ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh -j 2 --samples 0` (2026-12-25, 11:01 to
11:18 UTC): every bias_start row met at every corner and crossing but one, ref_settle_lowv at ff_rchigh:

| corner | ref_settle, us | at 1.62 V | start, us | bias_ok, us | before the boost (05:53 run), us |
|---|---|---|---|---|---|
| tt | 0.347 | 0.340 | 0.106 | 0.099 | 0.334 (start 0.246) |
| ss_cold (1.62 V) | 0.415 | 0.415 | 0.394 | 0.272 | 0.562 (start 0.416) |
| ff_hot | 0.295 | 0.305 | 0.095 | 0.041 | 0.289 (start 0.150) |
| ss_hot (1.62 V) | 0.456 | 0.456 | 0.397 | 0.149 | 0.423 (start 0.294) |
| ff_lowv (1.62 V) | 0.305 | 0.305 | 0.263 | 0.064 | 0.311 (start 0.216) |
| ff_cold | 0.256 | 0.224 | 0.148 | 0.064 | 0.246 (start 0.210) |
| ss_rclow (1.62 V) | 0.334 | 0.334 | 0.274 | 0.171 | 0.484 (start 0.320) |
| ff_rchigh | 0.496 | **0.507** | 0.119 | 0.064 | 0.492 (start 0.139) |

ref_settle_lowv, the same figure with vdd at 1.62 V at every corner, is missed at one crossing:
ff_rchigh at 1.62 V (ff, 85 C, high resistors and capacitors), 0.507 us, in its re-enable case
(signoff/pending, crossing_ref_settle_lowv); at CI's three corners it is met. There the fast-charge
pulse is longest (its RC timer is on the high resistors and capacitors, about 0.42 us), and the
references, held during it by the fast string alone against the sections' 7 uA (about 1 to 1.6% low),
are taken back by their loops after it; a pulse that ends by the bias's state, not by an RC, is the
lever left. The boost also moved figures the wrong way within their rows: ref_settle at ss_hot (0.423
to 0.456 us) and the OTAs' start at ss_hot and ff_lowv (0.294 to 0.397 and 0.216 to 0.263 us), and it
helped the start at ss_cold little (0.416 to 0.394 us): vbp steps about 5 mV as the replica alone
takes over at the end of the pulse, and the OTAs' current comes back within 5% after it. Loop margins (75.8 to 81.0 and 89.2 to 96.0 degrees), vcm_level (0.20
to 0.30%), vcm_psr (31.3 dB or more), vrefin_psr (27.7 dB or more) and bias_ok are as before at every
corner; the bench's .op (and the .op of each loop's AC) found the running state by gmin stepping at every
corner. The whole macro's power-down bench (pd) was not run on this cell.

CI's draw after the boost, `signoff sim signoff/tyrian.toml bias_start --corner tt -j 2` (2026-12-25,
11:18 to 11:54 UTC; tt_sample_1 to tt_sample_30, CI's own seed): bias_ok_mismatch met, bias_ok 0.083 to
0.118 us (sample 3 the latest); on the same samples, outside any row, ref_settle 0.332 to 0.417 us, start
0.096 to 0.319 us, vcm_level 0.008 to 0.803%, and every .op found the running state. The wider draw at a
seed CI does not use (32 samples) was not run on the boosted cell.

The steady state does not move: at tt the .op's vcm 0.89693 V, vrefin 0.50118 V, the OTAs' current
815.8 uA and the bias cell's running current 207.4 uA are those of the run before the boost (10:28
UTC, the same bench) to the printed digits; the supply rejections moved by up to 0.6 dB (vbcp_psr 32.96
to 33.60 dB, vbp_psr 41.23 to 41.74, vcm_psr 35.23 to 35.43, vrefin_psr 31.76 to 31.89: the boost's
devices on the bias lines), the power-down current of the bench at tt from 4.9 to 8.5 nA,
at ff_hot 1.11 uA (1.12 before).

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
