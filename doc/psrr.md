# Supply rejection: the psrr bench, its readings, and the wider draw

What the psrr bench measures and how (benches/psrr.sp, benches/post_psrr.py, meas/tone.py), the runs
that shaped it, and what still carries the supply tone into the signal path. Every run here is outside
CI, at tt, one mismatch sample at a time (`signoff sim signoff/tyrian.toml psrr --corner tt --samples 2
-j 1`, stopped after its first sample: sample 1 of CI's own draw, seed 0, so that runs compare), on the
extracted section. Seconds are wall-clock seconds of the whole `signoff sim` up to the end of the sample's
post, on this machine while four to six other ngspice runs shared its 8 cores (load 6 to 8).

## The bench

One run a sample, four segments, the input tone last (design review V2):

| segment | from | supply | input | window |
|---|---|---|---|---|
| 10.7 MHz, phase a | 0.61 us (en at 0.2 us) | 50 mVpp at fc, rising zeros on rising clk edges | none | s2a: the last 24 samples before 2.37 us |
| 10.7 MHz, phase b | 2.37 us | the same, 90 degrees later | none | s2b: the last 24 samples before 3.81 us |
| 1 MHz | 3.81 us | 50 mVpp at 1 MHz, 2.5 periods | none | s1: 4.21 to 6.31 us, Hann |
| gain | 6.31 us | quiet | 200 mVpp at fc | g: the last 24 samples, from 7.19 us |

Segment changes fall on the supply tones' zeros (at the phase step, where the two phases are equal), so
no change steps the supply. The record is 7.78 us (run G's deck: 7.95 us).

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

RESULTS

### Run time (design review W2)

RESULTS

## What carries the supply tone (design review W10)

RESULTS

## The wider draw (make mismatch-wide)

RESULTS
