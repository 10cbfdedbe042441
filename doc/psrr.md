# Supply rejection: the psrr bench, its readings, and the wider draw

What the psrr bench measures and how (benches/psrr.sp, benches/post_psrr.py, meas/tone.py), the runs
that shaped it, and what still carries the supply tone into the signal path. Every run here is outside
CI, at tt, one mismatch sample at a time (`signoff sim signoff/tyrian.toml psrr --corner tt --samples 2
-j 1`, stopped after its first sample: sample 1 of CI's own draw, seed 0, so that runs compare), on the
extracted section. Seconds are wall-clock seconds of the whole `signoff sim` up to the end of the sample's
post, on this machine while 4 to 9 other ngspice runs of other work shared its 8 cores (load 5 to 10).

## The bench

One run a sample, three segments, the supply tone at 10.7 MHz first while the macro wakes, the input tone
last (design review V2):

| segment | from | supply | input | windows |
|---|---|---|---|---|
| 10.7 MHz, phase a | 0.61 us (en at 0.2 us) | 50 mVpp at fc, rising zeros on rising clk edges | none | s2a: the last 24 samples before 2.37 us |
| 10.7 MHz, phase b | 2.37 us | the same, 90 degrees later | none | s2b: the last 24 samples before 3.81 us |
| gain and 1 MHz | 3.81 us to 6.81 us | 50 mVpp at 1 MHz | 200 mVpp at fc | g: 24 samples from 4.69 us; s1: 4.71 to 6.81 us, Hann |

Segment changes fall on the supply tones' zeros (at the phase step, where the two phases are equal), so
no change steps the supply. The record is 6.84 us (run G's deck: 7.98 us). The windows at fc read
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
  sample and on the review's 38.0 dB sample.
- The clock lines: with clkgen on a quiet rail the review's 38.0 dB sample read 40.1 (design review W10),
  a part of it. Their high level is vdd; a quieter level would cost switch resistance (nsw_ron is 768 Ohm
  at ss_hot against 850) or a reservoir of hundreds of pF, so no change was tried in clkgen.
- A decomposition by supply pin (each block's vdd in turn on a quiet rail, the tone on the others, by
  superposition) was started on this sample outside signoff (ngspice on a copy of run T05's deck with the
  blocks' vdd pins moved): with the bias, clkgen and the sequencer on the quiet rail it had not finished
  its 3.84 us after 1506 s (T05's whole 7.78 us took 836 s) and was stopped; it gave no figure.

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
