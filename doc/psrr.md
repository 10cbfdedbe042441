# Supply rejection: the psrr benches, their readings, and the draws

What CI's psrr bench measures and how (benches/psrr.sp, benches/post_psrr.py, meas/supply.py,
meas/tone.py), the short deck of the psrr_fc row's draws outside CI (benches/psrr_fc_short.sp, `make
psrr-draw`), what carries the supply tone into the signal path under mismatch, and the draws. The circuit
is the one of this commit (the OTA's sinks at L 1) unless a section names another. The runs of 'The bench'
to 'Run time' were made while the deck took shape (2026-12-25), outside CI, at tt, one mismatch sample at
a time (`signoff sim signoff/tyrian.toml psrr --corner tt --samples 2 -j 1`, stopped after its first
sample: sample 1 of CI's own draw, seed 0, so that runs compare), on the extracted section. Seconds are
wall-clock seconds of the whole `signoff sim` up to the end of the sample's post, on this machine while
4 to 9 other ngspice runs of other work shared its 8 cores (load 5 to 10).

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

## The short deck and its draws (make psrr-draw)

CI's deck reads psrr_fc at ngspice's default tolerance on 8 samples, and a reading there is not
converged (below, 'The solver's tolerance'). The psrr_fc row's draws outside CI run a deck of its own,
benches/psrr_fc_short.sp, with benches/post_psrr_fc_short.py (the same window reading as CI's, in
meas/supply.py), in benches/psrr_draw.toml, by `make psrr-draw`:

- the 10.7 MHz supply tone and nothing else: phase a from en's rise, phase b from 2.18 us (where the two
  phases are equal, so that the supply does not step) to the end, 3.83 us in all, no input tone and no
  1 MHz segment;
- windows of 24 samples (as CI's): s2a from 1.62 us after en (ready rises about 0.6 us after en), s2b
  from 1.05 us after the phase step, where the step's ring-down (the cascade's envelope of at most
  sqrt(2) times the tone, tau = 127 ns) is 0.34% of the tone, 0.03 dB;
- reltol 3e-4 (at it, CI's sample 5 read within 0.01 dB of 1e-4; below);
- the rejection referred to gain_ref_db, the macro's gain at fc at tt without mismatch (the response
  bench's gain_db on the same circuit: -0.1228 dB with the sinks at L 1, -0.1207 dB before, sims of
  2026-12-26 09:02 UTC), since the deck has no input tone. Over mismatch samples the gain at fc moved
  by about +-0.1 dB (CI's 8 and the wider draw's 32 below, -0.07 to -0.25 dB);
- rows (benches/psrr_draw.toml): psrr_fc_draw, psrr_fc (worst supply phase) at least 40 dB on 32
  samples of a draw that CI does not use; psrr_fc_draw_margin, the same at least 42 dB; and
  psrr_fc_draw_settled, the larger change of the output's tone between the halves of either window at
  most 43 uVpp, 1 dB of the output at 42 dB of rejection (392 uVpp). Each window also prints its drift in
  dB (drift_s2a_db, drift_s2b_db); a tone of a few uV, far above the row, can drift by several dB and
  a few uV (sample 12270008 below: 5.0 uVpp, -8.2 dB).

The draw is SEED_WREN (signoff's --seed 1227; samples 12270001 to 12270032; CI draws with the default
seed, 1 to 8). The first draw at 1e-4 with windows of 48 samples (4.95 us) was stopped by signoff's
30-minute time-out on every run of its first seven (about 1750 to 2080 s a run beside eight others;
doc/failures.md, 68); the deck was then shortened to the above and the bench given 45 minutes
(`minutes`, outside CI).

### The draw on the sinks at L 0.5 (the circuit of commit e2062cf)

`nice -n 5 signoff sim benches/psrr_draw.toml psrr_fc_short --corner tt --samples 32 --seed 1227 -j 6
--out /tmp/w/draw_base`, 2026-12-26 08:53 to 10:23 UTC, in a clone of e2062cf with this deck, post and
configuration added and gain_ref_db -0.125 (0.004 dB under that circuit's own -0.1207), beside up to six
other simulations (10 to 12 ngspice on the 8 cores; 703 to 1101 s a run). Figures from each sample's
post.log; drift_fc_uvpp from benches/post_psrr_fc_short.py as committed, run again on each run folder
(the same psrr figures to 1e-3 dB; the run's own post printed the drifts in dB only, and its
configuration had psrr_fc_draw and a settled row on the drifts in dB, not psrr_fc_draw_margin).

| sample | psrr_fc_db (worst phase) | phase a | phase b | mirror abs(B/A) dB | out_fc_uvpp | drift_s2a_db | drift_s2b_db | drift_fc_uvpp |
|---|---|---|---|---|---|---|---|---|
| 12270001 | 57.10 | 58.08 | 58.70 | -15.1 | 68.8 | -1.252 | -0.857 | 8.7 |
| 12270002 | 43.42 | 43.47 | 43.42 | -50.7 | 332.5 | -0.057 | 0.002 | 2.2 |
| 12270003 | 46.63 | 46.80 | 46.92 | -31.3 | 229.7 | -0.016 | 0.063 | 1.6 |
| 12270004 | 44.59 | 44.59 | 44.74 | -40.5 | 290.6 | 0.057 | 0.111 | 3.7 |
| 12270005 | 47.95 | 47.95 | 48.19 | -37.1 | 197.4 | 0.452 | -0.017 | 10.2 |
| 12270006 | 46.44 | 46.45 | 46.64 | -38.7 | 234.7 | -0.134 | 0.038 | 3.5 |
| 12270007 | 51.12 | 51.17 | 51.57 | -30.7 | 137.0 | 0.140 | -0.429 | 6.3 |
| 12270008 | 79.96 | 80.00 | 86.02 | 9.3 | 5.0 | -8.217 | -1.370 | 6.7 |
| 12270009 | 44.37 | 44.41 | 44.65 | -34.4 | 298.2 | -0.070 | -0.060 | 2.4 |
| 12270010 | 50.97 | 51.67 | 51.04 | -26.9 | 139.4 | 0.029 | 0.055 | 0.9 |
| 12270011 | 57.79 | 57.96 | 58.04 | -32.1 | 63.6 | 0.109 | 0.130 | 0.9 |
| 12270012 | 42.41 | 42.60 | 42.44 | -37.4 | 373.7 | -0.056 | -0.123 | 5.3 |
| 12270013 | 47.43 | 47.59 | 47.70 | -31.7 | 209.6 | -0.083 | 0.009 | 2.0 |
| 12270014 | 48.53 | 48.84 | 48.56 | -34.6 | 184.5 | 0.009 | 0.035 | 0.7 |
| 12270015 | 48.48 | 49.31 | 48.59 | -25.2 | 185.6 | 0.228 | 0.085 | 4.4 |
| 12270016 | 46.44 | 46.50 | 46.68 | -35.5 | 234.7 | 0.064 | 0.018 | 1.7 |
| 12270017 | 57.73 | 58.10 | 57.97 | -28.8 | 64.0 | -0.589 | 0.281 | 4.2 |
| 12270018 | 50.67 | 51.10 | 50.74 | -30.5 | 144.3 | -0.648 | -0.494 | 10.4 |
| 12270019 | 48.24 | 48.24 | 48.94 | -27.9 | 190.9 | 0.174 | 0.032 | 3.8 |
| 12270020 | 45.00 | 45.21 | 45.23 | -31.9 | 277.0 | -0.068 | -0.253 | 7.8 |
| 12270021 | 43.93 | 44.32 | 44.02 | -31.2 | 313.5 | 0.117 | -0.115 | 4.1 |
| 12270022 | 57.44 | 58.30 | 57.90 | -21.7 | 66.2 | -0.555 | 0.342 | 4.0 |
| 12270023 | 50.65 | 51.59 | 50.79 | -23.8 | 144.7 | 0.076 | 0.004 | 1.1 |
| 12270024 | 48.47 | 48.93 | 48.92 | -25.2 | 185.8 | -0.207 | -0.302 | 6.1 |
| 12270025 | 50.96 | 51.30 | 51.21 | -29.1 | 139.6 | 0.278 | -0.035 | 4.5 |
| 12270026 | 47.99 | 48.51 | 48.26 | -26.5 | 196.4 | -0.097 | -0.026 | 2.1 |
| 12270027 | 50.12 | 50.41 | 50.32 | -31.0 | 153.6 | -0.185 | 0.069 | 3.1 |
| 12270028 | 44.84 | 45.01 | 45.02 | -33.9 | 282.3 | -0.086 | 0.011 | 2.7 |
| 12270029 | 51.36 | 51.43 | 52.00 | -27.6 | 133.2 | 0.050 | -0.049 | 0.8 |
| 12270030 | 53.54 | 53.56 | 54.08 | -29.9 | 103.7 | 0.668 | -0.324 | 7.6 |
| 12270031 | 45.23 | 45.30 | 45.31 | -41.0 | 270.0 | 0.018 | 0.051 | 1.6 |
| 12270032 | 50.94 | 51.29 | 50.94 | -33.7 | 139.9 | -0.208 | 0.082 | 3.2 |

psrr_fc_draw met on all 32: 42.41 dB at worst (sample 12270012), none under 42, 8 under 46. The draw
did not find a sample under 40 dB. Every sample's windows settled within 10.4 uVpp (psrr_fc_draw_settled,
43); in dB the drifts exceed 1 on two samples whose tone is small (12270008, 5.0 uVpp: -8.2 dB;
12270001, 68.8 uVpp: -1.25 dB).

### The draw on the sinks at L 1 (this commit)

`nice -n 5 signoff sim benches/psrr_draw.toml psrr_fc_short --corner tt --samples 32 --seed 1227 -j 4
--out /tmp/w/draw_L1`, 2026-12-26 09:11 to 11:21 UTC, on the cells and section of this commit (gain_ref_db
-0.1228), beside six to eight other simulations (10 to 12 ngspice on the 8 cores; 785 to 1241 s a run),
with the same configuration as the draw above. Figures from each sample's post.log; drift_fc_uvpp as
above. The sinks' length adds no device, so each
sample carries the same draw of every device as the sample of the same number above (the sinks' own
threshold spread is the one of their larger area).

| sample | psrr_fc_db (worst phase) | phase a | phase b | mirror abs(B/A) dB | out_fc_uvpp | drift_s2a_db | drift_s2b_db | drift_fc_uvpp |
|---|---|---|---|---|---|---|---|---|
| 12270001 | 52.93 | 52.95 | 53.79 | -25.9 | 111.2 | 0.077 | -0.060 | 1.0 |
| 12270002 | 50.12 | 50.91 | 50.39 | -23.9 | 153.8 | 0.163 | 0.011 | 2.6 |
| 12270003 | 51.62 | 52.10 | 51.63 | -30.9 | 129.4 | -0.068 | 0.031 | 1.0 |
| 12270004 | 54.90 | 55.49 | 54.96 | -28.5 | 88.7 | -0.058 | 0.219 | 2.2 |
| 12270005 | 51.25 | 51.78 | 51.26 | -30.2 | 135.0 | 0.225 | 0.415 | 6.6 |
| 12270006 | 56.32 | 56.49 | 58.29 | -17.8 | 75.3 | 0.626 | -1.304 | 8.5 |
| 12270007 | 47.58 | 47.59 | 48.11 | -30.4 | 205.9 | -0.107 | 0.345 | 7.7 |
| 12270008 | 60.33 | 64.51 | 60.79 | -10.3 | 47.4 | 3.845 | 1.157 | 13.3 |
| 12270009 | 52.04 | 52.05 | 52.52 | -31.1 | 123.2 | -0.061 | 0.422 | 5.6 |
| 12270010 | 55.12 | 55.37 | 55.93 | -23.8 | 86.5 | 0.361 | -0.315 | 3.6 |
| 12270011 | 54.80 | 54.80 | 56.58 | -19.8 | 89.7 | -0.104 | 0.041 | 1.1 |
| 12270012 | 48.30 | 49.12 | 48.35 | -25.8 | 189.6 | -0.052 | 0.046 | 1.0 |
| 12270013 | 49.57 | 49.83 | 49.76 | -31.6 | 163.7 | 0.006 | 0.001 | 0.1 |
| 12270014 | 54.12 | 54.77 | 54.38 | -25.1 | 97.1 | 0.433 | -0.266 | 4.4 |
| 12270015 | 49.81 | 50.36 | 49.82 | -29.8 | 159.4 | -0.006 | -0.507 | 9.4 |
| 12270016 | 49.51 | 49.52 | 49.58 | -46.8 | 164.9 | -0.195 | -0.076 | 3.7 |
| 12270017 | 47.68 | 47.84 | 48.34 | -26.2 | 203.7 | -0.083 | -0.057 | 1.9 |
| 12270018 | 52.00 | 52.06 | 52.86 | -25.4 | 123.8 | 0.150 | -0.349 | 4.5 |
| 12270019 | 47.77 | 48.15 | 48.33 | -24.8 | 201.6 | -0.009 | 0.112 | 2.4 |
| 12270020 | 53.72 | 53.87 | 53.73 | -41.3 | 101.6 | -0.351 | -1.049 | 12.6 |
| 12270021 | 49.74 | 49.76 | 49.92 | -38.6 | 160.6 | 0.162 | 0.208 | 3.8 |
| 12270022 | 53.59 | 54.60 | 53.96 | -21.5 | 103.1 | 0.110 | -0.911 | 10.7 |
| 12270023 | 51.20 | 51.43 | 51.26 | -35.6 | 135.8 | 0.284 | 0.055 | 4.3 |
| 12270024 | 52.99 | 54.48 | 53.04 | -20.9 | 110.5 | -0.180 | 0.203 | 2.5 |
| 12270025 | 49.90 | 49.93 | 50.65 | -26.9 | 157.7 | -0.484 | -0.211 | 8.7 |
| 12270026 | 54.13 | 55.41 | 54.34 | -20.9 | 96.9 | -0.005 | -0.088 | 1.0 |
| 12270027 | 47.30 | 47.41 | 47.71 | -30.3 | 212.8 | -0.146 | 0.328 | 7.7 |
| 12270028 | 50.65 | 50.92 | 50.96 | -29.3 | 144.6 | 0.001 | -0.028 | 0.4 |
| 12270029 | 54.70 | 54.92 | 54.77 | -35.4 | 90.7 | 0.257 | -0.088 | 2.7 |
| 12270030 | 51.13 | 51.22 | 51.74 | -27.8 | 136.8 | -0.086 | 0.059 | 1.3 |
| 12270031 | 49.69 | 51.02 | 50.03 | -19.7 | 161.6 | 0.034 | -0.097 | 1.7 |
| 12270032 | 48.78 | 48.85 | 49.53 | -26.4 | 179.4 | 0.171 | -0.002 | 3.4 |

psrr_fc_draw met on all 32: 47.30 dB at worst (sample 12270027), the least of the draw above 42
(psrr_fc_draw_margin) and above the 46 dB that the plan's error budget aims at; 47.30 to 60.33 dB against
42.41 to 79.96 at L 0.5. The spread narrowed (sigma of the readings 2.98 dB against 6.9) as the mismatch
part shrank and the part without mismatch (142 uVpp, 50.8 dB) now sets most of each reading. Every
sample's windows settled within 13.3 uVpp (psrr_fc_draw_settled, 43); in dB three drifts exceed 1, on
12270008 (47.4 uVpp, 3.85 dB), 12270006 (-1.30) and 12270020 (-1.05).

## What carries the supply tone under mismatch (2026-12-26)

Runs of the short deck's first segment alone (benches/psrr_fc_short.sp with the supply tone at phase a
to the end, stopped 30 ns after window s2a: 2.21 us), at tt without mismatch (`.param MC_MM_SWITCH=0` in
a copy of the deck that signoff wrote for the draw, run by ngspice outside signoff, eight side by side,
530 to 600 s each), in which section 1 is a copy of the extracted section (build/extracted/
section_sim.spice) with one change: one MOSFET's gate behind a 5 mV source (a threshold offset of 5 mV),
or one group of MIM units 2% wider (about 1.8% of its capacitance). The change of the output's phasor at
fc against the run without any change is that device's sensitivity; scaled to one standard deviation of
that device's mismatch in the kit's model (threshold: A / sqrt(W L), A = 3.36 mV um for nfet_01v8, 5.46
for nfet_01v8_lvt, 10.89 for pfet_01v8_lvt; MIM: 2.8% / sqrt(area in um2)), and by sqrt(n) for the n
devices of that role in a section (each alike), it is that role's rms share of the output's tone at fc
(uVpp, for 50 mVpp of supply; section 1 only: section 2 adds its own).

| role (one device of side p of section 1) | change | output's change (uVpp) | angle (deg) | one sigma | n | rms share (uVpp) |
|---|---|---|---|---|---|---|
| OTA sink, vbn half (W 45 L 0.5) | 5 mV | 365.9 | 52 | 0.71 mV | 2 | 73.2 |
| OTA sink, cmc half (W 45 L 0.5) | 5 mV | 447.6 | 157 | 0.71 mV | 2 | 89.6 |
| OTA PMOS source (W 250 L 1) | 5 mV | 151.3 | 144 | 0.69 mV | 2 | 29.5 |
| OTA input device (W 200 L 0.5) | 5 mV | 36.8 | 80 | 1.09 mV | 2 | 11.3 |
| OTA NMOS cascode | 5 mV | 14.7 | 72 | 0.34 mV | 2 | 1.4 |
| OTA PMOS cascode | 5 mV | 4.3 | 168 | 0.94 mV | 2 | 1.2 |
| CI (4 units, array A) | 1.8% | 33.8 | 28 | 0.28% | 6 | 12.9 |
| C (9 units, array A) | 1.8% | 44.7 | 150 | 0.19% | 6 | 11.4 |
| CD (4 units, array A) | 1.8% | 12.1 | -132 | 0.28% | 6 | 4.6 |
| CMFB sense cap | 1.8% | 1.2 | -116 | 0.47% | 2 | 0.4 |
| summing-side switch (nsw, W 6) | 5 mV | 0.2 | 5 | 5.75 mV | 36 | 1.4 |
| signal switch, nfet / pfet (W 30) | 5 mV | 0.6 / 0.7 | | 2.6 / 3.4 mV | 12 | 1.1 / 1.6 |
| CMFB charge / connect switch | 5 mV | 0.2 / 0.1 | | 19.9 / 10.0 mV | 6 | 2.4 / 0.5 |

So the switches' mismatch carries next to nothing (the supply's tone on the phase lines moves every
switch's charge alike), and the OTA's NMOS sinks carry most of it: 117 of the 121 uVpp (rss) of section
1. A sink's current follows the common-mode tone on its gate with its gm, and the two sides' gm differ
by their threshold mismatch over their overdrive (0.12 V at L 0.5, tt): the cmc half sees the CMFB's
answer to every common-mode disturbance on the outputs (the PMOS sources' share of the supply tone, the
phase lines' charge, the junctions to the n-wells), the vbn half the bias cell's tone on vbn (1.7 mVpp
for 50 mVpp at fc in the macro, read in the run with the sinks at L 1.5 below, which saved the bias
lines). The PMOS sources turn vbp's small tracking error (0.7 mVpp in the same run) the same way.

Without mismatch the output still carries 118.7 uVpp at 110 deg (52.4 dB of rejection). That part is
the same in every sample, and it comes from the extracted section's wiring capacitance, which is not the
same on the two sides: with every parasitic capacitor of the section replaced by the mean of itself and
its mirror (side p and side n swapped) in both sections, the output read 0.0 uVpp. By groups (only that
group's capacitors made symmetric; the part taken away, as a phasor):

| capacitors made symmetric | output (uVpp) | part taken away (uVpp) |
|---|---|---|
| all | 0.0 | 118.7 |
| those of the OTA's inner nets (folds, sources, tail, enb) | 56.5 | 101.8 |
| of them: the folds' | 102.2 | 42.1 |
| of them: the PMOS sources' and the tail's | 98.6 | 22.6 |
| of them: the rest (enb) | 69.4 | 49.8 |
| those between the arrays' plates | 63.6 | 58.2 |
| the arrays' plates to vss | 128.6 | 31.6 |
| the arrays' other nets | 111.2 | 22.5 |
| the CMFB's and cmc | 132.2 | (13.5 added) |
| the section's ports (sp, sn, outputs, inputs) | 136.6 | (17.9 added) |

The largest single differences: sp to vss 35.1 fF against sn's 17.3, sn to en 16.5 against sp's 2.0,
sn to the OTA's enb 5.2 against 0.5, vbn to foldn 7.2 against foldp's 3.7 (the sinks' rows carry the
tracks vss, foldp, foldn, vbn, cmc in that order over both rows), outn to vcm 15.2 against outp's 24.4.
The summing nodes' totals to those quiet nets are close (sp 37.6 fF to vss, en and enb, sn 39.0), so
making one group symmetric alone can add to the output.

What the sinks' length does (the same runs, the sinks and their replicas in the bias cell at another
length; the same three roles' rms shares):

| sinks | without mismatch (uVpp) | vbn half | cmc half | PMOS source | rss of the three |
|---|---|---|---|---|---|
| L 0.5 (before) | 118.7 | 73.2 | 89.6 | 29.5 | 118.5 |
| L 1 | 142.0 | 18.0 | 39.9 | 27.2 | 51.5 |
| L 1.5 | 176.4 | 11.8 | 23.5 | 27.9 | 38.4 |
| L 0.5, the sections' bias lines from ideal sources | 141.8 | 44.7 | 54.7 | 30.8 | 77.0 |

Worst of 32 samples, estimated from these figures: the output is the part without mismatch plus a
complex Gaussian part whose power is twice section 1's (the listed roles, both sections alike); 4000
draws of 32 samples each (numpy, seed 1) give the worst sample's rejection, median and 10th to 90th
percentile: L 0.5 41.9 dB (40.3 to 43.3), L 1 45.5 dB (44.3 to 46.5), L 1.5 44.9 dB (44.0 to 45.8). At L
0.5 0.23% of the samples fall under 40 dB (a draw of 32 holds one in 7% of the draws, and its worst is
under 42 dB in 54%); at L 1 none of the 128,000. An estimate, not a reading: it leaves out the bias cell's and clkgen's mismatch and takes section 2 as
section 1. L 1 keeps the sink rows as wide as the cascodes' row (40 fingers of L 1) in the drawn OTA;
L 1.5 would not fit its width.

## Earlier part-by-part runs (the circuit before the sinks at L 1)

On 2026-12-25, runs that made one part of the supply quiet at a time (clkgen's rail, the bias lines, the
references, the OTAs' supply pins) on CI's sample 1 and on the wider draw's worst sample found no single
path: each part alone moved psrr_fc by 2 to 5 dB, and the references were not the path (doc/failures.md
57 to 59). Those runs did not vary the devices' mismatch; the section above, which does, finds where the
tone turns differential, and supersedes them.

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
