# Supply rejection: the psrr bench, its readings, and the wider draw

What the psrr bench measures and how (benches/psrr.sp, benches/post_psrr.py, meas/tone.py), the runs
that shaped it, and what still carries the supply tone into the signal path. Every run here is outside
CI, at tt, one mismatch sample at a time (`signoff sim signoff/tyrian.toml psrr --corner tt --samples 2
-j 1`, stopped after its first sample: sample 1 of CI's own draw, seed 0, so that runs compare), on the
extracted section. Seconds are wall-clock seconds of the whole `signoff sim` up to the end of the sample's
post, on this machine while 4 to 9 other ngspice runs of other work shared its 8 cores (load 5 to 10).

## The bench

One run a sample, three segments, the supply tone at 10.7 MHz first while the macro wakes, the input tone
last (design review V2). The deck of commit 6ac5210 on (en at 0, doc/failures.md 60):

| segment | from | supply | input | windows |
|---|---|---|---|---|
| 10.7 MHz, phase a | 0.42 us (en at 0) | 50 mVpp at fc, rising zeros on rising clk edges | none | s2a: the last 24 samples before 2.47 us (1.9 us after en) |
| 10.7 MHz, phase b | 2.47 us | the same, 90 degrees later | none | s2b: the last 24 samples before 3.90 us |
| gain and 1 MHz | 3.90 us to 6.80 us | 50 mVpp at 1 MHz | 200 mVpp at fc | g: 24 samples from t3 + 0.88 us; s1: t3 + 0.9 us to the end, 2.0 periods, Hann |

The deck before it (the wider draw below, run H, and the path's runs of 10:22 to 11:49) had en at 0.2
us, the segments at 0.61, 2.37 and 3.81 us, the 1 MHz window 2.1 periods and the record 6.84 us: its
phase-a window opened 1.61 us after en, where sample 5 of CI's draw still moved by 1.0 dB between halves.
Segment changes fall on the supply tones' zeros (at the phase step, where the two phases are equal), so
no change steps the supply. The record is 6.83 us (run G's deck: 7.98 us). The windows at fc read
rectangular over 24 samples with a straight line and the paths' products (fs/12, fs/3, 5 fs/12) fitted
beside the tone; the 1 MHz window reads through a Hann window with the input tone and the products fitted
beside it.

### Worst phase (design review W3)

At fc = fs/4 the supply tone S reaches the sampled output as Y = A S + B S*: B is the mirror that a
rising/falling asymmetry folds onto fc. With S_b = -j S_a (phase b a quarter period later), the two
windows give A S_a = (Ya + j Yb)/2 and B S_a* = (Ya - j Yb)/2 (meas/tone.py, conjugate_split), and the
supply's worst phase reads abs(A S) + abs(B S*) (worst_phase_pp). psrr_fc_db is that; psrr_fc_a_db and
psrr_fc_b_db stay printed, with psrr_fc_mirror_db = abs(B/A). The tests hold a known answer with
abs(B/A) = 0.33 in quadrature, where the worse of the two phases reads 2.0 dB above the worst phase
(tests/test_meas_posts.py, test_psrr_fc_reads_the_worst_phase_with_a_mirror), and a brute-force search
over the supply's phase (tests/test_meas_tone.py).

### Settled windows (design review W4)

On run G's deck, sample 1 of CI's draw (run base, 2026-12-25 04:35) drifted 1.67 dB in the phase-a
window and -3.65 dB in the phase-b window. A slow ramp is not the cause: a straight line fitted beside the
tone in each half (and with it the paths' products) moved the drifts to 1.97 / 2.17 dB and -2.81 / -3.48
dB, and the output's mean moved by 0.006 mV a microsecond. The tone itself was moving (24-sample phasors
every 4 samples): after the 1 MHz segment the output at fc rose from 0.04 to 0.10 mV over 1.2 us, while
vcm recovered from the 1 MHz tone (864.2 to 868.6 mV, tau about 0.35 us; vcm follows a 1 MHz supply tone
with 11 to 12 mVpp, 13 dB of rejection); after the phase step it overshot to 0.25 mV and fell to 0.19 mV
over a microsecond, slower than the cascade's envelope (tau 127 ns). vcm's and vrefin's own tone at fc
(4.3 and 2.1 mVpp) and the first section's common mode at fc settled within 0.3 to 0.4 us. The coupling
at fc follows the operating point: with the 1 MHz tone beside the 10.7 MHz one (run S05), the output at fc
grew from 0.084 to 0.198 mV and grew sidebands at fc +- 1 MHz of 0.06 to 0.07 mV (doc/failures.md, 51).
The slow part after the phase step is not explained; on two of the first samples of the wider draw
the windows at fc were not settled (below).

So the 10.7 MHz segments now come first, while the macro wakes, and no window at fc follows the 1 MHz tone.
On the same sample (run T05/U05): drift 0.59 dB (phase a), -0.19 dB (phase b), 0.03 dB (gain), against the
row psrr_settled (drift_fc_db <= 1 dB, the windows that make psrr_fc). The 1 MHz window drifts 3.4 dB and
gates nothing: the output at 1 MHz is 10 to 25 uV (70 to 77 dB of rejection), 30 dB under the row's level,
where the references' slow wander moves it (the same sample read 73.6, 70.8, 72.1 and 76.5 dB in four
arrangements of the segments).

### Worst phase on sample 1

| run | psrr_fc_a_db | psrr_fc_b_db | worse of two | psrr_fc_db (worst phase) | mirror abs(B/A) |
|---|---|---|---|---|---|
| U05 (the deck as committed) | 55.45 | 52.47 | 52.47 | 51.88 | -11.0 dB |

### Run time (design review W2)

Each run below is one sample (sample 1, seed 0) at tt, `signoff sim signoff/tyrian.toml psrr --corner tt
--samples 2 -j 1 --out /tmp/runs/psrr/NAME`, stopped after sample 1; seconds from the start of `signoff
sim` to the end of the sample's post, 2026-12-25, while 4 to 7 other ngspice runs of other work shared the
machine's 8 cores (load 5 to 8: about run G's conditions, 8 runs on 8 cores). No run was made alone: the
machine was never quiet in this session.

| run | start (UTC) | deck | step | simulated us | seconds | s a us | figures (sample 1) |
|---|---|---|---|---|---|---|---|
| base | 04:35 | run G's (1 MHz, a, b, gain) | 0.5 ns | 7.98 | 703 | 88 | fc a 54.0, b 48.5 (worse of two); drifts 1.67, -3.65 |
| new05 | 04:49 | a, b, then gain with 1 MHz from 0.3 us after the input | 0.5 ns | 6.24 | 565 | 91 | psrr_1m 80.6 (drift -18.6: misread, not kept) |
| S05 | 05:01 | 1 MHz beside a and b | 0.5 ns | 5.29 | 425 | 80 | fc a 47.9, b 55.9: misread (failures 51), not kept |
| T2n | 05:10 | a, b, 1 MHz, gain in series | 2 ns | 7.78 | 661 | 85 | fc a 55.08, b 55.53, worst 54.55, mirror -20.5 |
| T05 | 05:22 | the same | 0.5 ns | 7.78 | 836 | 107 | fc a 55.44, b 52.47, worst 51.88, mirror -11.0 |
| U05 | 05:37 | a, b, then gain with 1 MHz from 0.9 us (committed) | 0.5 ns | 6.84 | 731 | 107 | fc a 55.45, b 52.47, worst 51.88; gain -0.060 dB (T05 -0.064); 1 MHz 76.5 |

A 2 ns step limit is not the same circuit here: on the same deck and sample, phase b read 3.0 dB and the
worst phase 2.7 dB apart from 0.5 ns (T2n against T05), so the step stays at 0.5 ns. The record went
from 7.98 to 6.84 us (14% shorter). At run G's 101 to 110 s a simulated us that is 690 to 755 s: under
800 s, not well under it. Levers left, not run: en at 0 rather than 0.2 us and the phase-a window 0.2 us
earlier (its reading was within 3% from 1.6 us on sample 1), about 0.4 us; a bench of its own for the
1 MHz row, which the locked rows (figure psrr.psrr_1m_db) do not allow without the steering side.

## What carries the supply tone (design review W10)

Not mended in this round: no circuit changed. The figures of this section were read on the bias cell
before doc/failures.md 42 to 47 (single-stage reference buffers); with the two-stage buffers vcm's own
rejection in bias_start rose from 28.6 to 35.2 dB at tt and vrefin's fell from 47.5 to 31.8 dB, and the
macro's psrr_fc on CI's draw went from 43.8 dB at worst (run G) to 44.4. What the runs show, on sample 1 of CI's draw at tt (run
T05, the two windows at fc of the committed deck, phasors of 24 samples with the line and products beside,
split into A S and B S* as above; mVpp at fc for 50 mVpp of supply):

| node | A S | B S* | abs(A S) + abs(B S*) |
|---|---|---|---|
| vdd | 49.97 mV at -91 deg | 0.003 | 49.97 |
| vcm | 4.32 mV at -89 deg | 0.007 | 4.32 (21.3 dB down) |
| vrefin | 2.08 mV at -72 deg | 0.020 | 2.10 (27.5 dB down) |
| first section's output, common mode | 2.67 mV at 143 deg | 0.065 | 2.73 |
| first section's output, differential | 0.116 mV at 165 deg | 0.008 | 0.124 |
| the macro's output, differential | 0.099 mV at 108 deg | 0.028 | 0.127 (51.9 dB) |

- Each section puts its own differential tone on its output, and the two partly cancel: a section turns
  fc by -90 degrees (H = -j at z = j), so the first section's 0.116 mV reaches the output as 0.116 mV at
  75 deg, and the second section's own part is the difference, 0.063 mV at -163 deg, 122 deg away. Both
  come from mismatch, so over samples they add at any angle: on this sample in phase they would read
  0.18 mV, 48.9 dB; the review's 38.0 dB sample holds 0.63 mV, about 3.5 times this sample's parts
  in phase.
- The differential tone is about 4% of the common-mode tone on the same output (0.116 of 2.67 mV), and the
  output's common mode carries 62% of vcm's tone (the CMFB holds the outputs' common mode to vcm). 4% is
  far above the capacitors' mismatch (0.19 to 0.56% a unit group), so the common mode turns differential
  in a part with more mismatch: the CMFB's sense caps (6 x 6 um, 0.47%) and switches, or the OTA's halves.
  The reference's tone on the outputs' common mode is therefore the first suspect, and vcm's rejection
  (21.3 dB at 10.7 MHz against the vcm_psr row's 20, and 12 to 13 dB at 1 MHz, where the output's
  coupling at fc moved with vcm's swing: doc/failures.md, 51) the first lever, in the bias cell. Not
  checked by a run: an ideal vcm (as doc/failures.md row 18 did for the first references, +6 dB) on this
  sample and on the review's 38.0 dB sample. Later refuted on the wider draw's worst sample: with vcm and
  vrefin ideal it read 40.24 dB against 40.62 (below, 'The path on the worst sample of the wider draw';
  doc/failures.md, 58).
- The clock lines: with clkgen on a quiet rail the review's 38.0 dB sample read 40.1 (design review W10),
  a part of it. Their high level is vdd; a quieter level would cost switch resistance (nsw_ron is 768 Ohm
  at ss_hot against 850) or a reservoir of hundreds of pF, so no change was tried in clkgen.
- A decomposition by supply pin (each block's vdd in turn on a quiet rail, the tone on the others, by
  superposition) was started on this sample outside signoff (ngspice on a copy of run T05's deck with the
  blocks' vdd pins moved): with the bias, clkgen and the sequencer on the quiet rail it had not finished
  its 3.84 us after 1506 s (T05's whole 7.78 us took 836 s) and was stopped; it gave no figure.

## The path on the worst sample of the wider draw (2026-12-25, 10:22 to 11:49 UTC)

Sample 12250024 of the wider draw (SEED_HOLLY), the worst at 40.62 dB, at tt. Each run is a copy of the
deck that `signoff sim signoff/tyrian.toml psrr --corner tt --samples 2 --seed 1225 -j 1` wrote for
its first sample (run.sp and its cells.spice; the extracted section), with `.option seed=12250024`,
run by ngspice on one thread outside the tree, 2 at a time beside 2 to 4 runs of other work (load 5 to
7). One part at a time is made quiet and the output's change is that part's share (superposition: the
tone is 50 mVpp, a small signal). Every run saves the first section's output (m1p, m1n), the
references, the bias lines and the supply besides the output. Each is read as benches/post_psrr.py reads
the two windows at fc (the same meas/tone.py calls: 24 samples, rectangular, a line and the paths'
products beside), split into A S and B S* (worst phase, design review W3) and referred to the gain at fc
of run p0. The variant runs stop 30 ns after the phase-b window (3.84 us, with the step limit of 0.5 ns
unchanged) and take their gain from p0.

p0 reproduces the wider draw's reading of this sample: psrr_fc_db 40.6167 (40.62 in the draw), phase a
45.32, b 41.20, mirror -8.65 dB, gain_fc -0.1054 dB, drift_fc 0.29 dB (benches/post_psrr.py on it).

| run | start (UTC) | seconds | made quiet (the rest on the 50 mVpp tone) | out A S | out B S* | psrr_fc_db |
|---|---|---|---|---|---|---|
| p0 | 10:22 | 934 | nothing (the whole deck, 6.84 us) | 0.336 mV at 100 deg | 0.124 at -127 | 40.62 |
| p2 | 10:38 | 570 | clkgen's vdd pin on a quiet 1.8 V source | 0.242 at 100 | 0.022 at -29 | 45.45 |
| p3 | 10:42 | 541 | bias cell and both sections on the quiet source (clkgen and the sequencer on the tone) | 0.093 at 118 | 0.088 at -129 | 48.71 |
| p4 | 10:48 | 519 | vcm and vrefin ideal: DC sources at p0's levels (0.89943, 0.50169 V) | 0.329 at 104 | 0.151 at -128 | 40.24 |
| p5 | 10:51 | 550 | bias lines ideal: vbn, vbcn DC at p0's levels; vbp, vbcp exactly vdd less p0's drops | 0.221 at 94 | 0.090 at -133 | 44.03 |
| p6 | 10:58 | 559 | both sections' vdd pin and all four bias lines quiet (vcm, vrefin, clkgen on the tone) | 0.070 at 75 | 0.112 at -122 | 48.65 |
| p7 | 11:00 | 573 | the OTAs' devices and their wiring's capacitance to vdd on the quiet source, all four bias lines quiet | 0.153 at 81 | 0.111 at -129 | 45.44 |
| p8 | 11:08 | 585 | vbn and vbcn alone ideal (DC) | 0.235 at 110 | 0.121 at -124 | 42.85 |
| p9 | 11:11 | 530 | vbp and vbcp alone ideal (vdd less p0's drops) | 0.281 at 88 | 0.083 at -132 | 42.65 |
| p1 | 10:32 | 492 | the bias cell alone on the quiet source | 1.512 at 117 | 0.087 at -144 | 29.80 |
| p10 | 11:18 | 536 | nothing: vbn's and vbcn's MIMs to vss four times the area (below) | 0.273 at 93 | 0.120 at -120 | 42.00 |
| p11 | 11:21 | 511 | nothing: as p10, and vbp's MIM to vdd nine times the area (below) | 0.267 at 92 | 0.117 at -106 | 42.18 |
| p12 | 11:28 | 534 | clkgen's vdd pin quiet and the bias lines ideal (p2 and p5 together) | 0.169 at 95 | 0.027 at 56 | 48.01 |
| p13 | 11:38 | 585 | clkgen on the quiet source except the eight final drivers of each phase's lines (p, pb, e, eb, t, tb, r, rb), whose pull-ups and wells stay on vdd | 0.396 at 96 | 0.052 at -126 | 40.85 |

(mVpp at the output for 50 mVpp of supply; angles on the deck's absolute time. p1 is not a part: on a
quiet rail the PMOS gate lines no longer ride with the sections' supply, and the OTAs' sources see the
whole tone, 66 mV of common mode on the outputs; it shows why vbp and vbcp are decoupled to vdd, design
review R4.)

Each part is the base run less the run with that part quiet:

| part | at the output: A S | B S* | alone (dB) | of it, the first section's own (at m1): A S | B S* |
|---|---|---|---|---|---|
| clkgen's supply: the phase lines' levels and edges (p0 - p2) | 0.094 mV at 101 deg | 0.129 at -137 | 46.9 | 0.100 | 0.095 |
| the bias lines' own tone (p0 - p5) | 0.119 at 111 | 0.036 at -113 | 50.1 | 0.040 | 0.034 |
| of it vbn and vbcn (p0 - p8) | 0.113 at 78 | 0.007 at 172 | 52.3 | | |
| of it vbp and vbcp (p0 - p9) | 0.084 at 143 | 0.042 at -117 | 51.9 | | |
| the OTAs' own supply pins, bias lines ideal (p5 - p7) | 0.079 at 119 | 0.023 at 69 | 53.7 | 0.064 | 0.022 |
| the rest of the sections' vdd: the switches' and CMFB's n-wells, the wiring's capacitance to vdd (p7 - p6) | 0.084 at 87 | 0.013 at 138 | 54.2 | 0.074 | 0.012 |
| vcm and vrefin (p0 - p4) | 0.026 at 27 | 0.027 at 51 | 59.4 | 0.014 | 0.029 |

What carries the tone on this sample:
- No single path. Four parts of about the same size (0.08 to 0.12 mV of A S each) add within about 40
  degrees of each other, and clkgen's part brings nearly all of the mirror B S* (0.129 mV against the
  whole output's 0.124; with clkgen quiet the mirror fell from -8.7 to -20.8 dB). Made quiet one at a time, each gains 2 to
  5 dB (p2 +4.8, p5 +3.4, p8 +2.2, p7 against p5 +1.4); the 46 dB aimed at needs at least two of them.
- The references are not the path. With vcm and vrefin ideal (p4) the outputs' common-mode tone fell from
  2.67 to 1.04 mV and psrr_fc read 40.24 dB against 40.62: the differential tone does not come from the
  outputs' common mode through the CMFB or the OTA's halves, as the section above supposed (doc/failures.md,
  58). The references carry 0.03 mV (59 dB alone).
- The first section carries about two thirds: its own tone at m1 is 0.233 mV (A) and 0.103 (B); the
  second section turns it by -91.8 deg at fc (gain 1.003, read in p0's gain window) to 0.233 at 86 deg at
  the output, where the second section's own part is 0.122 at 127 deg (B: 0.103 at -108 against 0.043 at
  -179). The first section's input is the bench's source (1 kOhm and 1 pF a side); the second's is the
  first section's output.
- clkgen's supply also puts tone on the references through the sections' switches (vcm 3.86 mV with clkgen
  on the tone, 2.19 with it quiet), which does not reach the output (p4).
- The bias lines' part splits into vbn and vbcn (1.86 and 2.34 mVpp at fc in p0; decoupled to vss by 0.8
  and 0.45 pF behind diodes of about 10 uA) and vbp and vbcp (which follow vdd to within about 1.05 and
  2.0 mV), 0.113 and 0.084 mV at the output, 65 degrees apart, so that each alone gains about 2 dB (p8
  +2.2, p9 +2.0) and both together 3.4 (p5).

Mends, on this sample (the short deck; none is in the cells):
- In the bias cell (not changed here; copies of the deck's bias subcircuit with MIMs made larger):
  p10 (11:18, 536 s), vbn's MIM to vss 20 x 20 um to 40 x 40 um and vbcn's 15 x 15 to 30 x 30 (about 3.2
  and 1.8 pF): vbn's tone 1.86 to 1.10 mVpp, vbcn's 2.34 to 1.19, psrr_fc 42.00 dB (+1.4; A S 0.273 mV at
  93 deg, B S* 0.120). p11 (11:21, 511 s), the same and vbp's MIM to vdd 10 x 10 to 30 x 30 um (about 1.8
  pF): 42.18 dB (+1.6). Larger decoupling buys about half of what ideal lines give (p5, +3.4). Both
  drift over psrr_settled's 1 dB in the phase-a window (p10 1.14 dB, p11 -1.31; p0 0.22): the window
  opens on the tail of the wake's ring-down (24-sample phasors ending at 1.99, 2.17, 2.36 us read 308, 272,
  268 uV in p0 and 249, 197, 184 in p10), which a smaller tone leaves a larger share of. So neither is a
  mend yet. Not run with them: bias_start, wake, power-down, the section bench, CI's draw.
- Two parts together: p12 (11:28, 534 s), clkgen quiet and the bias lines ideal: 48.01 dB (+7.4; A S
  0.169 mV, B S* 0.027), over the 46 aimed at, with drifts of 1.70 and -1.24 dB in the two windows (the
  same ring-down tail under a smaller tone). These are ideal parts, not circuits: the size of what two
  mends together could give on this sample.
- In clkgen (the largest part and nearly all of the mirror): not tried. p13 splits its part: the phase
  lines' levels (their final drivers' rail, p13 - p2) carry 0.156 mV at 90 deg (A S) and 0.059 (B S*),
  47.3 dB alone, and the edges' timing (the logic before them, p0 - p13) 0.065 at -105 deg and 0.072,
  51.1 dB alone: the two partly cancel in A S and add in B S*, so clkgen's whole part (0.094 and 0.129)
  is smaller than its levels' part. A quieter high level for the lines costs switch resistance or a
  reservoir of hundreds of pF (above); quieting the levels alone, on this sample, would give up the
  cancellation. (p2's and p13's operating points needed gmin stepping, as their logs say; the macro wakes
  from en at 0.2 us in both, its references and bias lines at p0's levels within 0.2 mV in the windows.)
- In the OTA: its share with ideal bias lines is 0.079 mV (53.7 dB alone); not tried.

The slow part after the phase step (psrr_settled): on this sample the windows were settled (drift 0.22
and -0.29 dB). 24-sample phasors every 4 samples after the phase step rise from 0.27 to 0.43 mV and
the window that ends 1.11 us after the step reads 1.1% under the last one; with vcm and vrefin ideal (p4)
the same shape (0.26 to 0.44 mV, 1.6% under the last at 1.11 us), so on this sample the references are
not the slow part. The samples with the large drifts (12250017, 12250031: 7.95 and 7.53 dB) were not run.

Not run: a mend in any cell; CI's draw and the section bench (no cell changed); the other samples of
the wider draw; the review's 38.0 dB sample.

## The solver's tolerance (2026-12-25)

The deck runs at ngspice's default relative tolerance (reltol 1e-3). The reading at fc is the outputs'
differential tone, 0.1 to 0.2 mV for 50 mVpp on vdd, while the nodes sit near 0.5 to 1.3 V, where the
default lets the solver's error reach 0.5 to 1.3 mV a node. Copies of signoff's psrr deck at tt with only
`.option reltol` added (`.option seed` as signoff writes it for CI's samples 4 and 5), run by hand
between about 12:50 and 14:40 UTC side by side with other work, read with benches/post_psrr.py; the
default readings are signoff's own runs of the same deck (`signoff sim signoff/tyrian.toml psrr --corner
tt --samples 8 --seed 0 -j 2`, 14:43 UTC, below) and, for sample 4, a hand copy that read the same
figures. Seconds: run.sp written to the last write of its output.

| sample | reltol | psrr_fc_db | drift_s2a_db | drift_s2b_db | psrr_1m_db | seconds |
|---|---|---|---|---|---|---|
| 4 | 1e-3 (default) | 51.76 | 0.012 | 0.003 | 71.40 | 1212 (hand copy), 1382 (signoff) |
| 4 | 3e-4 | 55.37 | 0.065 | -0.367 | 70.62 | 1459 |
| 5 | 1e-3 (default) | 45.41 | 0.043 | 0.418 | 65.24 | 1504 (signoff) |
| 5 | 3e-4 | 47.18 | 0.205 | -0.003 | not kept | 1491 |
| 5 | 1e-4 | 47.17 | 0.061 | -0.023 | 68.40 | 1741 |
| 2 | 1e-3 (default) | 55.37 | 0.163 | 3.980 | 70.44 | 1609 (signoff) |
| 2 | 3e-4 | 55.55 | -0.106 | -0.185 | 70.86 | 1921 |
| 6 | 1e-3 (default) | 43.25 | 0.228 | -0.007 | 65.13 | 1442 (signoff) |
| 6 | 3e-4 | 44.98 | -0.049 | 0.030 | 64.77 | 1889 |
| 7 | 1e-3 (default) | 45.67 | 0.000 | -1.236 | 63.66 | 1444 (signoff) |
| 7 | 3e-4 | 49.71 | 0.332 | -0.116 | 64.47 | 1901 |

Samples 2, 6 and 7 at 3e-4 are copies of CI run J's decks (its build folder) with only the tolerance
added, run 3 side by side alone on the machine from 18:51 UTC. At 3e-4 the phase-b drifts that miss
psrr_settled at the default go: sample 2 -0.185 dB (3.98 at the default), sample 7 -0.116 (1.24), and
every window of the three is within 0.34 dB; psrr_fc reads 0.2 to 4.0 dB higher (sample 6, the worst of
CI's draw, 44.98 against 43.25). So the phase-b drift of doc/failures.md 61 is at least in part the
solver's: sample 3 (1.12 dB at the default) was not run at 3e-4.

So psrr_fc at the default reads 1.8 and 3.6 dB under the tighter tolerance on these two samples, and at
3e-4 sample 5 agrees with 1e-4 within 0.01 dB; whether 3e-4 has converged on sample 4 too is not shown
(its run at 1e-4 was lost with the machine's restart at about 14:40). The drifts move by up to 0.4 dB
with the tolerance on these two samples (by 4.2 dB on sample 2, below), so psrr_settled reads the solver
as well as the circuit. Every psrr_fc
and psrr_settled figure in this file, CI's and the wider draw's, is a reading at the default, and so
are the part-by-part runs above (W10's paths, whose single effects of 2 to 5 dB are of the same size
as this error). The deck is not changed: 3e-4 costs about 1.2 times the run (1459 and 1491 s against
1212 s beside them), and the runs already took 1382 to 1620 s at the default on this machine at the
time, against signoff's 1800 s time-out (doc/failures.md, 65; signoff/pending, psrr_tolerance).

### CI's draw on today's deck (the cell with vbp's boost)

`signoff sim signoff/tyrian.toml psrr --corner tt --samples 8 --seed 0 -j 2 --out /tmp/runs/lead/psrr_ci`
on the deck of commit ee443bd (the same as CI's), 2026-12-25 14:43 UTC, side by side with the wake draw
of doc/bias.md (8 ngspice on the 8 cores). Figures from each run's post.log.

| sample | psrr_fc_db (worst phase) | phase a | phase b | mirror abs(B/A) dB | drift_s2a_db | drift_s2b_db | drift_fc_db | psrr_1m_db | gain_fc_db | seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 43.31 | 43.58 | 49.58 | -7.7 | -0.001 | -0.508 | 0.508 | 70.12 | -0.070 | 1579 |
| 2 | 55.37 | 57.80 | 56.20 | -12.9 | 0.163 | 3.980 | 3.980 | 70.44 | -0.126 | 1609 |
| 3 | 53.31 | 53.48 | 55.59 | -16.7 | -0.002 | -1.120 | 1.120 | 78.38 | -0.121 | 1620 |
| 4 | 51.76 | 56.10 | 52.74 | -7.5 | 0.012 | 0.003 | 0.041 | 71.40 | -0.204 | 1382 |
| 5 | 45.41 | 58.46 | 45.62 | -0.9 | 0.043 | 0.418 | 0.418 | 65.24 | -0.135 | 1504 |
| 6 | 43.25 | 44.06 | 43.33 | -25.7 | 0.228 | -0.007 | 0.228 | 65.13 | -0.149 | 1442 |
| 7 | 45.67 | 46.26 | 53.38 | -3.7 | 0.000 | -1.236 | 1.236 | 63.66 | -0.175 | 1444 |
| 8 | 47.98 | 53.77 | 49.30 | -0.7 | -0.098 | 0.339 | 0.339 | 77.51 | -0.122 | 1332 |

signoff's verdicts on this run: psrr_fc met on all 8 (43.25 dB at worst, sample 6), psrr_1m met (63.66
dB at worst), psrr_settled missed on 3 of 8 (3.98 dB on sample 2, 1.24 on sample 7, 1.12 on sample 3),
each in the phase-b window; every phase-a window settled (0.228 dB at worst). Against the deck before
vbp's boost (the run of 10:54 UTC, doc/ci-ledger.md, decks) psrr_fc moved by -5.8 dB (sample 1), +10.8
(2), +7.9 (3), +4.8 (4) and -2.0 (5): the boost's devices sit on vbp, vbcp and vbcn outside the pulse
too (their gates and junctions, a part of the bias lines' coupling to vdd that W10's paths count), and
the readings carry the solver's error above, so these moves are not taken apart here.

## The wider draw (make mismatch-wide)

Draw SEED_HOLLY (signoff's --seed 1225; its samples are numbered 12250001 to 12250032, CI's draw with
the default seed is 1 to 8, so none is one of CI's), psrr and image at tt on 32 samples each, on the
extracted section, outside CI:

    nice -n 5 signoff sim signoff/tyrian.toml psrr --corner tt --samples 32 --seed 1225 -j 5
    nice -n 5 signoff sim signoff/tyrian.toml image --corner tt --samples 32 --seed 1225 -j 3

(the commands of `make mismatch-wide`), run 2026-12-25 from 06:01 UTC (image to 07:12, psrr to
07:43) on a tree of this project's cells and decks equal to the commit that records it: the bias
cell with the good-detector at about half the design current and the two-stage reference buffers
(doc/failures.md, 42 to 47), the psrr deck and post of this file. Other simulations shared the machine
(load 5 to 15 on its 8 processors). Figures from each sample's post.log.

psrr:

| sample | psrr_fc_db (worst phase) | phase a | phase b | mirror abs(B/A) dB | psrr_1m_db | gain_fc_db | drift_fc_db |
|---|---|---|---|---|---|---|---|
| 12250001 | 46.74 | 46.91 | 48.50 | -18.8 | 69.8 | -0.172 | 0.11 |
| 12250002 | 45.11 | 46.87 | 45.11 | -19.9 | 63.7 | -0.133 | 0.40 |
| 12250003 | 43.12 | 45.61 | 43.14 | -16.8 | 57.7 | -0.144 | 1.75 |
| 12250004 | 40.81 | 43.23 | 41.57 | -13.2 | 72.3 | -0.152 | 0.20 |
| 12250005 | 48.64 | 48.67 | 50.59 | 18.8 | 66.3 | -0.252 | 0.75 |
| 12250006 | 49.68 | 50.93 | 49.77 | -22.1 | 65.2 | -0.147 | 0.10 |
| 12250007 | 50.28 | 51.69 | 53.20 | -9.1 | 58.1 | -0.172 | 0.59 |
| 12250008 | 40.65 | 43.84 | 41.35 | -11.3 | 63.7 | -0.190 | 0.46 |
| 12250009 | 52.66 | 54.22 | 57.84 | -0.3 | 74.7 | -0.167 | 0.42 |
| 12250010 | 47.71 | 48.24 | 47.94 | -26.9 | 62.5 | -0.124 | 0.06 |
| 12250011 | 49.97 | 50.18 | 63.10 | -0.7 | 69.1 | -0.157 | 2.27 |
| 12250012 | 45.38 | 47.83 | 46.16 | -13.1 | 60.2 | -0.144 | 0.64 |
| 12250013 | 40.90 | 41.34 | 42.93 | -16.0 | 72.1 | -0.151 | 0.04 |
| 12250014 | 45.16 | 47.07 | 47.50 | -9.0 | 71.4 | -0.148 | 1.00 |
| 12250015 | 49.58 | 67.79 | 49.58 | -2.1 | 62.1 | -0.234 | 1.93 |
| 12250016 | 48.48 | 52.04 | 49.09 | -10.9 | 63.8 | -0.163 | 2.38 |
| 12250017 | 55.59 | 57.19 | 59.10 | -6.7 | 63.2 | -0.183 | 7.95 |
| 12250018 | 47.59 | 65.62 | 47.61 | 1.7 | 66.5 | -0.090 | 0.09 |
| 12250019 | 44.83 | 45.04 | 44.84 | -38.3 | 67.3 | -0.157 | 1.50 |
| 12250020 | 41.92 | 46.25 | 41.96 | -12.0 | 67.1 | -0.126 | 0.12 |
| 12250021 | 51.04 | 52.34 | 53.11 | -12.1 | 95.2 | -0.196 | 0.48 |
| 12250022 | 41.79 | 43.93 | 41.87 | -17.7 | 62.9 | -0.116 | 0.72 |
| 12250023 | 49.90 | 50.10 | 55.54 | -9.0 | 82.3 | -0.145 | 1.43 |
| 12250024 | 40.62 | 45.32 | 41.20 | -8.7 | 72.8 | -0.105 | 0.29 |
| 12250025 | 50.58 | 52.79 | 51.42 | -13.5 | 60.4 | -0.175 | 0.19 |
| 12250026 | 46.23 | 46.56 | 51.41 | -9.1 | 61.9 | -0.127 | 0.56 |
| 12250027 | 49.03 | 49.06 | 59.41 | -5.2 | 70.6 | -0.095 | 0.20 |
| 12250028 | 59.21 | 63.03 | 61.17 | -4.1 | 75.5 | -0.133 | 0.73 |
| 12250029 | 59.40 | 62.50 | 61.09 | 7.6 | 67.7 | -0.189 | 1.44 |
| 12250030 | 47.20 | 47.33 | 50.71 | -13.3 | 81.3 | -0.122 | 0.62 |
| 12250031 | 53.56 | 58.95 | 54.43 | 6.0 | 64.4 | -0.146 | 7.53 |
| 12250032 | 50.66 | 53.09 | 51.62 | -12.3 | 63.1 | -0.099 | 2.03 |

psrr_fc met its 40 dB on all 32 samples: 40.62 dB at worst (sample 12250024; 40.65 at 12250008, 40.81 at 12250004), 11 of
the 32 under the 46 dB aimed at, psrr_1m 57.7 dB at worst against 40. drift_fc (psrr_settled, at most 1
dB) is over 1 dB on 11 samples, 1.00 to 7.95 dB, nine of them in the phase-b window (the slow part after
the phase step, above) and two in phase a (1.00 and 7.53 dB); their psrr_fc readings (43.1 to 59.4 dB) are not settled readings, and the
margin of the worst settled one, 40.62 dB, is thin. Not mended: the supply tone's path above (design
review W10).

image: every one of the 32 samples met its row, -49.57 to -47.35 dBc against -40 (sample 12250015 the
worst; each window's drift under 0.009 dB):

| sample | image_dbc |
|---|---|
| 12250001 | -49.21 |
| 12250002 | -48.39 |
| 12250003 | -49.06 |
| 12250004 | -48.40 |
| 12250005 | -48.81 |
| 12250006 | -48.99 |
| 12250007 | -48.48 |
| 12250008 | -48.46 |
| 12250009 | -49.22 |
| 12250010 | -48.83 |
| 12250011 | -48.24 |
| 12250012 | -48.74 |
| 12250013 | -49.19 |
| 12250014 | -48.67 |
| 12250015 | -47.35 |
| 12250016 | -48.10 |
| 12250017 | -49.20 |
| 12250018 | -47.77 |
| 12250019 | -49.15 |
| 12250020 | -49.07 |
| 12250021 | -48.60 |
| 12250022 | -49.18 |
| 12250023 | -48.28 |
| 12250024 | -48.82 |
| 12250025 | -49.25 |
| 12250026 | -48.13 |
| 12250027 | -48.82 |
| 12250028 | -49.41 |
| 12250029 | -49.57 |
| 12250030 | -49.08 |
| 12250031 | -49.00 |
| 12250032 | -49.36 |

CI's own draw at tt on the same tree (`signoff sim signoff/tyrian.toml psrr --corner tt -j 8`,
2026-12-25 07:06 UTC): psrr_fc 44.43 to 56.10 dB (sample 2 the worst), psrr_1m 58.5 to 74.4 dB,
drift_fc 0.08 to 0.94 dB on seven samples and 2.17 dB on sample 5 (psrr_settled, signoff/pending).

An earlier start of this draw, on the bias cell before doc/failures.md 42 to 47 (single-stage reference
buffers, the detector at 85% of the design current) and the same psrr deck, was stopped after 12
samples: sample 12250009 read 9.3 dB and sample 12250012 -36.9 dB (its output at fc 75 dB down: it
never woke, design review W9), the rest 42.7 to 49.6 dB. On today's bias cell the same two samples read
52.66 and 45.38 dB.
