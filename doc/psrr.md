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

Not mended in this round: no circuit changed. What the runs show, on sample 1 of CI's draw at tt (run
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

`make mismatch-wide` on the deck and post of commit 0819f89 (unchanged since), started 2026-12-25
06:17 UTC at `nice -n 19`, one sample at a time, beside 8 to 9 other ngspice runs of other work: psrr and
image at tt over 32 samples of the draw named SEED_HOLLY (signoff's --seed 1225; its samples are
numbered 12250001 to 12250032, CI's draw with seed 0 is 1 to 8). Each psrr sample took about 10 minutes.
Figures from each finished sample's folder by the post alone (`SIGNOFF_DIR=build/wide/holly/spec/psrr/
tt_sample_N python3 benches/post_psrr.py`); time is when its waveform was written (UTC):

| sample | psrr_fc_db (worst phase) | phase a | phase b | mirror abs(B/A) dB | psrr_1m_db | gain_fc_db | drift_fc_db | drift at 1 MHz | written |
|---|---|---|---|---|---|---|---|---|---|
| 12250001 | 42.7387 | 44.5600 | 47.3888 | -0.2638 | 67.4255 | -0.1840 | 7.9910 | -4.4100 | 06:36 |
| 12250002 | 44.3771 | 48.9978 | 45.9039 | -3.8976 | 60.6523 | -0.1332 | 0.0531 | -1.1970 | 06:27 |
| 12250003 | 45.8515 | 47.4376 | 48.5327 | -9.1558 | 66.1822 | -0.1566 | 0.1446 | 4.3926 | 06:54 |
| 12250004 | 47.6267 | 47.9322 | 54.5125 | -6.7479 | 78.5261 | -0.1382 | 3.7331 | 2.2502 | 06:45 |
| 12250005 | 43.4103 | 43.4965 | 45.7219 | -17.0380 | 78.6761 | -0.2585 | 0.2707 | 1.2520 | 07:02 |

Stopped at 07:03 UTC, so that it does not run beside the CI run: psrr had finished on samples 1 to 5 and was running sample 6; psrr's other 27 samples (6 to 32) and all 32 image samples did not run. Settled (drift_fc_db under 1 dB): 12250002, 12250003 and 12250005, at 44.4, 45.9 and 43.4 dB, against the row's 40 and the 46 aimed at; unsettled: 12250001 and 12250004 (below). Rerun it with make mismatch-wide.

Sample 12250001 wakes late: the output at fc still rang at 2.7 to 3.4 mV from 1.2 to 1.6 us (sample 1 of
CI's draw: 0.6 mV at 1.4 us) and fell to its steady 0.21 mV only at about 2.0 us, so the phase-a window
(1.81 to 2.37 us) drifted 8.0 dB and its psrr_fc (42.7 dB) is not a settled reading. psrr_settled fails
it, as it should: the phase-a window sits 1.2 us after a normal release, and a release delayed by a late
bias_ok (design review W9) eats that margin. The cure is W9's (a good-detector that does not hold the
start-up under mismatch); the bench's other one would be a later phase-a window, which costs the record
time that W2 asks back.

Sample 12250004 wakes normally (0.23 mV at fc by 1.4 us), but after the phase step the output at fc kept
moving for longer than the window waits: 0.165 mV at 2.34 to 2.87 us, 0.045 at 2.71 to 3.25, 0.038 at
2.90 to 3.44, 0.093 at 3.27 to 3.81, its phase turning by about 80 degrees over the last 0.75 us, as if a
part about 0.3 MHz off fc were still decaying. The phase-b window drifted 3.7 dB. This is the slow part
after the phase step that the settled-windows section leaves unexplained; on this sample it outlasts the
0.88 us wait. psrr_settled fails it.
