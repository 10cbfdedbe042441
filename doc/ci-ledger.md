# CI ledger

What `signoff run signoff/tyrian.toml` costs, bench by bench (design review R10: CI within 30 minutes on
8 cores). Seconds are wall-clock seconds of each ngspice run, read from the run folders'
timestamps (start: run.sp written; end: run.log last written) under build/signoff/tyrian/spec/, with 8
runs in parallel on this machine (nproc 8). Simulated us is the length of each transient.

## CI run of 2026-12-25 17:01 UTC (`.ci/run` on a clean clone of commit 497eb3d, empty HOME): SIGNOFF OPEN (run J)

The decks of 2026-12-25 (wake 7.65 us, now at a 0.5 ns step limit after the 2 ns limit's fault,
doc/failures.md 64; psrr re-timed, 6.83 us), vbp's boost in the bias cell. Nothing else ran on the
machine (nproc 8); the runs of other work had ended by 17:01 and the next started at 18:28, after it.
.ci/run took 5163 s (86.0 minutes, 17:01:40 to 18:27:43), and make check printed signoff/pending after
signoff's verdict, so signoff exited 0: pip, the build and pytest (381 passed) first;
signoff/section.toml SIGNOFF PASS (its spec group 197 s, the layout fault caught); signoff/tyrian.toml
SIGNOFF OPEN (spec group 4653 s, 45 of 54 items passed, every failed item on the pending list; faults
245 s, 3 of 3 caught). Seconds as above (run.sp written to run.log last written).

| bench | runs | simulated us a run | seconds a run |
|---|---|---|---|
| response | 3 corners | 6.9 | 1298 to 1392 |
| psrr | 8 samples at tt | 6.83 | 1208 to 1390 |
| wake | 3 corners | 7.65 (0.5 ns step limit) | 1134 to 1305 |
| image | 8 samples at tt | 3.8 | 636 to 728 |
| powerup | 3 corners | 4.5 | 552 to 670 |
| pd | 3 corners at 85 C | 4.1 | 419 to 512 |
| bias_start | 3 corners, 3 at 1.62 V, 30 samples at tt | short | 43 to 440 |
| clkgen_states | 3 corners | 0.25 (five clkgen copies) | 251 to 255 |
| clkgen, ota_loop, tgate | 3 corners each | short | 0 to 149 |
| section (signoff/section.toml) | 3 corners | 2.6 | 173 to 190 |

The slowest run, the response at ff_hot, took 1392 s: over the 800 s that a run must stay under, and
77% of signoff's 30-minute time-out, 408 s in hand. The whole CI took 86.0 minutes against the 45 asked
of it here. The machine ran about 2.7 times slower than in run H: the same psrr and response decks took
1208 to 1392 s against 446 to 511 and 466 to 500 there, image 636 to 728 against 244 to 330, the
section 173 to 190 s against a 67 s group. At run H's speed this run's slowest would be about 515 s
(1392 / 2.7), not a figure of this run. On the same day, six runs of the wake draw of doc/bias.md
were stopped by signoff's time-out at about 16:28 when 11 runs shared the 8 cores (the draw's other
runs took 1374 to 1745 s with 6 to 8 side by side): at this speed a whole-macro run has little room
against the time-out once the cores are shared (signoff/pending, ci_time).

## Decks of 2026-12-25 (wake, response, psrr): not a CI run

What the three longest whole-macro decks simulate, before and after, and the seconds of runs made side
by side at the same moment (`signoff sim`, one ngspice a run, out folders under /tmp/runs), while 4 to 6
ngspice runs of other work shared the machine (load about 7). The machine ran 1.3 to 1.6 times slower
than in run H (wake at ss_cold 907 s on run H's deck against 567 s there), so only the ratios of runs
made side by side are claimed.

| deck | simulated us before | after | side by side (deck before, deck after) | figures |
|---|---|---|---|---|
| wake | 8.71 | 7.65 | ss_cold, 10:21 UTC: 907 s, 759 s (0.84) | the same wake times, finals 0.012 to 0.018 dB apart (below) |
| response | 6.9 | 6.9 (unchanged) | not side by side: at tt, 2 ns 768 s (10:37), 0.5 ns 985 s (11:28) | not used (doc/failures.md, 62) |
| psrr | 6.839 | 6.832 | sample 1 of each (`--samples 2 -j 1`, stopped after sample 1), 11:47 UTC: 910 s, 911 s (1.00) | samples 1 to 5 below |

wake (`signoff sim signoff/tyrian.toml wake --corner ss_cold -j 1`, both started 10:21:41 UTC, run H's
deck from a copy of the tree at 473d3a1): each en rise now has tspan = tread + 24 samples, tread = 1.2 us
+ cnt clk periods (1.574 us at cnt = 8), so the record is 7.65 us in place of 8.71. Run H's deck read
wake_cold 1.2952, wake_short 1.3086, wake_long 1.3133 us (wake_us 1.3133), finals -0.310, -0.308,
-0.305 dB; the new deck 1.2952, 1.3086, 1.3049 us (wake_us 1.3086), finals -0.322, -0.326, -0.322 dB.
Its finals are read about 0.4 us earlier after each rise and sit 0.012 to 0.018 dB lower: the envelope still moves by that much
between 1.6 and 2.5 us after a rise, inside the final's 0.1 dB spread rule; wake_long moved by 8 ns, under one sample. The bench now reads a
wake up to 1.574 us at cnt = 8 (20% over ss_cold's 1.31); a longer wake reads 99 and fails the row,
where the old deck read up to about 1.94 to 1.96 us. At run H's speed the new deck would take about 475 s at
ss_cold (567 x 0.84), short of the 450 s aimed at.

response: a 2 ns step limit (`signoff sim signoff/tyrian.toml response --corner tt -j 1` on a copy of
the tree with only the step changed, 10:37 UTC, 768 s) read fc 10.6623 MHz, gain -0.1001 dB, atten_lo
23.064, atten_hi 23.191 dB, against 10.6620 MHz, -0.1207 dB, 23.047 and 23.177 dB at 0.5 ns (the same
command on the deck as committed, from a copy of the tree at 473d3a1, 11:28 UTC, 985 s): the gain 0.021 dB apart, the attenuations 0.014 and 0.017,
gain_lo1 and gain_hi1 0.012 and 0.016, over the 0.01 dB asked, so ss_cold was not run and the 0.5 ns limit
stays (doc/failures.md, 62). The two runs were not side by side (the 0.5 ns one beside psrr's sample 5),
so their 0.78 is not claimed. The record was not cut: en at 0
(0.2 us, 3%) is the one cut that keeps every window's ring-down wait, and it was not run.

psrr (`signoff sim signoff/tyrian.toml psrr --corner tt --samples 5 -j 2`, CI's draw, started 10:54
UTC): en rises at 0, the phase-a window opens 1.90 us after en (was 1.61), the phase-b window keeps its
0.88 us after the phase step, and the 1 MHz window is 2.0 us (was 2.1), so that the record does not
grow (6.832 us, was 6.839). Against run H's deck on the same samples (its run of 07:06 UTC, the figures
that doc/psrr.md sums up):

| sample | psrr_fc_db before, after | drift_s2a_db before, after | drift_s2b_db before, after | drift_fc_db before, after | psrr_1m_db before, after |
|---|---|---|---|---|---|
| 1 | 49.31, 49.13 | 0.160, 0.009 | 0.440, -0.524 | 0.440, 0.524 | 65.67, 65.94 |
| 2 | 44.43, 44.59 | -0.166, 0.005 | 0.064, 0.140 | 0.166, 0.140 | 65.73, 63.17 |
| 3 | 45.32, 45.42 | 0.936, -0.386 | 0.017, 0.102 | 0.936, 0.386 | 58.54, 58.19 |
| 4 | 47.92, 46.99 | -0.565, 0.019 | -0.187, 1.067 | 0.565, 1.067 | 74.40, 70.38 |
| 5 | 47.29, 47.38 | 2.168, 0.256 | 1.680, -1.383 | 2.168, 1.383 | 72.39, 82.33 |

psrr_fc moved by 0.10 to 0.18 dB on the samples settled in both decks (1 to 3); 0.93 dB on sample 4,
whose phase-b window is now unsettled, and 0.09 on sample 5 (unsettled in both). Every phase-a window is
now settled (0.005 to 0.39 dB). psrr_settled still misses, now in the phase-b window: 1.38 dB on sample 5
and 1.07 on sample 4 (doc/failures.md, 61: a part near fc at phase b that does not decay, which a later
window does not mend). The 1 MHz window's drift grew (6.9 and 8.3 dB on samples 5 and 4; it gates
nothing) and psrr_1m moved by -4.0 to +9.9 dB (58.19 to 82.33, against the row's 40 dB): the output at 1 MHz is 30 dB
and more under the row's level, where the references' wander moves it. Samples 6 to 8 were not run on
this deck. Seconds a sample (run.sp written to run.log last written, two side by side): 1021, 984, 1009,
988, 960: over the 800 s a CI run must stay under, on the machine as it ran this morning (1.6 times
slower than in run H by wake's deck), though the record is run H's length.

## CI run of 2026-12-25 08:52 UTC (`.ci/run` on a clean clone of commit ccb8a06, empty HOME): stopped (run I)

Started after run H to cover the commits after it (meas/tone.py and benches/post_psrr.py simplified, the
figures unchanged on recorded waveforms); stopped at 09:13 by its own process group, 20 minutes in, so
that it would not run past the session: it gave no verdict. pip, the build and pytest (381 passed) and
signoff/section.toml (SIGNOFF PASS) had run. Nothing else ran on the machine, yet its runs were about
1.5 times slower than run H's: the response took 708 to 735 s a corner (run H: 466 to 500) and the first
psrr samples up to 740 s (run H: 446 to 511). On the machine as it ran then, the slowest run of run H
would take about 850 s, over the 800 s aimed at: run H's margin holds only on the machine as it ran at
08:09 (signoff/pending, ci_time).

## CI run of 2026-12-25 08:09 UTC (`.ci/run` on a clean clone of commit d77c9de, empty HOME): SIGNOFF OPEN (run H)

The fixes of design review W1 to W10: the response's tones in two superposed pairs (6.9 us), wake at a
2 ns step limit, psrr's segments rearranged (6.84 us), the two-stage reference buffers, the detector at
half the design current, bias_start's rows at 1.62 V and its 30 mismatch samples. Nothing else ran on the
machine (nproc 8). .ci/run took 2150 s (35.8 minutes), exit 0: pip, the build and pytest (381 passed)
first; signoff/section.toml SIGNOFF PASS (its spec group 67 s, the layout fault caught);
signoff/tyrian.toml SIGNOFF OPEN (spec group 1890 s, faults 157 s, 3 of 3 caught), every failed item on
the pending list. Seconds as above (run.sp written to run.log last written).

| bench | runs | simulated us a run | seconds a run |
|---|---|---|---|
| wake | 3 corners | 8.7 (2 ns step limit) | 520 to 567 |
| psrr | 8 samples at tt | 6.84 | 446 to 511 |
| response | 3 corners | 6.9 | 466 to 500 |
| image | 8 samples at tt | 3.8 | 244 to 330 |
| powerup | 3 corners | 4.5 | 253 to 297 |
| pd | 3 corners at 85 C | 4.1 | 169 to 202 |
| bias_start | 3 corners, 3 at 1.62 V, 30 samples at tt | short | 1 to 141 |
| clkgen_states | 3 corners | 0.25 (five clkgen copies) | 122 to 137 |
| clkgen, ota_loop, tgate | 3 corners each | short | 0 to 48 |
| section (signoff/section.toml) | 3 corners | 2.6 | within its 67 s group |

The slowest run, wake at ss_cold, took 567 s: 233 s (29%) under the 800 s that keeps a run within two
thirds of signoff's 30-minute time-out on a machine 1.5 times slower (850 s there against 1200), and
31% of the time-out itself here. The whole CI took 35.8 minutes, inside the 45 asked of it here and over
R10's 30. Every run was faster than in run G on its own deck as well (wake 769 to 824 s then for the
same 8.7 us at a 0.5 ns limit): this machine or its load differed, which is why only the ratios of
doc/failures.md 39 (measured side by side) are claimed for the decks.

## CI run of 2026-12-24 23:23 UTC (`.ci/run` on a clean clone of commit 1e8dce6, empty HOME): SIGNOFF OPEN (run G)

The capacitor map built so that the three arrays meet the same wiring (doc/failures.md, 37), psrr's
windows at fc of 24 samples and the response's fits beside the tone at fs/3 (38). Nothing else ran on the
machine. .ci/run took 2726 s (45.4 minutes), exit 0: pip, the build and pytest (302 passed) first;
signoff/section.toml SIGNOFF PASS (drc 8 s, lvs 4 s, pex 4 s, its three section runs 97 s, the layout
fault caught); signoff/tyrian.toml SIGNOFF OPEN (spec group 2460 s, faults 124 s, 3 of 3 caught), every
failed item on the pending list.

| bench | runs | simulated us a run | seconds a run |
|---|---|---|---|
| response | 3 corners | 10.4 | 1112 to 1138 |
| psrr | 8 samples at tt | 7.95 | 810 to 882 |
| image | 8 samples at tt | 3.8 | 375 to 413 |
| wake | 3 corners | 8.7 | 769 to 824 |
| powerup | 3 corners | 4.5 | 313 to 358 |
| pd | 3 corners at 85 C | 4.1 | 233 to 267 |
| clkgen_states | 3 corners | 0.25 (five clkgen copies) | 122 to 173 |
| clkgen, ota_loop, bias_start, tgate | 3 corners each | short | 0 to 59 |
| section (signoff/section.toml) | 3 corners | 2.6 | within its 97 s group |

The whole CI took 45.4 minutes, just over the 45 asked of it here and over R10's 30; the response, psrr
and wake runs take 13 to 19 minutes, over a third of signoff's 30-minute time-out (signoff/pending,
ci_time). The response's record grew from 9.0 to 10.4 us (the 1.5 us window at fc+5 MHz), psrr's from
7.8 to 7.95 us. psrr's windows print their drift between halves as before, and it is not small: -2.7
to 2.3 dB at 1 MHz and -3.7 to 5.3 dB at 10.7 MHz over the 8 samples, on outputs 44 to 73 dB under the
passband. No row gates it, and its cause is not found (a tighter solver tolerance was tried outside CI,
but those runs lacked signoff's ngspice settings and were discarded).

## CI run of 2026-12-24 18:45 UTC (`.ci/run` on a clean clone of commit 5ec998c, empty HOME): SIGNOFF OPEN (run F)

The tree of run E with image's eighth sample on the pending list. .ci/run took 2220 s (37.0 minutes),
exit 0: signoff/section.toml SIGNOFF PASS (its spec group 87 s, the layout fault caught); signoff/tyrian.toml
SIGNOFF OPEN (spec group 1983 s, faults 115 s, 3 of 3 caught), every failed item on the pending list.
The same seeds gave the same figures as run E, and image's eighth sample stopped again at 1.40 us.

## CI run of 2026-12-24 17:58 UTC (`.ci/run` on a clean clone of commit b5436db, empty HOME): SIGNOFF FAIL (run E)

The section drawn and extracted, the whole macro simulating it (build/extracted/section_sim.spice), the
OTA 5/3 as wide, the references buffered. Nothing else ran on the machine. .ci/run took 2646 s (44.1
minutes): pip, the build (sequencer, layout, extraction) and pytest (289 passed) first; then
signoff/section.toml, SIGNOFF PASS (drc 7 s, lvs 4 s, pex 4 s, its three section runs 95 s, the layout
fault caught by lvs in 7 s); then signoff/tyrian.toml, spec group 2374 s and faults 131 s (its three
planted faults caught).

| bench | runs | simulated us a run | seconds a run |
|---|---|---|---|
| response | 3 corners | 9.0 | 1059 to 1115 |
| psrr | 8 samples at tt | 7.8 | 773 to 968 |
| image | 8 samples at tt | 3.8 | 383 to 429 (sample 8 stopped at 120 s, below) |
| wake | 3 corners | 8.7 | 767 to 810 |
| powerup | 3 corners | 4.5 | 326 to 356 |
| pd | 3 corners at 85 C | 4.1 | 219 to 267 |
| clkgen_states | 3 corners | 0.25 (five clkgen copies) | 126 to 154 |
| clkgen, ota_loop, bias_start, tgate | 3 corners each | short | 0 to 67 |
| section (signoff/section.toml) | 3 corners | 2.6 | within its 95 s group |

The whole CI is inside the 45 minutes asked of it here, but over R10's 30, and the response, psrr and
wake runs take 13 to 19 minutes, over a third of signoff's 30-minute time-out (signoff/pending,
ci_time). The verdict: SIGNOFF FAIL, because image's sample 8 stopped on "Timestep too small" at 1.40
us and gave no value, which was not on the pending list; every other failed row was (psrr_fc 36.9 dB
worst of 8, response_settled, ota_slew, ota_idd, and the rows of the model and the sequencer not built).
The next commit lists it; its CI run follows.

## CI run of 2026-12-24 16:34 UTC (`.ci/run` on a clean clone of commit 2c79f75, empty HOME): ended by hand

The first run with the section drawn and extracted (the whole macro on build/extracted/section_sim.spice).
signoff/section.toml passed whole in about 2 minutes (drc, lvs, pex, its three section runs, the layout
fault caught). In signoff/tyrian.toml the response runs finished in 12 to 13 minutes (tt: fc 10.608 MHz,
gain -0.28 dB; ss_cold 10.630 MHz, -0.37 dB; ff_hot 10.618 MHz, -0.67 dB; window drifts up to 1.6 dB)
and five psrr samples in 11 to 13 minutes, with psrr_fc 25.1 to 26.6 dB. Read at 16:55 and ended by hand
(22 minutes in): the outputs' common mode had sunk to 0.50 V with the references (doc/failures.md, 35),
so the run could only fail. No verdict.

## CI run of 2026-12-24 10:34 UTC (`.ci/run` on a clean clone of commit 88f8d7c, empty HOME)

Its verdict was not read before its log was removed. The landing of that work (up to commit 545e7e0,
which changed only this ledger after 88f8d7c) is on the issue tracker's record as CI passed in 2764 s
(46 minutes). Read at 11:02 while it ran (its verdict is not recorded here): signoff's spec group started 10:35; the
response runs finished in 12 minutes at tt (fc 10.700 MHz, gain -0.184 dB, drift 0.034 dB, 2.16 mW), 13 at
ss_cold (10.701 MHz, -0.235 dB) and 12.5 at ff_hot (10.699 MHz, -0.243 dB, 3.36 mW), every response
row met; psrr's first five samples in 10 to 11 minutes; wake, pd, powerup and the block benches
were still running or done without their figures read.

## CI run of 2026-12-24 08:50 UTC (`.ci/run` on a clean clone of commit bdd5ad1, empty HOME): SIGNOFF FAIL

Seconds from the run folders' timestamps (run.sp written, run.log last written), 8 runs in parallel;
a crossings run (`signoff sim`, up to 4 runs) shared the machine until 08:58.

| bench | runs | simulated us a run | seconds a run | note |
|---|---|---|---|---|
| response | 3 corners | 9.0 | ss_cold 826, ff_hot 1189, tt over 1800 | tt did not finish within signoff's 30 minutes (doc/failures.md, 31) |
| psrr | 8 samples at tt | 7.8 | 653 to 676 | |
| image | 8 samples at tt | 3.8 | 295 to 325 | |
| wake | 3 corners | 8.7 | 655 to 680 | |
| pd | 3 corners at 85 C | 4.1 | 177 to 221 | |
| powerup | 3 corners | 4.5 | - | ended by hand about 1 to 6 minutes in, once response at tt had failed the run |
| clkgen_states | 3 corners | 0.25 (five clkgen copies) | 194 to 202 | |
| clkgen, ota_loop, bias_start, tgate | 3 corners each | short | 1 to 60 | |

signoff's spec group took 2050 s; the run ended SIGNOFF FAIL on the response rows at tt (and on powerup,
ended by hand). Every other locked row was met: psrr_fc 40.15 dB worst of 8 (tt sample 3), psrr_1m 59.9,
image -48.4 dBc, wake 1.36 us (ss_cold), pd 0.785 uA at ff_hot and 85 C (stretch), and the responses
that finished (ss_cold: fc 10.701 MHz, gain -0.235 dB; ff_hot: 10.699 MHz, -0.243 dB).

## CI run of 2026-12-24 01:11 UTC (`.ci/run` on a clean clone of commit daa8213, empty HOME)

| bench | runs | simulated us a run | simulated us | measured s (sum of runs) | longest run, s |
|---|---|---|---|---|---|
| response | 3 corners | 10.2 | 30.6 | 2333 | 795 |
| wake | 3 corners | 8.72 | 26.2 | 2061 | 733 |
| pd | 3 corners at 85 C | 2.7 | 8.1 | 494 | 179 |
| psrr | 8 samples at tt | 7.13 | 57.0 | 4453 | 654 |
| image | 8 samples at tt | 7.00 | 56.0 | 5438 | 738 |
| powerup | 3 corners | 4.5 | 13.5 | 1973 | 1080 |
| clkgen_states | 3 corners | 0.25 (five clkgen copies) | - | 497 | 171 |
| clkgen, ota_loop, bias_start, tgate | 3 corners each | short | - | 159 | 48 |
| whole | 49 runs | | 191.4 | 17408 | |

.ci/run took 49 minutes 58 seconds of wall time (user 265 minutes): pip, the sequencer's build and
pytest (19 s) first, then `signoff run` (spec 2968 s, faults 7 s). One other run shared the machine for
its first 30 minutes (powerup at ff_hot, `signoff sim`), so this is somewhat slower than the machine
alone. SIGNOFF OPEN, exit 0.

## Run of 2026-12-24 00:36 UTC (run A) (`signoff run signoff/tyrian.toml -v`, commit after "psrr record past its last window")

| bench | runs | simulated us a run | simulated us | measured s (sum of runs) | longest run, s |
|---|---|---|---|---|---|
| response | 3 corners | 10.2 | 30.6 | 2212 | 746 |
| wake | 3 corners | 8.72 | 26.2 | 1484 | 507 |
| pd | 3 corners at 85 C | 2.7 | 8.1 | 332 | 136 |
| psrr | 8 samples at tt | 7.13 | 57.0 | 4053 | 575 |
| image | 8 samples at tt | 7.00 | 56.0 | 3540 | 457 |
| powerup | 3 corners | 4.5 | 13.5 | 2052 | 1096 |
| clkgen_states | 3 corners | 0.25 (five clkgen copies) | - | 502 | 172 |
| clkgen, ota_loop, bias_start, tgate | 3 corners each | short | - | 157 | 44 |
| whole | 49 runs | | 191.4 | 14332 (236 CPU-minutes) | |

The whole run took 43 minutes 8 seconds of wall time (user 236 minutes), the faults check 7 s of it
(each planted fault re-runs only its own bench). During it, two niced sweep runs shared the machine.

Against the budget: 43 minutes (run A) and 50 minutes (CI) are over the 30 minutes of R10; this is on
signoff/pending (ci_time). The
whole macro cost about 75 s of wall time per simulated us with 8 runs in parallel here, against the
plan's 45 s. Alone, the same deck runs about three times faster: the first 0.6 us of the response deck
(0.2 us of it in power-down) took 11 s of analysis with KLU and one thread, and 18 s with three other
runs beside it. The longest single run, powerup at ff_hot, ends the whole run.

## Earlier runs

| date | what | result |
|---|---|---|
| 2026-12-23 23:20 | `signoff run` (first whole run) | 29 minutes; only tt response ran, the other whole-macro corners failed to start (the sequencer had no schematic entry), psrr's post failed (record ended before its last window) |
| 2026-12-23 22:42 | `signoff sim response --corner tt` with `.tran 0.1n` | timed out at 30 minutes (doc/failures.md, 11) |
